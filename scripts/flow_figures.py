"""Read the routed sequencer's checks and slacks."""

import argparse
import math
import re
import sys

DRC_ENTRY = "violation type:"
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox\s*=|comment:)")
ANTENNA = re.compile(r"\bFound (\S+) net violations\.")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")


def count_drc(text, path="DRC report"):
    """Count the violations that the router's checker wrote; an empty report has none."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(DRC_ENTRY):
            count += 1
        elif DRC_DETAIL.match(line):
            boxes += "bbox" in line
        else:
            raise SystemExit(f"{path}: unreadable line: {line.strip()}")
    if boxes != count:
        raise SystemExit(f"{path}: {count} violations but {boxes} boxes")
    return count


def count_antenna(text, path="antenna check"):
    """Read the number of nets that break an antenna rule."""
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise SystemExit(f"{path}: expected one antenna net count, found {len(found)}")
    if not found[0].isdigit():
        raise SystemExit(f"{path}: unreadable antenna net count {found[0]}")
    return int(found[0])


def worst_slacks(text, path="timing report"):
    """Return the worst setup and hold slack, in ns, over every report in the log."""
    slacks = {"max": [], "min": []}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SystemExit(f"{path}: unreadable slack in: {line.strip()}")
        if not math.isfinite(value):
            raise SystemExit(f"{path}: no finite slack in: {line.strip()}")
        slacks[match.group(1)].append(value)
    for kind, values in slacks.items():
        if not values:
            raise SystemExit(f"{path}: no worst {kind} slack")
    return min(slacks["max"]), min(slacks["min"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="report of drt::check_drc on the final design")
    parser.add_argument("--antenna", required=True, help="log of check_antennas on the final design")
    parser.add_argument("--slow", required=True, help="OpenSTA log at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log at the fast corner")
    args = parser.parse_args(argv)

    # Read every input before printing, so a bad one prints nothing
    print(f"reading {args.drc}, {args.antenna}, {args.slow}, {args.fast}", flush=True)
    violations = count_drc(read(args.drc), args.drc) + count_antenna(read(args.antenna), args.antenna)
    setup_slow, hold_slow = worst_slacks(read(args.slow), args.slow)
    setup_fast, hold_fast = worst_slacks(read(args.fast), args.fast)

    print(f"violations = {violations}")
    print(f"setup_slow_ns = {setup_slow:.3f}")
    print(f"hold_slow_ns = {hold_slow:.3f}")
    print(f"setup_fast_ns = {setup_fast:.3f}")
    print(f"hold_fast_ns = {hold_fast:.3f}")


if __name__ == "__main__":
    main()
