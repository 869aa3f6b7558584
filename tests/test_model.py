"""Tests of the real-number model in Icarus, against its own circuit equations."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_agreement as ma  # noqa: E402
from model_records import read_params  # noqa: E402

KNOWN = CASES / "params_known.txt"


def equations_gain(p, f):
    """Gain from vs to out at f by nodal analysis of the circuit that the model states."""
    s = 2j * math.pi * f
    a = p["a0"] / ((1 + s * p["a0"] / (2 * math.pi * p["gbw"])) * (1 + s / (2 * math.pi * p["f2"])))
    m = np.array([
        [s * p["c0"] + 1 / p["rpin"] + 1 / p["ron"], -1 / p["ron"], 0, 0],
        [1 / p["ron"], -1 / p["ron"] - s * p["ci"], s * p["ci"], 0],
        [0, s * p["ci"], -s * (p["ci"] + p["cf"] + p["cp"]), s * p["cf"]],
        [0, 0, a, 1]], complex)
    b = np.array([s * p["c0"], 0, 0, 0], complex)
    return np.linalg.solve(m, b)[3]


@pytest.fixture(scope="module")
def stim_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("model") / "stim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bocrx_model.sv"),
                    str(ROOT / "tb/bocrx_model_stim_tb.sv")], check=True)
    return vvp


@pytest.fixture(scope="module")
def window_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("window") / "window.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/bocrx_seq.sv"),
                    str(ROOT / "model/bocrx_model.sv"), str(ROOT / "tb/bocrx_window_tb.sv")], check=True)
    return vvp


def play(vvp, tmp_path, params, values, *extra):
    """Play a stimulus into the model in Active; return (t, vs, out) and the run's exit code."""
    stim, wave = tmp_path / "stim.txt", tmp_path / "wave.txt"
    ma.write_stimulus(stim, values, 0.5)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+stim={stim}", f"+wave={wave}",
                           *extra], capture_output=True, text=True)
    if done.returncode != 0 or "model_stim_done = 1" not in done.stdout:
        return None, done.returncode or 1
    data = np.loadtxt(wave)
    return (data[:, 0] * 1e-9, data[:, 1], data[:, 2]), 0


def window_run(vvp, params, *extra):
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", *extra], capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        head, sep, value = line.rpartition(" = ")
        if sep:
            figures[head.replace("window 0: ", "")] = float(value)
    return done.returncode, figures


def test_gain_follows_the_equations(stim_vvp, tmp_path):
    p = read_params(KNOWN)
    grid = np.arange(0, 4.6e-6, 0.5e-9)
    freqs = [4e6, 20e6, 60e6]
    values = sum(1e-3 * np.sin(2 * np.pi * f * (grid - 0.25e-6)) for f in freqs)
    values[grid < 0.25e-6] = 0
    (t, vs, out), code = play(stim_vvp, tmp_path, KNOWN, values)
    assert code == 0
    gains = ma.tone_gains(t, vs, out, freqs, 2.0e-6, 4.5e-6)
    # The trapezoidal step warps frequency by (pi f h)^2 / 3, a few thousandths at 60 MHz
    for f, g, tol in zip(freqs, gains, [0.02, 0.02, 0.05]):
        expected = equations_gain(p, f)
        assert 20 * math.log10(abs(g)) == pytest.approx(20 * math.log10(abs(expected)), abs=tol)
    # Inverting: the phase sits near 180 deg at 4 MHz
    assert gains[0].real < 0


def test_gain_moves_with_cf(stim_vvp, tmp_path):
    # Half the feedback capacitance gives about 6 dB more gain
    p = read_params(KNOWN)
    p["cf"] = 1e-12
    half = tmp_path / "half_cf.txt"
    half.write_text("".join(f"{k} = {v}\n" for k, v in p.items()))
    grid = np.arange(0, 2.8e-6, 0.5e-9)
    values = np.where(grid > 0.25e-6, 1e-3 * np.sin(2 * np.pi * 4e6 * (grid - 0.25e-6)), 0)
    (t, vs, out), code = play(stim_vvp, tmp_path, half, values)
    assert code == 0
    g = abs(ma.tone_gains(t, vs, out, [4e6], 1.25e-6, 2.7e-6)[0])
    assert 20 * math.log10(g) == pytest.approx(20 * math.log10(abs(equations_gain(p, 4e6))), abs=0.02)
    assert 20 * math.log10(g) > 25


def test_missing_parameter_stops_the_model(stim_vvp, tmp_path):
    lines = [l for l in KNOWN.read_text().splitlines() if not l.startswith("gbw")]
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines) + "\n")
    _, code = play(stim_vvp, tmp_path, short, np.zeros(100))
    assert code != 0


def test_missing_parameter_file_stops_the_model(stim_vvp, tmp_path):
    _, code = play(stim_vvp, tmp_path, tmp_path / "none.txt", np.zeros(100))
    assert code != 0


