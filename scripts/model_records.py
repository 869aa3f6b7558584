"""Long records on the real-number model: a full echo window, successive pulses, and output noise.

Generates doc/model_records.md and the plots doc/plots/model_window.png and doc/plots/model_noise.png
from runs of the window and stimulus benches in Icarus. The model's parameters come from the model
bench's block runs at each corner (make model-records runs signoff sim for each corner first and keeps
each params.txt under build/records/).

    python3 scripts/model_records.py --records build/records --corners tt_1v80_27C ss_1v62_m40C ff_1v98_85C
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_agreement as ma  # noqa: E402

VDD = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
BURST_F = 4e6


class RecordError(Exception):
    """A run failed, or its output is missing or garbled."""


def corner_vdd(corner):
    """Supply of a corner named like tt_1v80_27C."""
    match = re.match(r"^[a-z]{2}_(\d)v(\d\d)_", corner)
    if not match:
        raise RecordError(f"corner name {corner!r} gives no supply")
    return int(match.group(1)) + int(match.group(2)) / 100


def parse_windows(text):
    """Per-window figures and the totals that the window bench prints; fails if any is missing."""
    windows, totals = {}, {}
    for line in text.splitlines():
        match = re.match(r"^window (\d+): (\w+) = (\S+)$", line.strip())
        if match:
            try:
                windows.setdefault(int(match.group(1)), {})[match.group(2)] = float(match.group(3))
            except ValueError:
                raise RecordError(f"garbled line: {line.strip()!r}")
            continue
        match = re.match(r"^(mean_supply_ua|windows|echoes) = (\S+)$", line.strip())
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"garbled line: {line.strip()!r}")
    count = int(totals.get("windows", -1))
    if count < 1 or sorted(windows) != list(range(count)):
        raise RecordError("the window bench did not report every window")
    for k, fig in windows.items():
        if set(fig) != {"cal_error_mv", "drift_mv", "charge_nc"}:
            raise RecordError(f"window {k} lacks a figure")
    if "mean_supply_ua" not in totals:
        raise RecordError("no mean supply current")
    return [windows[k] for k in range(count)], totals


def read_echoes(path):
    """Echoes of a record: (delay in s, amplitude in V, cycles)."""
    echoes = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise RecordError(f"{path}: bad echo line {line!r}")
        echoes.append((float(parts[0]) * 1e-6, float(parts[1]) * 1e-3, float(parts[2])))
    if not echoes:
        raise RecordError(f"{path}: no echoes")
    return echoes


def echo_gains(t, vs, out, phase, echoes):
    """Gain at 4 MHz of each echo, in dB, over the echo's own span after Active starts."""
    active = np.nonzero(phase == 3)[0]
    if len(active) == 0:
        raise RecordError("the record never reaches Active")
    t0 = t[active[0]]
    gains = []
    for delay, amp, cycles in echoes:
        start, stop = t0 + delay, t0 + delay + cycles / BURST_F
        if stop > t[-1]:
            raise RecordError(f"the echo at {delay * 1e6:g} us runs past the record")
        g = ma.tone_gains(t, vs, out, [BURST_F], start, stop)[0]
        gains.append(20 * math.log10(abs(g)))
    return gains


