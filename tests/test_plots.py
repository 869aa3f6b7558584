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
