"""Datasheet plots.

Generates the datasheet's PNGs from the files that the ac, noise, psrr and wake benches write:
gain_corners.png, noise_density.png, psrr_corners.png and wake_tt.png.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (8, 5)
DPI = 100
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
WAKE_SIGNALS = ["out", "vref", "vp", "hold", "cal"]
NOISE_NOTE = ("Density as simulated, with the isolation switch's term from the kit's model.\n"
              "Only the integrated 0.5 to 10 MHz figure puts 4kT Ron in its place.")


class BadInput(Exception):
    """An input file that is missing or cannot be read as the bench writes it."""


def read_pairs(path, count):
    """Read wrdata's columns: a scale and a value for each of count vectors, every scale the same."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadInput(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 * count:
        raise BadInput(f"{path}: {data.shape[1]} columns, expected {2 * count} (scale and value for {count} vectors)")
    if data.shape[0] < 3:
        raise BadInput(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: holds values that are not finite")
    scale = data[:, 0]
    if any(not np.array_equal(data[:, column], scale) for column in range(2, 2 * count, 2)):
        raise BadInput(f"{path}: the vectors have different scales")
    if np.any(np.diff(scale) < 0):
        raise BadInput(f"{path}: its scale runs backwards")
    return scale, [data[:, column] for column in range(1, 2 * count, 2)]


def read_curve(path, what):
    """Read one frequency curve, with frequencies rising and above zero."""
    frequency, (value,) = read_pairs(path, 1)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BadInput(f"{path}: frequencies must rise from above zero, as in an {what} sweep")
    return frequency, value


def read_noise(path):
    """Read one noise curve, a power density in V^2/Hz."""
    frequency, power = read_curve(path, "noise")
    if np.any(power <= 0):
        raise BadInput(f"{path}: a power density at or below zero")
    return frequency, power


def read_wake(path):
    """Read the wake waveforms, in which cal must rise and fall."""
    time, signals = read_pairs(path, len(WAKE_SIGNALS))
    cal = signals[WAKE_SIGNALS.index("cal")]
    high = np.flatnonzero(cal > cal.max() / 2)
    if cal.max() <= 0 or high.size == 0 or high[0] == 0 or high[-1] == len(cal) - 1:
        raise BadInput(f"{path}: cal never rises and falls")
    return time, signals, time[high[0]], time[high[-1]]


def labelled(entries, option):
    """Split LABEL=FILE arguments."""
    pairs = []
    for entry in entries:
        label, sign, path = entry.partition("=")
        if not sign or not label or not path:
            raise BadInput(f"{option} takes LABEL=FILE, not {entry}")
        pairs.append((label, path))
    return pairs


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_gain(curves, path):
    """Gain from Vs against frequency, one line a corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for (label, (frequency, gain)), colour in zip(curves, COLOURS):
        axes.semilogx(frequency, gain, color=colour, label=label)
        print(f"gain {label}: {len(gain)} points from {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz, "
              f"{gain.min():.2f} to {gain.max():.2f} dB")
    axes.axvline(4e6, color="gray", linestyle=":", linewidth=1)
    axes.text(4e6, 10, " 4 MHz", color="gray")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from Vs (dB)")
    axes.set_title("Gain from the transducer source, closed loop, 5 pF load")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    save(figure, path)


def plot_psrr(curves, path):
    """Rejection from vdd to out, one line a corner, with the row's band and limit."""
    figure, axes = plt.subplots(figsize=SIZE)
    for (label, (frequency, rejection)), colour in zip(curves, COLOURS):
        axes.semilogx(frequency, rejection, color=colour, label=label)
        band = (frequency >= 0.5e6) & (frequency <= 10e6)
        if not np.any(band):
            raise BadInput(f"{label}: no point between 0.5 and 10 MHz")
        # Take the band's ends too, interpolated in log frequency, since no point need lie on them
        ends = np.interp(np.log10([0.5e6, 10e6]), np.log10(frequency), rejection)
        least = min(rejection[band].min(), ends.min())
        print(f"psrr {label}: {len(rejection)} points from {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz, "
              f"{rejection.min():.2f} to {rejection.max():.2f} dB, least {least:.2f} dB in 0.5 to 10 MHz")
    axes.hlines(30, 0.5e6, 10e6, color="gray", linestyle="--", linewidth=1)
    axes.text(0.5e6, 30.5, "row: at least 30 dB, 0.5 to 10 MHz", color="gray", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection from vdd to out (dB)")
    axes.set_title("Supply rejection in Active, controls on the same vdd")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    save(figure, path)


def plot_noise(curves, path):
    """Input-referred noise density, one line a corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for (label, (frequency, power)), colour in zip(curves, COLOURS):
        density = np.sqrt(power) * 1e9
        axes.semilogx(frequency, density, color=colour, label=label)
        print(f"noise {label}: {len(density)} points from {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz, "
              f"{density.min():.2f} to {density.max():.2f} nV/rtHz")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.set_title("Input-referred noise density, Active")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    axes.text(0.02, 0.03, NOISE_NOTE, transform=axes.transAxes, fontsize=8, va="bottom")
    figure.tight_layout()
    save(figure, path)


def plot_wake(label, wave, path):
    """Out and vref through a window, hold and cal below, and the end of Calibrate enlarged."""
    time, signals, cal_rise, cal_fall = wave
    out, vref, vp, hold, cal = signals
    time_us = time * 1e6
    cal_rise, cal_fall = cal_rise * 1e6, cal_fall * 1e6
    print(f"wake: {len(time)} points from {time_us[0]:.4g} to {time_us[-1]:.4g} us, "
          f"cal rises at {cal_rise:.3f} us and falls at {cal_fall:.3f} us")
    for name, values in zip(WAKE_SIGNALS, signals):
        print(f"wake {name}: {values.min():.4f} to {values.max():.4f} V")

    # Place the window, the controls and the enlargement
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, width_ratios=[1.7, 1], height_ratios=[3, 1])
    window = figure.add_subplot(grid[0, 0])
    controls = figure.add_subplot(grid[1, 0], sharex=window)
    zoom = figure.add_subplot(grid[:, 1])

    # Draw the whole window
    window.plot(time_us, out, color="tab:blue", label="out")
    window.plot(time_us, vref, color="tab:red", linestyle="--", label="vref")
    window.plot(time_us, vp, color="tab:green", label="vp")
    window.set_ylabel("V")
    window.set_title(f"Wake and calibration, {label}")
    window.legend(loc="upper right", fontsize=8)
    window.grid(True, linewidth=0.3)
    window.tick_params(labelbottom=False)
    controls.plot(time_us, hold, color="tab:gray", label="hold")
    controls.plot(time_us, cal, color="tab:orange", label="cal")
    for left, right, name in [(time_us[0], cal_rise, "Off, Bias"), (cal_rise, cal_fall, "Calibrate"),
                              (cal_fall, time_us[-1], "Active")]:
        controls.text((left + right) / 2, 0.9, name, ha="center", va="center", fontsize=8)
    controls.set_ylim(-0.2, max(hold.max(), cal.max()) * 1.15)
    controls.set_xlabel("time (us)")
    controls.set_ylabel("V")
    controls.legend(loc="center right", fontsize=7)
    controls.grid(True, linewidth=0.3)

    # Enlarge the last packets
    near = (time_us > cal_fall - 0.3) & (time_us < cal_fall + 0.2)
    zoom.plot(time_us[near], (out[near] - vref[near]) * 1e3, color="tab:blue", label="out - vref")
    zoom.axvline(cal_fall, color="tab:orange", linestyle=":", label="cal falls")
    zoom.axhline(0, color="tab:red", linestyle="--", linewidth=0.8)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("mV")
    zoom.set_title("End of Calibrate")
    zoom.legend(loc="upper right", fontsize=8)
    zoom.grid(True, linewidth=0.3)
    window.axvspan(cal_fall - 0.3, cal_fall + 0.2, color="tab:orange", alpha=0.12)
    figure.tight_layout()
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the benches' files.")
    parser.add_argument("--gain", action="append", default=[], metavar="LABEL=FILE", help="gain_curve.txt of one corner")
    parser.add_argument("--noise", action="append", default=[], metavar="LABEL=FILE", help="noise_density.txt of one corner")
    parser.add_argument("--psrr", action="append", default=[], metavar="LABEL=FILE", help="psrr_curve.txt of one corner")
    parser.add_argument("--wake", metavar="LABEL=FILE", help="wake_wave.txt at the typical corner")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    args = parser.parse_args(argv)
    if not (args.gain or args.noise or args.psrr or args.wake):
        parser.error("give --gain, --noise, --psrr or --wake")

    # Read every input before drawing anything
    try:
        gain = [(label, read_curve(path, "ac")) for label, path in labelled(args.gain, "--gain")]
        noise = [(label, read_noise(path)) for label, path in labelled(args.noise, "--noise")]
        psrr = [(label, read_curve(path, "ac")) for label, path in labelled(args.psrr, "--psrr")]
        for label, (frequency, _) in psrr:
            if frequency[0] > 0.5e6 or frequency[-1] < 10e6:
                raise BadInput(f"{label}: the supply rejection curve must span 0.5 to 10 MHz")
        wake = [(label, read_wake(path)) for label, path in labelled([args.wake] if args.wake else [], "--wake")]
    except BadInput as error:
        sys.exit(f"plot_datasheet.py: {error}")
    print(f"read gain curves: {len(gain)}, noise curves: {len(noise)}, supply rejection curves: {len(psrr)}, "
          f"wake waveforms: {len(wake)}")

    # Draw
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if gain:
        plot_gain(gain, out / "gain_corners.png")
    if noise:
        plot_noise(noise, out / "noise_density.png")
    if psrr:
        plot_psrr(psrr, out / "psrr_corners.png")
    for label, wave in wake:
        plot_wake(label, wave, out / "wake_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
