"""Input noise with the isolation switch's kit term replaced by 4kT Ron, and its split by block.

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, so every g5v0d10v5 term is taken
out of the total and 4kT Ron of the pass switch put in its place. The terms are found by model, so
the same code serves the schematic and the extracted macro, whose devices lose their schematic names.
"""

import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)\s*$")
TOTAL = "inoise_total"
SWITCH_MODEL = "nfet_g5v0d10v5"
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


def corrected(terms):
    """Return the device terms, the switch's kit terms and the corrected total (power, V2)."""
    for needed in (TOTAL, "noise_ktr"):
        if needed not in terms:
            raise SystemExit(f"noise terms lack {needed}")
    devices = device_terms(terms)
    switch = {name: value for name, value in devices.items() if SWITCH_MODEL in name}
    if not switch:
        raise SystemExit("noise terms lack the input switch's term")

    # Check that the device terms add up to the total
    total = terms[TOTAL]
    accounted = sum(devices.values())
    if abs(accounted - total) > 0.02 * abs(total):
        raise SystemExit(f"device terms add up to {accounted:.4g}, not the total {total:.4g}")
    fixed = total - sum(switch.values()) + terms["noise_ktr"]
    if fixed <= 0:
        raise SystemExit(f"corrected noise total is not positive: {fixed}")
    return devices, switch, fixed


def shares(devices, switch, fixed, ktr):
    """Return the shares in percent of the corrected total, or None where no block is named."""
    sums = {"ota": 0.0, "bias": 0.0, "precharge": 0.0, "switch": ktr, "other": 0.0}
    named = False
    for name, value in devices.items():
        if name in switch:
            continue
        block = block_of(name)
        named = named or block != "other"
        sums[block] += value
    if not named:
        return None
    return {block: 100.0 * value / fixed for block, value in sums.items()}


def main():
    if len(sys.argv) > 2:
        raise SystemExit("usage: noise_shares.py [TERMS_FILE]")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    path = sys.argv[1] if len(sys.argv) == 2 else default
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no noise terms")
    print(f"reading {path}")
    terms = read_terms(path)
    devices, switch, fixed = corrected(terms)
    print(f"in_noise_uv = {fixed ** 0.5 * 1e6:.6g}")
    print(f"switch_model_uv2 = {sum(switch.values()) * 1e12:.6g}")
    print(f"switch_ktr_uv = {terms['noise_ktr'] ** 0.5 * 1e6:.6g}")
    if terms[TOTAL] > 0:
        print(f"model_total_uv = {terms[TOTAL] ** 0.5 * 1e6:.6g}")
    split = shares(devices, switch, fixed, terms["noise_ktr"])
    if split is None:
        print("noise split by block: not made, the devices' names carry no block (a flat netlist)")
        print(f"noise_switch_pct = {100.0 * terms['noise_ktr'] / fixed:.4g}")
        return
    for block, percent in split.items():
        print(f"noise_{block}_pct = {percent:.4g}")


if __name__ == "__main__":
    main()
