"""Tests of the noise split on term lists of known answer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "noise_shares.py"


def run_shares(*args):
    """Run the split and return its exit code and printed figures."""
    print(f"running noise_shares.py {' '.join(str(a) for a in args)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures


def test_shares_of_known_terms():
    code, figures = run_shares(CASES / "noise_terms_known.txt")
    assert code == 0
    assert figures["noise_ota_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["noise_bias_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["noise_precharge_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["noise_switch_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["noise_other_pct"] == pytest.approx(5.0, abs=0.01)
    # Total 7e-11, less the switch's -5e-12, plus 4kT Ron of 2.5e-11: 1e-10 V2, 10 uV
    assert figures["in_noise_uv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["switch_model_uv2"] == pytest.approx(-5.0, rel=1e-4)


def test_flat_netlist_gives_the_total_without_a_split():
    code, figures = run_shares(CASES / "noise_terms_flat.txt")
    assert code == 0
    # Both g5v0d10v5 terms (-5e-12 together) leave; 7e-11 + 5e-12 + 2.5e-11 = 1e-10 V2
    assert figures["in_noise_uv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["noise_switch_pct"] == pytest.approx(25.0, abs=0.01)
    assert "noise_ota_pct" not in figures


def test_shares_do_not_depend_on_order():
    code, figures = run_shares(CASES / "noise_terms_reversed.txt")
    assert code == 0
    assert figures["noise_ota_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["noise_switch_pct"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("case", ["noise_terms_missing_ktr.txt", "noise_terms_garbled.txt",
                                  "noise_terms_wrong_total.txt", "no_such_terms.txt"])
def test_bad_terms_fail(case):
    code, figures = run_shares(CASES / case)
    assert code != 0
    assert not figures
