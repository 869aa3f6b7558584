"""Datasheet tables from one sign-off run of signoff/bocrx.toml.

Reads the run's spec/values.csv (each row's figure at each corner, temperature and sample) and the
figures that its benches printed (spec/BENCH/RUN/run.log, command.log and post.log), and writes the
reStructuredText tables that doc/datasheet.rst includes. The run is named on the command line.

    python3 scripts/datasheet_values.py build/signoff/bocrx/spec doc/characteristics.rst "RUN NAME"
"""

import csv
import re
import sys
from pathlib import Path

TYPICAL = "tt_1v80_27C"

# Rows of the specification and the project, in the datasheet's order: name, parameter, unit, source
ROWS = [
    ("gain_4mhz", "Gain at 4 MHz from the source in series with C0", "dB", "extracted macro"),
    ("echo_gain", "Gain of a 5 mV echo burst, whole circuit", "dB", "extracted macro"),
    ("bandwidth", "-3 dB bandwidth", "MHz", "extracted macro"),
    ("noise", "Input noise, 0.5 to 10 MHz, rms (.noise estimate)", "uV", "extracted macro"),
    ("phase_margin", "Phase margin of the feedback loop", "deg", "extracted blocks"),
    ("bias_startup", "Bias start-up from bias_en", "us", "extracted blocks"),
    ("settling", "Start to output within 10 mV of its settled value", "us", "extracted macro"),
    ("residual_offset", "Output offset after calibration, ten mismatch samples a corner", "mV", "extracted macro"),
    ("drift", "Output drift over 100 us of Active at 85 C", "mV", "extracted macro"),
    ("drift_cold", "Output drift over 100 us of Active at -40 C (tt and ss)", "mV", "extracted macro"),
    ("supply_current", "Supply current in Active", "mA", "extracted macro"),
    ("rewake_offset", "Offset of a window started 1 us after a transmit pulse", "mV", "extracted macro"),
    ("core_peak", "Core side of the isolation switch during a 5 V transmit pulse", "V", "extracted macro"),
    ("model_agreement", "Model against transistors, gain at 4 MHz", "dB", "model and extracted core"),
    ("model_gain", "Model's own gain at 4 MHz", "dB", "model"),
    ("psrr_vdd", "Supply rejection from vdd to out, 0.5 to 10 MHz", "dB", "extracted macro"),
    ("phase_margin_step", "Phase margin implied by a small step's overshoot", "deg", "extracted macro"),
    ("settling_osc", "Start to output within 10 mV, on the macro's own oscillator", "us", "extracted macro"),
    ("residual_offset_osc", "Output offset on the macro's own oscillator, five samples a corner", "mV", "extracted macro"),
]

# Figures that benches print without a row: bench, figure, parameter, unit, scale
REPORTED = [
    ("bias", "off_ua", "Supply current in Off, clock stopped (bias bench)", "uA", 1.0),
    ("model", "param_i_bias_ua", "Supply current in Bias", "uA", 1.0),
    ("model", "param_i_cal_ma", "Supply current in Calibrate, clock stopped", "mA", 1.0),
    ("model", "param_i_active_ma", "Supply current in Active", "mA", 1.0),
    ("model", "param_packet_down_fc", "Charge packet, down step", "fC", 1.0),
    ("model", "param_packet_up_fc", "Charge packet, up step", "fC", 1.0),
    ("model", "param_ci_pf", "CI, extracted", "pF", 1.0),
    ("model", "param_cf_pf", "CF, extracted", "pF", 1.0),
    ("model", "param_ron_ohm", "Isolation switch on-resistance", "Ohm", 1.0),
    ("model", "bw_mhz", "Model's -3 dB bandwidth from the source in series with C0", "MHz", 1.0),
    ("wake", "wake_step_mv", "Wake step, out - vref at the first decision", "mV", 1.0),
    ("wake", "vp_err_cal_mv", "vp from its final value when cal falls, with the samples", "mV", 1.0),
    ("echo", "gain_pp_db", "Gain of a 5 mV echo burst, peak to peak", "dB", 1.0),
    ("wake_osc", "osc_mhz", "Oscillator frequency in the macro, wake bench", "MHz", 1.0),
    ("wake_osc", "supply_ma", "Supply current in Active with the oscillator running", "mA", 1.0),
]

SHARES = [("noise_ota_pct", "OTA"), ("noise_precharge_pct", "Precharge"), ("noise_bias_pct", "Bias"),
          ("noise_switch_pct", "Input switch"), ("noise_other_pct", "Other")]

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class DatasheetError(Exception):
    """The run lacks a row, a figure or a file."""