def noise_density(x, rate, segment):
    """One-sided density of x by Welch's method with Hann windows overlapping by half, V^2/Hz."""
    x = np.asarray(x, float)
    if len(x) < 2 * segment:
        raise RecordError("the record is shorter than two segments")
    window = np.hanning(segment)
    starts = range(0, len(x) - segment + 1, segment // 2)
    psd = np.zeros(segment // 2 + 1)
    for s in starts:
        piece = x[s:s + segment] - np.mean(x[s:s + segment])
        psd += np.abs(np.fft.rfft(piece * window)) ** 2
    psd *= 2 / (rate * np.sum(window ** 2) * len(starts))
    return np.fft.rfftfreq(segment, 1 / rate), psd


def band_rms(freq, density, f1, f2):
    """Root of the density integrated from f1 to f2."""
    band = (freq >= f1) & (freq <= f2)
    if band.sum() < 2:
        raise RecordError("too few points in the band")
    return math.sqrt(np.sum(density[band]) * (freq[1] - freq[0]))


def run(args, what):
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{what} failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    return done.stdout


def compile_benches(build):
    window = build / "window.vvp"
    stim = build / "stim.vvp"
    run(["iverilog", "-g2012", "-o", str(window), str(ROOT / "rtl/bocrx_seq.sv"),
         str(ROOT / "model/bocrx_model.sv"), str(ROOT / "tb/bocrx_window_tb.sv")], "compiling the window bench")
    run(["iverilog", "-g2012", "-o", str(stim), str(ROOT / "model/bocrx_model.sv"),
         str(ROOT / "tb/bocrx_model_stim_tb.sv")], "compiling the stimulus bench")
    return window, stim


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not name.startswith("#"):
            params[name] = float(value)
    return params


def window_record(vvp, params, corner, build):
    """One window: transmit in Off, wake, calibration, 200 us of Active with six echoes."""
    wave = build / f"window_{corner}.txt"
    echoes_file = ROOT / "tests/cases/model/echoes_window.txt"
    text = run(["vvp", "-n", str(vvp), f"+params={params}", f"+vdd={corner_vdd(corner)}", "+active_us=200",
                "+gap_us=2", f"+echoes={echoes_file}", f"+wave={wave}", "+wave_every=1"], f"window at {corner}")
    windows, totals = parse_windows(text)
    data = ma.read_columns(wave, 5)
    gains = echo_gains(data[:, 0] * 1e-9, data[:, 1], data[:, 2], data[:, 4], read_echoes(echoes_file))
    return windows[0], gains, data


def pulse_record(vvp, params, corner, count):
    """Successive windows, each with one echo, with the input noise on."""
    echoes_file = ROOT / "tests/cases/model/echoes_pulse.txt"
    text = run(["vvp", "-n", str(vvp), f"+params={params}", f"+vdd={corner_vdd(corner)}", "+active_us=20",
                "+gap_us=5", f"+pulses={count}", f"+echoes={echoes_file}", "+noise_seed=11"],
               f"pulses at {corner}")
    return parse_windows(text)


def noise_record(vvp, params, corner, build, length_us):
    """The model in Active with its input noise and no echo; the output's density."""
    stim, wave = build / f"noise_stim_{corner}.txt", build / f"noise_{corner}.txt"
    count = int(length_us * 2000)
    ma.write_stimulus(stim, np.zeros(count), 0.5)
    run(["vvp", "-n", str(vvp), f"+params={params}", f"+stim={stim}", f"+wave={wave}",
         f"+vdd={corner_vdd(corner)}", "+noise_seed=5"], f"noise at {corner}")
    data = ma.read_columns(wave, 3)
    keep = data[:, 0] > 10e3
    return noise_density(data[keep, 2], 2e9, 16384)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--pulses", type=int, default=100)
    parser.add_argument("--noise-us", type=float, default=400)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/model_records.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    build = args.records
    window_vvp, stim_vvp = compile_benches(build)
    rows, pulse_rows, noise_rows, misses = [], [], [], []
    typical = args.corners[0]
    for corner in args.corners:
        params_path = build / f"params_{corner}.txt"
        if not params_path.is_file():
            raise RecordError(f"{params_path} is missing: run the model bench at {corner} first")
        params = read_params(params_path)
        bench = read_params(build / f"figures_{corner}.txt")
        vdd = corner_vdd(corner)

        # Full window
        win, gains, data = window_record(window_vvp, params_path, corner, build)
        small = gains[0]
        rows.append((corner, win, gains, bench))
        echoes = read_echoes(ROOT / "tests/cases/model/echoes_window.txt")
        for (delay, amp, _), g in zip(echoes, gains):
            if amp <= 0.040 and abs(g - small) > 0.5:
                misses.append(f"{corner}: the {amp * 1e3:g} mV echo is {g - small:+.2f} dB from the 5 mV echo")
        if corner == typical:
            t = data[:, 0] * 1e-3
            fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5.5))
            ax1.plot(t, data[:, 2], lw=0.5)
            ax1.set_xlabel("time (us)")
            ax1.set_ylabel("out (V)")
            ax1.set_title(f"Model: one echo window at {corner} (echoes of 5 to 80 mV)")
            zoom = (t > 3) & (t < 7)
            ax2.plot(t[zoom], data[zoom, 2], lw=0.8, label="out")
            ax2.plot(t[zoom], 0.5 * vdd + 0.01 * data[zoom, 4] - 0.02, lw=0.8, label="phase (10 mV a step)")
            ax2.set_xlabel("time (us)")
            ax2.set_ylabel("V")
            ax2.legend(loc="lower right", fontsize=8)
            fig.text(0.01, 0.005, "Generated by scripts/model_records.py (make model-records)", fontsize=7)
            fig.tight_layout()
            fig.savefig(args.plots / "model_window.png", dpi=90)
            plt.close(fig)

        # Pulses
        if corner == typical:
            windows, totals = pulse_record(window_vvp, params_path, corner, args.pulses)
            charges = np.array([w["charge_nc"] for w in windows])
            cal = np.array([w["cal_error_mv"] for w in windows])
            pulse_rows.append((corner, len(windows), charges, cal, totals["mean_supply_ua"], params))

        # Noise spectrum
        freq, density = noise_record(stim_vvp, params_path, corner, build, args.noise_us)
        gain = 10 ** (bench["gain_4mhz_db"] / 20)
        model_in = band_rms(freq, density, 0.5e6, 10e6) / gain * 1e6
        noise_rows.append((corner, model_in, bench["transistor_in_noise_uv"]))
        if abs(model_in / bench["transistor_in_noise_uv"] - 1) > 0.15:
            misses.append(f"{corner}: the record's input noise {model_in:.2f} uV is more than 15 % from the "
                          f"noise bench's {bench['transistor_in_noise_uv']:.2f} uV")
        if corner == typical:
            fe = ma.read_columns(build / f"fe_noise_{corner}.txt", 2)
            fig, ax = plt.subplots(figsize=(8, 4.5))
            ax.loglog(freq[1:], np.sqrt(density[1:]) * 1e9, lw=0.6, label="model, 400 us record")
            ax.loglog(fe[:, 0], np.sqrt(fe[:, 1]) * gain * 1e9, lw=1.2,
                      label=".noise input density x model gain at 4 MHz")
            ax.set_xlim(1e5, 2e7)
            shown = (freq > 1e5) & (freq < 2e7)
            top = np.sqrt(max(density[shown].max(), (fe[:, 1] * gain ** 2).max())) * 1e9
            ax.set_ylim(top / 30, top * 2)
            ax.set_xlabel("frequency (Hz)")
            ax.set_ylabel("output noise (nV/rtHz)")
            ax.set_title(f"Output noise at {corner}")
            ax.grid(True, which="both", lw=0.3)
            ax.legend(fontsize=8)
            fig.text(0.01, 0.005, "Generated by scripts/model_records.py (make model-records)", fontsize=7)
            fig.tight_layout()
            fig.savefig(args.plots / "model_noise.png", dpi=90)
            plt.close(fig)

    write_doc(args, rows, pulse_rows, noise_rows, misses)
    print(f"model records: {len(misses)} misses")
    return 0


