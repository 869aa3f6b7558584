"""Tests of the logic benches' figure reader on logs of known answer."""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "seq"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "seq_figures.py"


def read_figure(case, figure="failures", work="checks"):
    """Run the reader on one log and return its exit code and stdout."""
    print(f"reading {figure} from {case}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), figure, work],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def test_known_log_gives_its_failures():
    code, out = read_figure("log_known.txt")
    assert code == 0
    assert out == "failures = 2\n"


def test_failure_lines_are_not_figures():
    code, out = read_figure("log_known.txt", "checks", "failures")
    assert code == 0
    assert out == "checks = 1920\n"


def test_bench_that_stopped_fails():
    code, out = read_figure("log_stopped.txt")
    assert code != 0
    assert out == ""


def test_garbled_count_fails():
    code, out = read_figure("log_garbled.txt")
    assert code != 0
    assert out == ""


def test_repeated_count_fails():
    code, out = read_figure("log_twice.txt")
    assert code != 0
    assert out == ""


def test_bench_without_checks_fails():
    code, out = read_figure("log_no_checks.txt")
    assert code != 0
    assert out == ""


def test_missing_log_fails():
    code, out = read_figure("log_absent.txt")
    assert code != 0
    assert out == ""