def read_values(path):
    """Each row's values by where it was taken."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                values.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: garbled line {rec}")
    return values


def read_figures(spec, bench):
    """A bench's printed figures, by run folder."""
    runs = {}
    for folder in sorted(Path(spec, bench).glob("*")):
        if not folder.is_dir():
            continue
        found = {}
        for log in ("run.log", "command.log", "post.log"):
            if (folder / log).is_file():
                for line in (folder / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        try:
                            found[match.group(1)] = float(match.group(2))
                        except ValueError:
                            pass
        runs[folder.name] = found
    if not runs:
        raise DatasheetError(f"no runs of bench {bench} under {spec}")
    return runs


def flat_split(folder):
    """Whether the noise post script said that it could not split a flat netlist by block."""
    log = Path(folder) / "post.log"
    return log.is_file() and "noise split by block: not made" in log.read_text(errors="replace")


def span(pairs):
    """Least, typical and greatest of (where, value) pairs; typical is the typical corner at 27 C."""
    if not pairs:
        raise DatasheetError("no values")
    vals = [v for _, v in pairs]
    typ = [v for w, v in pairs if w == TYPICAL or w == f"{TYPICAL} temp=27"]
    return min(vals), (typ[0] if typ else None), max(vals)


def number(x):
    """Four significant figures, or a dash where there is no value."""
    return "-" if x is None else f"{x:#.4g}"


def table(header, rows):
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    out = [rule, " ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    out += [" ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in rows]
    return out + [rule]


def build(spec, run_name):
    spec = Path(spec)
    values = read_values(spec / "values.csv")
    rows = []
    for name, label, unit, source in ROWS:
        if name not in values:
            raise DatasheetError(f"the run has no row {name}")
        lo, typ, hi = span(values[name])
        rows.append((label, number(lo), number(typ), number(hi), unit, source))
    reported = []
    cache = {}
    for bench, fig, label, unit, scale in REPORTED:
        runs = cache.setdefault(bench, read_figures(spec, bench))
        pairs = [(w.replace("_temp_27", ""), f[fig] * scale) for w, f in runs.items() if fig in f]
        if not pairs:
            raise DatasheetError(f"bench {bench} printed no {fig}")
        lo, typ, hi = span(pairs)
        reported.append((label, number(lo), number(typ), number(hi), unit))
    noise = read_figures(spec, "noise")
    shares = []
    flat = []
    for where in sorted(noise):
        if not where.endswith("_temp_85"):
            continue
        fig = noise[where]
        missing = [k for k, _ in SHARES if k not in fig]
        if missing and flat_split(spec / "noise" / where) and "noise_switch_pct" in fig:
            # A flat extracted netlist names no blocks, so only the switch's share is known
            flat.append((where.replace("_temp_85", ""), f"{fig['noise_switch_pct']:.1f} %",
                         f"{100.0 - fig['noise_switch_pct']:.1f} %"))
            continue
        if missing:
            raise DatasheetError(f"noise run {where} printed no {missing[0]}")
        shares.append((where.replace("_temp_85", ""),) + tuple(f"{fig[k]:.1f} %" for k, _ in SHARES))
    if not shares and not flat:
        raise DatasheetError("no noise runs at 85 C")
    if shares and flat:
        raise DatasheetError("noise runs at 85 C are split by block in some runs and not in others")
    out = [".. Generated by scripts/datasheet_values.py from " + run_name + "; do not edit.", ""]
    out += [f"From {run_name}. Least and greatest are over the three corners and, where the row asks,",
            "the temperatures -40, 27 and 85 C or the mismatch samples; typical is tt_1v80_27C at 27 C,",
            "and a dash marks a row that the specification asks only at other corners or of samples.", ""]
    out += table(("Parameter", "Least", "Typical", "Greatest", "Unit", "Source"), rows) + [""]
    out += ["Reported without a limit, from the same run:", ""]
    out += table(("Parameter", "Least", "Typical", "Greatest", "Unit"), reported) + [""]
    if shares:
        out += ["Shares of the input noise power at 85 C, from the noise bench of the same run:", ""]
        out += table(("Corner",) + tuple(n for _, n in SHARES), shares) + [""]
    else:
        out += ["Shares of the input noise power at 85 C, from the noise bench of the same run. The",
                "extracted macro is one flat netlist whose devices name no block, so only the input",
                "switch's share is split off:", ""]
        out += table(("Corner", "Input switch", "All blocks"), flat) + [""]
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = build(argv[0], argv[2])
    except DatasheetError as err:
        print(f"datasheet values: {err}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
