"""Split the noise bench's input noise into the shares of the blocks."""

import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)\s*$")
TOTAL = "inoise_total"
SWITCH = "inoise_total.m.xdut.xiso.xmpass.msky130_fd_pr__nfet_g5v0d10v5"
GROUPS = {"xota": "ota", "xbias": "bias", "xpre": "precharge"}


def read_terms(path):
    """Read 'name = value' lines of the integrated noise plot."""
    terms = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                try:
                    terms[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SystemExit(f"{path}: unreadable value in: {line.strip()}")
    return terms


def device_terms(terms):
    """Keep each device's total, dropping its sub-terms (.id, .1overf, _thermal and the like)."""
    names = [name for name in terms if name.startswith(TOTAL) and name != TOTAL]
    parents = set(names)
    devices = {}
    for name in names:
        cuts = [i for i, char in enumerate(name) if char in "._" and i > len(TOTAL)]
        if any(name[:i] in parents for i in cuts):
            continue
        devices[name] = terms[name]
    return devices


def block_of(name):
    """Name the front end block that a device term belongs to, or other."""
    segments = name[len(TOTAL):].lstrip("._").split(".")
    if "xdut" in segments:
        index = segments.index("xdut")
        if index + 1 < len(segments):
            return GROUPS.get(segments[index + 1], "other")
    return "other"


def shares(terms):
    """Return the shares in percent of the switch-corrected total."""
    for needed in (TOTAL, "noise_ktr", "noise_fixed"):
        if needed not in terms:
            raise SystemExit(f"noise terms lack {needed}")
    devices = device_terms(terms)
    if SWITCH not in devices:
        raise SystemExit("noise terms lack the input switch's term")
    total = terms["noise_fixed"]
    if total <= 0:
        raise SystemExit(f"corrected noise total is not positive: {total}")

    # Replace the switch's kit term by 4kT Ron, as the bench's total does
    sums = {"ota": 0.0, "bias": 0.0, "precharge": 0.0, "switch": terms["noise_ktr"], "other": 0.0}
    for name, value in devices.items():
        if name == SWITCH:
            continue
        sums[block_of(name)] += value

    # Check that the device terms add up to the bench's total
    accounted = sum(sums.values())
    if abs(accounted - total) > 0.02 * total:
        raise SystemExit(f"device terms add up to {accounted:.4g}, not the total {total:.4g}")
    return {block: 100.0 * value / total for block, value in sums.items()}


def main():
    if len(sys.argv) > 2:
        raise SystemExit("usage: noise_shares.py [TERMS_FILE]")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    path = sys.argv[1] if len(sys.argv) == 2 else default
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no noise terms")
    print(f"reading {path}")
    for block, percent in shares(read_terms(path)).items():
        print(f"noise_{block}_pct = {percent:.4g}")


if __name__ == "__main__":
    main()