def test_calibration_walks_out_to_vref(window_vvp, tmp_path):
    # 10 mV of offset puts out about 130 mV high when hold falls; the packets bring it within one step
    p = read_params(KNOWN)
    p["vos"] = 0.010
    params = tmp_path / "offset.txt"
    params.write_text("".join(f"{k} = {v}\n" for k, v in p.items()))
    code, fig = window_run(window_vvp, params, "+active_us=2", "+gap_us=1")
    assert code == 0
    step_mv = p["cpk_down"] * 1.8 / p["cf"] * 1e3
    assert abs(fig["cal_error_mv"]) < 1.5 * step_mv


def test_calibration_corrects_either_sign(window_vvp, tmp_path):
    p = read_params(KNOWN)
    p["vos"] = -0.010
    params = tmp_path / "offset.txt"
    params.write_text("".join(f"{k} = {v}\n" for k, v in p.items()))
    code, fig = window_run(window_vvp, params, "+active_us=2", "+gap_us=1")
    assert code == 0
    assert abs(fig["cal_error_mv"]) < 1.5 * p["cpk_down"] * 1.8 / p["cf"] * 1e3


def test_drift_follows_the_leakage(window_vvp, tmp_path):
    # 10 pA out of inn over 99 us raises out by I t / CF = 0.5 mV
    p = read_params(KNOWN)
    p["ileak"] = -10e-12
    params = tmp_path / "leak.txt"
    params.write_text("".join(f"{k} = {v}\n" for k, v in p.items()))
    code, fig = window_run(window_vvp, params, "+active_us=100", "+gap_us=1")
    assert code == 0
    assert fig["drift_mv"] == pytest.approx(10e-12 * 99e-6 / p["cf"] * 1e3, rel=0.05)


def test_supply_charge_by_phase(window_vvp):
    # Gap 1 us plus the synchroniser's cycles in Off, Bias 1 us, Calibrate 2.5 us, Active 10 us
    p = read_params(KNOWN)
    code, fig = window_run(window_vvp, KNOWN, "+active_us=10", "+gap_us=1")
    assert code == 0
    expected = p["i_bias"] * 1e-6 + p["i_cal"] * 2.5e-6 + p["i_active"] * 10e-6
    assert fig["charge_nc"] * 1e-9 == pytest.approx(expected, rel=0.02)


def test_noise_follows_its_density(stim_vvp, tmp_path):
    # Output noise in 0.5 to 10 MHz against the stated input density through the gain
    p = read_params(KNOWN)
    (t, _, out), code = play(stim_vvp, tmp_path, KNOWN, np.zeros(200_000), "+noise_seed=7")
    assert code == 0
    x = out[t > 5e-6] - out[t > 5e-6].mean()
    window, rate = np.hanning(len(x)), 2e9
    psd = 2 * np.abs(np.fft.rfft(x * window)) ** 2 / (rate * np.sum(window ** 2))
    f = np.fft.rfftfreq(len(x), 1 / rate)
    band = (f >= 0.5e6) & (f <= 10e6)
    measured = np.sum(psd[band]) * (f[1] - f[0])
    fs = np.linspace(0.5e6, 10e6, 400)
    expected = np.trapezoid([p["noise_white"] ** 2 * (1 + p["noise_corner"] / fi) * abs(equations_gain(p, fi)) ** 2
                         for fi in fs], fs)
    assert math.sqrt(measured) == pytest.approx(math.sqrt(expected), rel=0.15)


def test_noise_repeats_with_its_seed(stim_vvp, tmp_path):
    (_, _, a), _ = play(stim_vvp, tmp_path, KNOWN, np.zeros(2000), "+noise_seed=3")
    (_, _, b), _ = play(stim_vvp, tmp_path, KNOWN, np.zeros(2000), "+noise_seed=3")
    (_, _, c), _ = play(stim_vvp, tmp_path, KNOWN, np.zeros(2000), "+noise_seed=4")
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)


def test_short_stimulus_fails(stim_vvp, tmp_path):
    stim, wave = tmp_path / "stim.txt", tmp_path / "wave.txt"
    stim.write_text("0.5 100\n" + "0.0\n" * 50)
    done = subprocess.run(["vvp", "-n", str(stim_vvp), f"+params={KNOWN}", f"+stim={stim}", f"+wave={wave}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 or "model_stim_done = 1" not in done.stdout


def test_clipping_keeps_the_charge_on_inn(window_vvp):
    # A 150 mV echo drives out into both rails; afterwards out returns to where it was
    code, fig = window_run(window_vvp, KNOWN, "+active_us=20", "+gap_us=1",
                           f"+echoes={CASES / 'echo_clipping.txt'}")
    assert code == 0
    assert abs(fig["drift_mv"]) < 0.5
