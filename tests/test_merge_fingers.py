"""Tests of the finger merge on small extracted netlists of known answer."""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"


def run_merge(case, tmp_path):
    """Merge one case and return the exit code and the device lines."""
    target = tmp_path / "merged.spice"
    print(f"merging {case}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                          capture_output=True, text=True, timeout=60)
    lines = target.read_text().splitlines() if target.exists() else []
    return done.returncode, [line for line in lines if line[:1] in "XC"]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_merge_with_exchanged_drain(tmp_path):
    code, lines = run_merge("fingers_known.spice", tmp_path)
    assert code == 0
    assert len(lines) == 3
    merged = params(lines[0])
    assert lines[0].split()[1:5] == ["d", "g", "s", "b"]
    assert (merged["w"], merged["l"], merged["nf"]) == ("6", "0.5", "3")
    assert (float(merged["ad"]), float(merged["as"])) == (1.5, 0.75)
    assert (float(merged["pd"]), float(merged["ps"])) == (9.0, 6.0)
    assert params(lines[1])["nf"] == "1"
    assert lines[2].startswith("C0 d s")


def test_fingers_merge_the_same_either_order(tmp_path):
    code, lines = run_merge("fingers_reversed.spice", tmp_path)
    assert code == 0
    merged = params(lines[0])
    assert lines[0].split()[1:5] == ["s", "g", "d", "b"]
    assert (float(merged["ad"]), float(merged["as"])) == (0.75, 1.5)
    assert merged["nf"] == "3"


def test_fingers_of_other_lengths_stay_apart(tmp_path):
    code, lines = run_merge("fingers_lengths.spice", tmp_path)
    assert code == 0
    assert [params(line)["nf"] for line in lines] == ["1", "1"]


def test_garbled_and_missing_netlists_fail(tmp_path):
    assert run_merge("fingers_garbled.spice", tmp_path)[0] != 0
    assert run_merge("no_such_netlist.spice", tmp_path)[0] != 0


def test_scale_suffixes_are_read(tmp_path):
    code, lines = run_merge("fingers_suffix.spice", tmp_path)
    assert code == 0
    assert len(lines) == 1
    merged = params(lines[0])
    assert float(merged["pd"]) == 6 and float(merged["ps"]) == 2500
    assert merged["nf"] == "2" and float(merged["w"]) == 10
