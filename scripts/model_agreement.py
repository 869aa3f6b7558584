"""Model agreement bench: block runs at the corner, the model's parameters, and the model in Icarus.

signoff runs this as a command bench at each corner, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_VDD set. It simulates the blocks (the drawn ones from extraction) and the front end on the
model's own source, derives the model's parameters from those runs, writes them to params.txt, runs the
model on the same 4 MHz burst and on a multi-tone input, and prints figures as "name = number":
gain_error_db (|model - transistors| at 4 MHz), the model's gain_4mhz_db and bw_mhz, the transistors'
figures and each parameter. It exits non-zero when a simulation fails or a figure is missing.

    python3 scripts/model_agreement.py                run the whole bench (under signoff)
    python3 scripts/model_agreement.py --params-only  stop after params.txt (for the long records)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# Block decks, each run once at the corner
DECKS = {
    "frontend": "benches/model/frontend.sp",
    "ota": "benches/model/ota_open.sp",
    "cicf": "benches/model/cicf_caps.sp",
    "switch": "benches/model/switch.sp",
    "packet": "benches/comparator_step.sp",
}

# Figures that each deck must print
EXPECTED = {
    "frontend": ["fe_vp", "fe_vos", "fe_ileak", "fe_idd_active", "fe_ac_gain_db", "fe_in_noise_uv",
                 "fe_idd_cal", "fe_idd_bias", "fe_idd_off", "fe_trim_ok"],
    "ota": ["ota_trim_ok", "ota_out_lo", "ota_out_hi", "ota_cinn_pf"],
    "cicf": ["cicf_ci_pf", "cicf_cf_pf", "cicf_cinn_vss_pf"],
    "switch": ["sw_ron_ohm", "sw_rpin_ohm", "sw_rclamp_ohm", "sw_rdis_ohm"],
    "packet": ["packet_down_fc", "packet_up_fc"],
}

# The burst and the multi-tone input
BURST_F = 4e6
BURST_FROM, BURST_TO = 1.25e-6, 2.70e-6
STEP_NS = 0.5
TONES = [2e6 * k for k in range(1, 21)] + [4e6 * k for k in range(11, 31)]
TONE_AMP = 0.5e-3
TONE_START = 0.25e-6
TONE_FROM, TONE_TO = 2.0e-6, 4.5e-6


class BenchError(Exception):
    """A run failed, or what it wrote is missing or garbled."""


# Parse "name = number" lines
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Return the figures that a run printed; a line "name = value" whose value is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
    return figures


def require(figures, names, source):
    """Fail unless every name is among the figures."""
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")


def compose_deck(deck_text, header, netlist, params):
    """Put the corner's header, the cells and parameters under the deck's title; make includes absolute."""
    lines = deck_text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)}{ROOT / match.group(2)}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(head + body) + "\n"


def run_ngspice(name, deck_text, workdir):
    """Run one deck in batch mode in workdir; fail on a non-zero exit or an error line."""
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                               stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [l for l in text.splitlines() if re.match(r"^\s*error", l, re.IGNORECASE)]
    if code != 0 or errors:
        raise BenchError(f"{name} deck failed (exit {code}): {'; '.join(errors[:3])}; see {log}")
    return text


def read_columns(path, columns):
    """Read a whitespace table of at least `columns` numeric columns; fail if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{path} is garbled: {err}")
    if data.shape[0] < 2 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has {data.shape} values, not {columns} finite columns")
    return data


def fit_two_pole(freq, mag, phase_deg, level):
    """Fit A(s) = a0 / ((1 + s a0/(2 pi gbw)) (1 + s/(2 pi f2))) to an open-loop response.

    a0 is the gain at the lowest frequency. f2 comes from the phase beyond -90 deg where |A| falls
    through `level` (the noise gain, so that the fit holds at the loop's crossover), and gbw from the
    gain a decade below that point, with both poles' roll-off taken out.
    """
    freq, mag, phase = (np.asarray(v, float) for v in (freq, mag, phase_deg))
    if len(freq) < 10 or np.any(np.diff(freq) <= 0):
        raise BenchError("open-loop response: too few points or frequencies not rising")
    a0 = mag[0]
    below = np.nonzero(mag < level)[0]
    if a0 <= 2 * level or len(below) == 0 or below[0] == 0:
        raise BenchError(f"open-loop response does not fall through {level:.3g} from above")
    k = below[0]
    # Crossing frequency and phase, interpolated in log f
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(mag[k - 1]), math.log(mag[k])
    lfx = x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0)
    fx = math.exp(lfx)
    ph_x = np.interp(lfx, np.log(freq), phase)
    fd = fx / 10
    md_raw = math.exp(np.interp(math.log(fd), np.log(freq), np.log(mag)))
    # Take out the first pole's phase, which is not yet -90 deg at the crossing; a few rounds settle it
    p1 = 0.0
    for _ in range(6):
        first = 90.0 if p1 == 0 else math.degrees(math.atan(fx / p1))
        excess = -ph_x - first
        if not 0.5 < excess < 89.5:
            raise BenchError(f"phase {ph_x:.1f} deg at the crossing is not a two-pole response")
        f2 = fx / math.tan(math.radians(excess))
        md = md_raw * math.sqrt(1 + (fd / f2) ** 2)
        if md >= a0:
            raise BenchError("open-loop response: no first pole below the crossing")
        p1 = fd / math.sqrt((a0 / md) ** 2 - 1)
    return a0, a0 * p1, f2


