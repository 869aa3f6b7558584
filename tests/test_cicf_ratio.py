"""CI/CF ratio measurement on ideal capacitors of known ratio."""

import pytest

from test_measurements import run_deck


def test_ratio_exact_behind_large_source_resistance():
    figures = run_deck("cicf_ratio_known.sp")
    assert figures["ratio"] == pytest.approx(10.4, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_ratio_above_nominal():
    figures = run_deck("cicf_ratio_high.sp")
    assert figures["ratio"] == pytest.approx(10.5, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 / 104, rel=1e-3)


def test_ratio_below_nominal_gives_the_same_absolute_error():
    figures = run_deck("cicf_ratio_low.sp")
    assert figures["ratio"] == pytest.approx(10.3, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 / 104, rel=1e-3)


def test_ratio_with_plates_exchanged():
    figures = run_deck("cicf_ratio_swapped.sp")
    assert figures["ratio"] == pytest.approx(2.0 / 20.8, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 - 2.0 / 20.8 / 10.4), rel=1e-4)


def test_ratio_without_drive_on_out_gives_no_ratio():
    figures = run_deck("cicf_ratio_missing_drive.sp")
    assert "ratio" not in figures
    assert "ratio_error_pct" not in figures
