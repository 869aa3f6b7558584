"""Tests of the model bench's parameter extraction and comparison, on inputs of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_agreement as ma  # noqa: E402


def two_pole(freq, a0, gbw, f2):
    """Magnitude and phase in degrees of a0 / ((1 + s a0/(2 pi gbw)) (1 + s/(2 pi f2)))."""
    s = 2j * np.pi * np.asarray(freq)
    a = a0 / ((1 + s * a0 / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * f2)))
    return np.abs(a), np.degrees(np.unwrap(np.angle(a)))


def test_figures_are_parsed():
    text = "Doing analysis\nfe_vp = 0.4463\n  ota_cinn_pf = 3.7e-01 \nnot a figure\n"
    assert ma.parse_figures(text) == {"fe_vp": 0.4463, "ota_cinn_pf": 0.37}


def test_garbled_figure_fails():
    with pytest.raises(ma.BenchError):
        ma.parse_figures("fe_vp = 0.44x\n")


def test_missing_figure_fails():
    with pytest.raises(ma.BenchError):
        ma.require({"fe_vp": 0.4}, ["fe_vp", "fe_vos"], "the frontend deck")


def test_two_pole_fit_recovers_known_response():
    freq = np.logspace(2, 9.3, 300)
    mag, phase = two_pole(freq, 1000.0, 500e6, 100e6)
    a0, gbw, f2 = ma.fit_two_pole(freq, mag, phase, 12.0)
    assert a0 == pytest.approx(1000.0, rel=0.01)
    assert gbw == pytest.approx(500e6, rel=0.02)
    assert f2 == pytest.approx(100e6, rel=0.02)


def test_two_pole_fit_tells_the_poles_apart():
    # A second pole twice as far moves the fit by as much, and gbw does not follow it
    freq = np.logspace(2, 9.3, 300)
    mag, phase = two_pole(freq, 1000.0, 500e6, 200e6)
    a0, gbw, f2 = ma.fit_two_pole(freq, mag, phase, 12.0)
    assert f2 == pytest.approx(200e6, rel=0.02)
    assert gbw == pytest.approx(500e6, rel=0.02)


def test_two_pole_fit_without_crossing_fails():
    freq = np.logspace(2, 6, 50)
    mag, phase = two_pole(freq, 1000.0, 500e6, 100e6)
    with pytest.raises(ma.BenchError):
        ma.fit_two_pole(freq, mag, phase, 12.0)


def test_noise_fit_recovers_known_density():
    freq = np.logspace(5, 8, 61)
    white, corner = 4e-9, 2e6
    density = white**2 * (1 + corner / freq)
    total = math.sqrt(white**2 * ((10e6 - 0.5e6) + corner * math.log(10e6 / 0.5e6))) * 1e6
    w, fc = ma.fit_noise(freq, density, 0.5e6, 10e6, total)
    assert w == pytest.approx(white, rel=0.01)
    assert fc == pytest.approx(corner, rel=0.02)


def test_noise_fit_scales_to_the_total():
    # The density's shape with a total twice as large gives twice the white density
    freq = np.logspace(5, 8, 61)
    density = (4e-9) ** 2 * (1 + 2e6 / freq)
    total = math.sqrt((4e-9) ** 2 * ((10e6 - 0.5e6) + 2e6 * math.log(20))) * 1e6
    w, _ = ma.fit_noise(freq, density, 0.5e6, 10e6, 2 * total)
    assert w == pytest.approx(8e-9, rel=0.01)


def test_noise_fit_of_negative_density_fails():
    freq = np.logspace(5, 8, 61)
    with pytest.raises(ma.BenchError):
        ma.fit_noise(freq, -np.ones_like(freq), 0.5e6, 10e6, 20.0)


def test_tone_gain_of_known_signal():
    t = np.arange(0, 3e-6, 0.5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * 4e6 * t)
    vout = 0.9 + 0.01 * t / 3e-6 - 50e-3 * np.sin(2 * np.pi * 4e6 * t)
    g = ma.tone_gains(t, vin, vout, [4e6], 1.0e-6, 2.5e-6)[0]
    assert abs(g) == pytest.approx(10.0, rel=1e-3)
    assert g.real == pytest.approx(-10.0, rel=1e-3)


def test_tone_gain_swapped_gives_inverse():
    t = np.arange(0, 3e-6, 0.5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * 4e6 * t)
    vout = -50e-3 * np.sin(2 * np.pi * 4e6 * t)
    g = ma.tone_gains(t, vout, vin, [4e6], 1.0e-6, 2.5e-6)[0]
    assert abs(g) == pytest.approx(0.1, rel=1e-3)


def test_tone_gains_separate_tones():
    t = np.arange(0, 5e-6, 0.5e-9)
    vin = 1e-3 * (np.sin(2 * np.pi * 4e6 * t) + np.sin(2 * np.pi * 8e6 * t))
    vout = 1e-2 * np.sin(2 * np.pi * 4e6 * t) + 5e-3 * np.sin(2 * np.pi * 8e6 * t)
    g = ma.tone_gains(t, vin, vout, [4e6, 8e6], 2.0e-6, 4.5e-6)
    assert abs(g[0]) == pytest.approx(10.0, rel=1e-3)
    assert abs(g[1]) == pytest.approx(5.0, rel=1e-3)


def test_tone_gain_outside_the_record_fails():
    t = np.arange(0, 1e-6, 0.5e-9)
    with pytest.raises(ma.BenchError):
        ma.tone_gains(t, np.sin(t), np.sin(t), [4e6], 0.5e-6, 2e-6)


def test_bandwidth_of_known_roll_off():
    freqs = [2e6, 4e6, 8e6, 16e6, 32e6]
    gains = [20.0, 20.0, 19.0, 17.0, 14.0]
    assert ma.bandwidth(freqs, gains, 20.0) == pytest.approx(16e6, rel=1e-6)


def test_bandwidth_takes_the_last_crossing():
    # Peaking after a first dip: the highest crossing counts
    freqs = [2e6, 4e6, 8e6, 16e6, 32e6, 64e6]
    gains = [20.0, 16.9, 17.5, 18.0, 16.0, 10.0]
    assert ma.bandwidth(freqs, gains, 20.0) == pytest.approx(16e6 * 2 ** 0.5, rel=1e-6)


def test_bandwidth_beyond_the_tones_fails():
    with pytest.raises(ma.BenchError):
        ma.bandwidth([2e6, 4e6], [20.0, 19.0], 20.0)


def test_gain_error_in_both_orders():
    assert ma.gain_error(20.3, 20.0) == pytest.approx(0.3)
    assert ma.gain_error(20.0, 20.3) == pytest.approx(0.3)


def test_spice_numbers():
    assert ma.spice_number("1.30n") == pytest.approx(1.30e-9)
    assert ma.spice_number("0.3p") == pytest.approx(0.3e-12)
    assert ma.spice_number("4meg") == pytest.approx(4e6)
    with pytest.raises(ma.BenchError):
        ma.spice_number("1.3nF!")


def test_disc_value_is_read():
    assert ma.disc_c0(ROOT / "benches" / "disc.spice") == pytest.approx(1.30e-9)


def test_deck_is_composed_under_its_title(tmp_path):
    text = "Title line\n.include cells/bocrx.spice\nR1 a 0 1k\n.end\n"
    deck = ma.compose_deck(text, "/h.spice", "/n.spice", {"vpre": 0.45})
    lines = deck.splitlines()
    assert lines[:4] == ["Title line", ".include /h.spice", ".include /n.spice", ".param vpre=0.45"]
    assert lines[4] == f".include {ROOT / 'cells/bocrx.spice'}"


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ma.BenchError):
        ma.read_columns(tmp_path / "none.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(ma.BenchError):
        ma.read_columns(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(ma.BenchError):
        ma.read_columns(short, 4)


def test_parameters_from_known_figures():
    fig = {"sw_rpin_ohm": 1000.0, "sw_ron_ohm": 30.0, "sw_rdis_ohm": 60.0, "sw_rclamp_ohm": 80.0,
           "cicf_ci_pf": 20.0, "cicf_cf_pf": 2.0, "cicf_cinn_vss_pf": 0.1, "ota_cinn_pf": 0.4,
           "fe_vp": 0.45, "fe_vos": 1e-3, "fe_ileak": -1e-12, "ota_out_lo": 0.05, "ota_out_hi": 1.75,
           "packet_down_fc": 18.0, "packet_up_fc": 9.0, "fe_idd_off": 1e-9, "fe_idd_bias": 3e-4,
           "fe_idd_cal": 1.4e-3, "fe_idd_active": 1.3e-3}
    p = ma.derive_params(fig, (1000.0, 5e8, 1e8), (4e-9, 2e6), 1.8, 1.3e-9, 0.3e-12)
    assert p["cp"] == pytest.approx(0.8e-12)
    assert p["cpk_down"] == pytest.approx(10e-15)
    assert p["cpk_up"] == pytest.approx(5e-15)
    shown = ma.printed_params(p, 1.8)
    assert shown["param_a0_db"] == pytest.approx(60.0)
    assert shown["param_packet_down_fc"] == pytest.approx(18.0)
    assert shown["param_cp_pf"] == pytest.approx(0.8)