def fit_noise(freq, density, fstart, fstop, total_uv):
    """Fit S(f) = w^2 (1 + fc/f) over the band, scaled so that its integral gives total_uv.

    Returns (w in V/rtHz, fc in Hz). density is in V^2/Hz.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    band = (freq >= fstart * 0.999) & (freq <= fstop * 1.001)
    if band.sum() < 3 or np.any(density[band] <= 0):
        raise BenchError("noise density: too few positive points in the band")
    basis = np.vstack([np.ones(band.sum()), 1 / freq[band]]).T
    (white, flicker), *_ = np.linalg.lstsq(basis, density[band], rcond=None)
    if white <= 0:
        raise BenchError("noise density: no white floor")
    fc = max(flicker / white, 0.0)
    power = white * ((fstop - fstart) + fc * math.log(fstop / fstart))
    scale = (total_uv * 1e-6) ** 2 / power
    return math.sqrt(white * scale), fc


def tone_gains(t, vin, vout, freqs, t_from, t_to, step=0.25e-9):
    """Complex gain vout/vin at each tone, by least squares over [t_from, t_to] on a uniform grid.

    The fit holds an offset and a slope besides the tones, so a slow settling tail does not count.
    """
    t, vin, vout = (np.asarray(v, float) for v in (t, vin, vout))
    if len(t) < 10 or np.any(np.diff(t) < 0) or t[0] > t_from or t[-1] < t_to:
        raise BenchError("waveform does not cover the fit window")
    grid = np.arange(t_from, t_to, step)
    cols = [np.ones_like(grid), grid - grid.mean()]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    basis = np.vstack(cols).T
    cin, *_ = np.linalg.lstsq(basis, np.interp(grid, t, vin), rcond=None)
    cout, *_ = np.linalg.lstsq(basis, np.interp(grid, t, vout), rcond=None)
    gains = []
    for i in range(len(freqs)):
        zin = complex(cin[2 + 2 * i], -cin[3 + 2 * i])
        zout = complex(cout[2 + 2 * i], -cout[3 + 2 * i])
        if abs(zin) == 0:
            raise BenchError(f"no input at {freqs[i]:.3g} Hz")
        gains.append(zout / zin)
    return np.array(gains)


def bandwidth(freqs, gains_db, ref_db):
    """Highest frequency where the gain falls through ref_db - 3 dB, interpolated in log f."""
    freqs, gains_db = np.asarray(freqs, float), np.asarray(gains_db, float)
    target = ref_db - 3
    cross = [i for i in range(1, len(freqs)) if gains_db[i - 1] >= target > gains_db[i]]
    if not cross:
        raise BenchError("the gain does not fall 3 dB within the tones")
    i = cross[-1]
    x0, x1 = math.log(freqs[i - 1]), math.log(freqs[i])
    return math.exp(x0 + (target - gains_db[i - 1]) * (x1 - x0) / (gains_db[i] - gains_db[i - 1]))


def gain_error(model_db, transistor_db):
    """Absolute difference between the model's and the transistors' gain."""
    return abs(model_db - transistor_db)


def disc_c0(path):
    """The disc's clamped capacitance, from its C0 line."""
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*C0\s+\S+\s+\S+\s+(\S+)\s*$", line)
        if match:
            return spice_number(match.group(1))
    raise BenchError(f"{path} has no C0 line")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.match(r"^([-+0-9.eE]+?)(meg|[fpnumkg])?$", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def derive_params(fig, ota, noise, vdd, c0, cwire_inn):
    """The model's parameters in SI units, from the block figures, the OTA fit and the noise fit."""
    a0, gbw, f2 = ota
    white, corner = noise
    return {
        "c0": c0,
        "rpin": fig["sw_rpin_ohm"],
        "ron": fig["sw_ron_ohm"],
        "rdis": fig["sw_rdis_ohm"],
        "rclamp": fig["sw_rclamp_ohm"],
        "ci": fig["cicf_ci_pf"] * 1e-12,
        "cf": fig["cicf_cf_pf"] * 1e-12,
        "cp": (fig["cicf_cinn_vss_pf"] + fig["ota_cinn_pf"]) * 1e-12 + cwire_inn,
        "a0": a0,
        "gbw": gbw,
        "f2": f2,
        "vp": fig["fe_vp"],
        "vos": fig["fe_vos"],
        "ileak": fig["fe_ileak"],
        "out_lo": fig["ota_out_lo"],
        "out_hi": fig["ota_out_hi"],
        "cpk_down": fig["packet_down_fc"] * 1e-15 / vdd,
        "cpk_up": fig["packet_up_fc"] * 1e-15 / vdd,
        "i_off": fig["fe_idd_off"],
        "i_bias": fig["fe_idd_bias"],
        "i_cal": fig["fe_idd_cal"],
        "i_active": fig["fe_idd_active"],
        "noise_white": white,
        "noise_corner": corner,
    }


# Figures printed for each parameter, in readable units
PRINTED = [
    ("ci_pf", "ci", 1e12), ("cf_pf", "cf", 1e12), ("cp_pf", "cp", 1e12), ("ron_ohm", "ron", 1),
    ("rpin_ohm", "rpin", 1), ("rdis_ohm", "rdis", 1), ("rclamp_ohm", "rclamp", 1),
    ("a0_db", "a0", None), ("gbw_mhz", "gbw", 1e-6), ("f2_mhz", "f2", 1e-6), ("vp_v", "vp", 1),
    ("vos_mv", "vos", 1e3), ("ileak_pa", "ileak", 1e12), ("out_lo_v", "out_lo", 1),
    ("out_hi_v", "out_hi", 1), ("packet_down_fc", "cpk_down", None), ("packet_up_fc", "cpk_up", None),
    ("i_off_ua", "i_off", 1e6), ("i_bias_ua", "i_bias", 1e6), ("i_cal_ma", "i_cal", 1e3),
    ("i_active_ma", "i_active", 1e3), ("noise_white_nv", "noise_white", 1e9),
    ("noise_corner_khz", "noise_corner", 1e-3),
]


def printed_params(params, vdd):
    """Each parameter under a name with its unit."""
    out = {}
    for name, key, scale in PRINTED:
        value = params[key]
        if key == "a0":
            value = 20 * math.log10(value)
        elif key in ("cpk_down", "cpk_up"):
            value = value * vdd * 1e15
        else:
            value = value * scale
        out[f"param_{name}"] = value
    return out


def write_params(path, params):
    Path(path).write_text("".join(f"{k} = {v:.9e}\n" for k, v in params.items()))


def write_stimulus(path, values, step_ns):
    lines = [f"{step_ns} {len(values)}"] + [f"{v:.9e}" for v in values]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(workdir, params_path, stim_path, wave_path, vdd):
    """Compile the model's stimulus bench once and play one stimulus; return (t, vs, out)."""
    vvp = workdir / "model_stim.vvp"
    if not vvp.exists():
        code = subprocess.call(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/bocrx_model.sv"),
                                str(ROOT / "tb/bocrx_model_stim_tb.sv")])
        if code != 0:
            raise BenchError("the model did not compile")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", f"+stim={stim_path}",
                             f"+wave={wave_path}", f"+vdd={vdd}"], capture_output=True, text=True)
    if result.returncode != 0 or "model_stim_done = 1" not in result.stdout:
        raise BenchError(f"the model run failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    data = read_columns(wave_path, 3)
    return data[:, 0] * 1e-9, data[:, 1], data[:, 2]


def corrected_noise_uv(path):
    """Input noise with the switch's kit term replaced by 4kT Ron, as the noise bench gives it."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import noise_shares
    if not path.is_file():
        raise BenchError(f"{path}: the front end deck wrote no noise terms")
    try:
        _, _, fixed = noise_shares.corrected(noise_shares.read_terms(str(path)))
    except SystemExit as err:
        raise BenchError(f"{path}: {err}")
    return fixed ** 0.5 * 1e6


def block_runs(workdir, header, netlist):
    """Run the block decks; the comparator's needs vp from the front end's."""
    fig = {}
    order = ["frontend", "ota", "cicf", "switch", "packet"]
    for name in order:
        params = {"c0": disc_c0(ROOT / "benches/disc.spice")} if name == "frontend" else {}
        if name == "packet":
            params = {"vpre": fig["fe_vp"]}
        text = compose_deck((ROOT / DECKS[name]).read_text(), header, netlist, params)
        found = parse_figures(run_ngspice(name, text, workdir))
        if name == "frontend":
            found["fe_in_noise_uv"] = corrected_noise_uv(workdir / "fe_noise_terms.txt")
        require(found, EXPECTED[name], f"the {name} deck")
        fig.update(found)
    if fig["fe_trim_ok"] != 1 or fig["ota_trim_ok"] != 1:
        raise BenchError("an operating-point search left out more than 50 mV from vref")
    return fig


def main(argv):
    params_only = "--params-only" in argv
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        print(f"model bench: signoff's environment is missing: {err}", file=sys.stderr)
        return 2
    try:
        fig = block_runs(workdir, header, netlist)

        # Derive the parameters
        ac = read_columns(workdir / "ota_ac.txt", 4)
        # The transistor reference is the core on the extracted blocks, without the top's wiring,
        # so inn's capacitance is the blocks' alone (the drawn top adds about 19 fF)
        cp = (fig["cicf_cinn_vss_pf"] + fig["ota_cinn_pf"]) * 1e-12
        noise_gain = (fig["cicf_ci_pf"] * 1e-12 + fig["cicf_cf_pf"] * 1e-12 + cp) / (fig["cicf_cf_pf"] * 1e-12)
        ota = fit_two_pole(ac[:, 0], ac[:, 1], ac[:, 3], noise_gain)
        nz = read_columns(workdir / "fe_noise.txt", 2)
        noise = fit_noise(nz[:, 0], nz[:, 1], 0.5e6, 10e6, fig["fe_in_noise_uv"])
        params = derive_params(fig, ota, noise, vdd, disc_c0(ROOT / "benches/disc.spice"), 0.0)
        write_params(workdir / "params.txt", params)
        for name, value in printed_params(params, vdd).items():
            print(f"{name} = {value:.6g}")
        if params_only:
            return 0

        # Transistors on the 4 MHz burst
        burst = read_columns(workdir / "fe_burst.txt", 4)
        t_tr, vs_tr, out_tr = burst[:, 0], burst[:, 1], burst[:, 3]
        g_tr = abs(tone_gains(t_tr, vs_tr, out_tr, [BURST_F], BURST_FROM, BURST_TO)[0])

        # The model on the same burst
        grid = np.arange(0, t_tr[-1], STEP_NS * 1e-9)
        write_stimulus(workdir / "burst_stim.txt", np.interp(grid, t_tr, vs_tr), STEP_NS)
        t_m, vs_m, out_m = run_model(workdir, workdir / "params.txt", workdir / "burst_stim.txt",
                                     workdir / "model_burst.txt", vdd)
        g_m = abs(tone_gains(t_m, vs_m, out_m, [BURST_F], BURST_FROM, BURST_TO)[0])

        # The model's bandwidth from twenty tones
        grid = np.arange(0, TONE_TO + 50e-9, STEP_NS * 1e-9)
        tones = sum(TONE_AMP * np.sin(2 * np.pi * f * (grid - TONE_START)) for f in TONES)
        tones[grid < TONE_START] = 0.0
        write_stimulus(workdir / "tone_stim.txt", tones, STEP_NS)
        t_s, vs_s, out_s = run_model(workdir, workdir / "params.txt", workdir / "tone_stim.txt",
                                     workdir / "model_tones.txt", vdd)
        g_s = 20 * np.log10(np.abs(tone_gains(t_s, vs_s, out_s, TONES, TONE_FROM, TONE_TO)))
        g4 = 20 * math.log10(g_m)
        bw = bandwidth(TONES, g_s, g4)

        tr_db = 20 * math.log10(g_tr)
        print(f"transistor_gain_4mhz_db = {tr_db:.4f}")
        print(f"transistor_ac_gain_4mhz_db = {fig['fe_ac_gain_db']:.4f}")
        print(f"transistor_in_noise_uv = {fig['fe_in_noise_uv']:.4f}")
        print(f"gain_4mhz_db = {g4:.4f}")
        print(f"bw_mhz = {bw / 1e6:.3f}")
        print(f"gain_error_db = {gain_error(g4, tr_db):.4f}")
        return 0
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
