"""Tests of the long records' measurements, on inputs of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_records as mr  # noqa: E402

WINDOWS = """echoes = 1
window 0: cal_error_mv = 2.5
window 0: drift_mv = 0.04
window 0: charge_nc = 17.0
window 1: cal_error_mv = -3.0
window 1: drift_mv = 0.05
window 1: charge_nc = 17.2
mean_supply_ua = 640.5
windows = 2
"""


def test_windows_are_parsed():
    windows, totals = mr.parse_windows(WINDOWS)
    assert [w["cal_error_mv"] for w in windows] == [2.5, -3.0]
    assert totals["mean_supply_ua"] == 640.5


def test_a_missing_window_fails():
    text = WINDOWS.replace("window 1: charge_nc = 17.2\n", "")
    with pytest.raises(mr.RecordError):
        mr.parse_windows(text)


def test_an_unfinished_record_fails():
    with pytest.raises(mr.RecordError):
        mr.parse_windows(WINDOWS.replace("windows = 2\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(mr.RecordError):
        mr.parse_windows(WINDOWS.replace("= 17.0", "= 17.0nC"))


def test_corner_supply():
    assert mr.corner_vdd("ss_1v62_m40C") == pytest.approx(1.62)
    assert mr.corner_vdd("ff_1v98_85C") == pytest.approx(1.98)
    with pytest.raises(mr.RecordError):
        mr.corner_vdd("nokit")


def test_echo_gains_of_known_record():
    # Two echoes after Active starts at 1 us: gain 10, then gain 5 (a clipped echo reads lower)
    t = np.arange(0, 12e-6, 0.5e-9)
    phase = np.where(t >= 1e-6, 3, 2)
    vs = np.zeros_like(t)
    out = np.full_like(t, 0.9)
    for delay, amp, gain in [(2e-6, 5e-3, 10.0), (6e-6, 40e-3, 5.0)]:
        span = (t >= 1e-6 + delay) & (t < 1e-6 + delay + 2.5e-6)
        wave = amp * np.sin(2 * np.pi * 4e6 * (t[span] - 1e-6 - delay))
        vs[span] += wave
        out[span] -= gain * wave
    gains = mr.echo_gains(t, vs, out, phase, [(2e-6, 5e-3, 10), (6e-6, 40e-3, 10)])
    assert gains[0] == pytest.approx(20.0, abs=0.01)
    assert gains[1] == pytest.approx(20 * math.log10(5), abs=0.01)


def test_echo_past_the_record_fails():
    t = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(mr.RecordError):
        mr.echo_gains(t, t, t, np.full_like(t, 3), [(4e-6, 5e-3, 10)])


def test_record_without_active_fails():
    t = np.arange(0, 5e-6, 0.5e-9)
    with pytest.raises(mr.RecordError):
        mr.echo_gains(t, t, t, np.zeros_like(t), [(1e-6, 5e-3, 10)])


def test_density_of_white_noise():
    # 10 nV/rtHz of white noise sampled at 2 GHz gives 10 nV times the root of 14.5 MHz in 0.5 to 15 MHz
    rng = np.random.default_rng(1)
    rate, density = 2e9, 10e-9
    x = rng.normal(0, density * math.sqrt(rate / 2), 400_000)
    f, psd = mr.noise_density(x, rate, 16384)
    assert mr.band_rms(f, psd, 0.5e6, 15e6) == pytest.approx(density * math.sqrt(14.5e6), rel=0.05)


def test_density_scales_with_amplitude():
    rng = np.random.default_rng(2)
    x = rng.normal(0, 1e-4, 200_000)
    f, p1 = mr.noise_density(x, 2e9, 8192)
    _, p2 = mr.noise_density(2 * x, 2e9, 8192)
    assert mr.band_rms(f, p2, 1e6, 50e6) == pytest.approx(2 * mr.band_rms(f, p1, 1e6, 50e6), rel=1e-9)


def test_short_record_fails():
    with pytest.raises(mr.RecordError):
        mr.noise_density(np.zeros(1000), 2e9, 16384)


def test_echo_files_are_read(tmp_path):
    echoes = mr.read_echoes(ROOT / "tests/cases/model/echoes_window.txt")
    assert echoes[0] == pytest.approx((20e-6, 5e-3, 10))
    assert len(echoes) == 6
    bad = tmp_path / "bad.txt"
    bad.write_text("20 5\n")
    with pytest.raises(mr.RecordError):
        mr.read_echoes(bad)