def write_doc(args, rows, pulse_rows, noise_rows, misses):
    echoes = read_echoes(ROOT / "tests/cases/model/echoes_window.txt")
    today = datetime.date.today().isoformat()
    out = ["# Long records on the model", "",
           f"Generated by `make model-records` (scripts/model_records.py) on {today}. Source: the real-number",
           "model (model/bocrx_model.sv) in Icarus, with the sequencer's RTL, its parameters taken at each corner",
           "by the model bench (`signoff sim signoff/bocrx.toml model --corner C`) from block runs of the",
           "extracted OTA, comparator and CI/CF array and the schematic of the other blocks.", "",
           "## Full echo window", "",
           "Transmit in Off (the isolation switch keeps it off the core, and the model's input is the echo",
           "source behind C0, so it carries no transmit pulse), a 2 us gap, wake, calibration, then 200 us of",
           "Active with six 4 MHz echoes of 10 cycles. Gain of each echo from a fit at 4 MHz over its span.", "",
           "| Corner | Offset at the end of Calibrate (mV) | Drift over Active (mV) | "
           + " | ".join(f"Gain at {a * 1e3:g} mV (dB)" for _, a, _ in echoes) + " |",
           "|---" * (3 + len(echoes)) + "|"]
    for corner, win, gains, _ in rows:
        out.append(f"| {corner} | {win['cal_error_mv']:.2f} | {win['drift_mv']:.3f} | "
                   + " | ".join(f"{g:.2f}" for g in gains) + " |")
    out += ["", "The plot doc/plots/model_window.png shows the window at the first corner.", "",
            "## Successive pulses", ""]
    for corner, n, charges, cal, mean_ua, params in pulse_rows:
        q = charges.mean()
        vdd = corner_vdd(corner)
        out += [f"{n} windows at {corner}, each 5 us of Off, the wake (1 us Bias, 2.5 us Calibrate) and 20 us of",
                "Active with one 20 mV echo, with the model's input noise on (seed 11).", "",
                "| Figure | Value |", "|---|---|",
                f"| Supply charge per measurement | {q:.2f} nC (spread {charges.min():.2f} to {charges.max():.2f}) |",
                f"| Of which the wake (Bias and Calibrate) | {(params['i_bias'] * 1e-6 + params['i_cal'] * 2.5e-6) * 1e9:.2f} nC |",
                f"| Energy per measurement | {q * vdd:.1f} nJ |",
                f"| Mean supply current over the record | {mean_ua:.0f} uA |",
                f"| Mean current at 100 measurements/s | {(q * 1e-9 * 100 + params['i_off']) * 1e6:.2f} uA |",
                f"| Offset at the end of Calibrate, over the windows | {cal.min():.2f} to {cal.max():.2f} mV |", ""]
    out += ["## Output noise", "",
            "The model in Active for 400 us with its input noise on (seed 5); the output's density by Welch's",
            "method, integrated from 0.5 to 10 MHz and divided by the model's gain at 4 MHz, against the",
            "input noise of the model bench's .noise run on the transistors at the same corner (with the",
            "switch's term replaced by 4kT Ron).", "",
            "| Corner | Model record (uV rms) | Transistors, .noise (uV rms) |", "|---|---|---|"]
    for corner, model_in, tr in noise_rows:
        out.append(f"| {corner} | {model_in:.2f} | {tr:.2f} |")
    out += ["", "The plot doc/plots/model_noise.png shows the density at the first corner.", "",
            "## Checks", "",
            "Echoes up to 40 mV within 0.5 dB of the 5 mV echo, and the record's input noise within 15 % of the",
            "noise bench's."]
    out += [""] + ([f"- Missed: {m}" for m in misses] if misses else ["All held."]) + [""]
    args.doc.write_text("\n".join(out))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as err:
        print(f"model records: {err}", file=sys.stderr)
        sys.exit(1)
