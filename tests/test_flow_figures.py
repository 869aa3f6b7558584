"""Tests of the flow figures on reports of known answer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"


def run_figures(drc="drc_clean.rpt", antenna="antenna_clean.log",
                slow="sta_slow_known.log", fast="sta_two_reports.log"):
    """Run the figures script on four cases and return its exit code and printed figures."""
    print(f"running flow_figures.py on {drc}, {antenna}, {slow}, {fast}")
    done = subprocess.run([sys.executable, str(SCRIPT), "--drc", str(CASES / drc),
                           "--antenna", str(CASES / antenna), "--slow", str(CASES / slow),
                           "--fast", str(CASES / fast)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures


def test_clean_design_and_a_real_timing_report():
    code, figures = run_figures()
    assert code == 0
    assert figures["violations"] == 0
    assert figures["setup_slow_ns"] == pytest.approx(4.270, abs=1e-6)
    assert figures["hold_slow_ns"] == pytest.approx(0.334, abs=1e-6)


def test_violations_add_rules_and_antennas():
    code, figures = run_figures(drc="drc_three.rpt", antenna="antenna_two_nets.log")
    assert code == 0
    assert figures["violations"] == 5


@pytest.mark.parametrize("case", ["sta_two_reports.log", "sta_two_reports_reversed.log"])
def test_worst_of_two_reports_in_either_order(case):
    code, figures = run_figures(fast=case)
    assert code == 0
    assert figures["setup_fast_ns"] == pytest.approx(-0.310, abs=1e-6)
    assert figures["hold_fast_ns"] == pytest.approx(0.120, abs=1e-6)


def test_corners_are_not_swapped():
    code, figures = run_figures(slow="sta_two_reports.log", fast="sta_slow_known.log")
    assert code == 0
    assert figures["setup_slow_ns"] == pytest.approx(-0.310, abs=1e-6)
    assert figures["setup_fast_ns"] == pytest.approx(4.270, abs=1e-6)


@pytest.mark.parametrize("inputs", [
    {"drc": "drc_garbled.rpt"},
    {"drc": "no_such_report.rpt"},
    {"antenna": "antenna_missing.log"},
    {"slow": "sta_missing_min.log"},
    {"slow": "sta_garbled.log"},
    {"fast": "sta_unconstrained.log"},
    {"fast": "no_such_report.log"},
])
def test_bad_reports_fail(inputs):
    code, figures = run_figures(**inputs)
    assert code != 0
    assert not figures
