"""Tests of the plot scripts on small known inputs."""

import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def png_size(path):
    """Width and height from a PNG header."""
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def write_wave(path, columns):
    """Write an echo waveform: time, then name/value pairs as ngspice's wrdata does."""
    time = np.linspace(0, 11e-6, 500)
    pin = np.where((time > 0.3e-6) & (time < 0.43e-6), 4.9, 0.0)
    out = 0.9 + 0.05 * np.sin(2 * np.pi * 4e6 * time) * (time > 7.5e-6)
    vref = np.full_like(time, 0.9)
    data = np.column_stack([time, pin, time, out, time, vref])[:, :columns]
    np.savetxt(path, data)


def test_echo_plot_of_a_known_wave(tmp_path):
    wave, png = tmp_path / "echo_wave.txt", tmp_path / "echo.png"
    write_wave(wave, 6)
    print("running plot_echo.py")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_echo.py"), str(wave), str(png)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert png_size(png) == (720, 450)


def test_echo_plot_refuses_a_short_wave(tmp_path):
    wave, png = tmp_path / "echo_wave.txt", tmp_path / "echo.png"
    write_wave(wave, 4)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_echo.py"), str(wave), str(png)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not png.exists()


def klayout_python():
    """The Python that has the klayout module."""
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    probe = subprocess.run([python, "-c", "import klayout.lay"], capture_output=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} has no klayout module")
    return python


def test_layout_plot_keeps_the_aspect_ratio(tmp_path):
    python = klayout_python()
    gds, png = tmp_path / "box.gds", tmp_path / "box.png"
    # Draw a 20 um x 10 um metal1 box
    subprocess.run([python, "-c", (
        "import klayout.db as db; layout = db.Layout(); layout.dbu = 0.001; "
        "top = layout.create_cell('box'); top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000)); "
        f"layout.write('{gds}')")], check=True, timeout=60)
    print("running plot_layout.py")
    done = subprocess.run([python, str(ROOT / "scripts" / "plot_layout.py"), str(gds), str(png)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    width, height = png_size(png)
    assert width == 640
    assert height == pytest.approx(320, abs=10)


def test_layout_plot_refuses_a_missing_layout(tmp_path):
    python = klayout_python()
    done = subprocess.run([python, str(ROOT / "scripts" / "plot_layout.py"), str(tmp_path / "none.gds"),
                           str(tmp_path / "none.png")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


CASES = ROOT / "tests" / "cases"


def run_datasheet(tmp_path, *arguments):
    """Run plot_datasheet.py into tmp_path and return its result."""
    print("running plot_datasheet.py", *arguments)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_datasheet.py"), "--out", str(tmp_path),
                           *arguments], capture_output=True, text=True, timeout=120)


def assert_small_png(path):
    assert png_size(path) == (800, 500)
    assert path.stat().st_size < 150_000


def test_datasheet_gain_of_a_known_pole(tmp_path):
    done = run_datasheet(tmp_path, "--gain", f"tt_1v80_27C={CASES / 'datasheet_gain_known.txt'}",
                         "--gain", f"ff_1v98_85C={CASES / 'datasheet_gain_known.txt'}")
    assert done.returncode == 0, done.stderr
    assert "gain tt_1v80_27C: 5 points from 0.01 to 100 MHz, -0.04 to 20.00 dB" in done.stdout
    assert "gain ff_1v98_85C: 5 points" in done.stdout
    assert_small_png(tmp_path / "gain_corners.png")


def test_datasheet_noise_of_a_known_density(tmp_path):
    done = run_datasheet(tmp_path, "--noise", f"ss_1v62_m40C={CASES / 'datasheet_noise_known.txt'}")
    assert done.returncode == 0, done.stderr
    # 4e-16 and 1e-16 V^2/Hz are 20 and 10 nV/rtHz
    assert "noise ss_1v62_m40C: 3 points from 0.5 to 10 MHz, 10.00 to 20.00 nV/rtHz" in done.stdout
    assert_small_png(tmp_path / "noise_density.png")


def test_datasheet_wake_of_a_known_window(tmp_path):
    done = run_datasheet(tmp_path, "--wake", f"tt_1v80_27C={CASES / 'datasheet_wake_known.txt'}")
    assert done.returncode == 0, done.stderr
    assert "cal rises at 1.500 us and falls at 4.000 us" in done.stdout
    assert "wake out: 0.2000 to 0.9500 V" in done.stdout
    assert "wake vref: 0.9000 to 0.9000 V" in done.stdout
    assert "wake vp: 0.0000 to 0.4500 V" in done.stdout
    assert_small_png(tmp_path / "wake_tt.png")


def test_datasheet_refuses_a_missing_file(tmp_path):
    done = run_datasheet(tmp_path, "--gain", f"tt_1v80_27C={CASES / 'datasheet_gain_known.txt'}",
                         "--noise", f"tt_1v80_27C={tmp_path / 'noise_density.txt'}")
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_datasheet_refuses_a_garbled_curve(tmp_path):
    done = run_datasheet(tmp_path, "--gain", f"tt_1v80_27C={CASES / 'datasheet_gain_garbled.txt'}")
    assert done.returncode != 0
    assert "not a table of numbers" in done.stderr
    assert not (tmp_path / "gain_corners.png").exists()


def test_datasheet_refuses_a_wake_with_a_vector_missing(tmp_path):
    done = run_datasheet(tmp_path, "--wake", f"tt_1v80_27C={CASES / 'datasheet_wake_short.txt'}")
    assert done.returncode != 0
    assert "8 columns, expected 10" in done.stderr
    assert not (tmp_path / "wake_tt.png").exists()


def test_datasheet_psrr_of_a_known_curve(tmp_path):
    done = run_datasheet(tmp_path, "--psrr", f"ff_1v98_85C={CASES / 'datasheet_psrr_known.txt'}")
    assert done.returncode == 0, done.stderr
    # The least in band is 33 dB at 0.5 MHz, not the 25 dB at 0.1 MHz or 29 dB at 50 MHz outside it
    assert ("psrr ff_1v98_85C: 6 points from 0.1 to 50 MHz, 25.00 to 40.00 dB, least 33.00 dB in 0.5 to 10 MHz"
            in done.stdout)
    assert_small_png(tmp_path / "psrr_corners.png")


def test_datasheet_psrr_takes_the_band_end_between_points(tmp_path):
    done = run_datasheet(tmp_path, "--psrr", f"ss_1v62_m40C={CASES / 'datasheet_psrr_between.txt'}")
    assert done.returncode == 0, done.stderr
    # 36 dB at 9 MHz and 30 dB at 11 MHz give 32.85 dB at 10 MHz, below the 36 dB of the last point inside
    assert "least 32.85 dB in 0.5 to 10 MHz" in done.stdout


def test_datasheet_refuses_a_psrr_curve_short_of_the_band(tmp_path):
    done = run_datasheet(tmp_path, "--psrr", f"tt_1v80_27C={CASES / 'datasheet_psrr_narrow.txt'}")
    assert done.returncode != 0
    assert "must span 0.5 to 10 MHz" in done.stderr
    assert not (tmp_path / "psrr_corners.png").exists()
