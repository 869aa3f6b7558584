"""Tests of the datasheet tables on a run folder of known answer."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = Path(__file__).resolve().parent / "cases" / "datasheet" / "spec"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_values as dv  # noqa: E402


def line_of(text, label):
    return next(l for l in text.splitlines() if l.startswith(label))


def test_rows_give_least_typical_and_greatest():
    # Every row is 1 + i at ss, 2 + i at tt and 3 + i at ff, listed ff, tt, ss
    text = dv.build(SPEC, "the known run")
    assert re.match(r"Gain at 4 MHz from .* 1\.000 +2\.000 +3\.000 +dB ", line_of(text, "Gain at 4 MHz"))
    assert re.match(r"Phase margin .* 5\.000 +6\.000 +7\.000 +deg ", line_of(text, "Phase margin"))
    assert "From the known run." in text


def test_reported_figures_and_noise_shares():
    text = dv.build(SPEC, "the known run")
    assert re.match(r"Supply current in Off, clock stopped \(bias bench\) +1\.000 +2\.000 +3\.000 +uA",
                    line_of(text, "Supply current in Off"))
    shares = [l for l in text.splitlines() if l.startswith(("tt_1v80_27C", "ss_1v62_m40C", "ff_1v98_85C"))]
    assert len(shares) == 3
    assert "70.0 %" in shares[0] and "1.0 %" in shares[0]


def test_span_picks_in_either_order():
    assert dv.span([("a", 1.0), ("tt_1v80_27C", 2.0), ("b", 3.0)]) == (1.0, 2.0, 3.0)
    assert dv.span([("b", 3.0), ("tt_1v80_27C", 2.0), ("a", 1.0)]) == (1.0, 2.0, 3.0)


def test_missing_row_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join(l for l in lines if not l.startswith("noise,")) + "\n")
    with pytest.raises(dv.DatasheetError):
        dv.build(spec, "a run")


def test_missing_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    for log in (spec / "wake").glob("*/run.log"):
        log.write_text("off_ua = 1\n")
    with pytest.raises(dv.DatasheetError):
        dv.build(spec, "a run")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(dv.DatasheetError):
        dv.build(tmp_path, "a run")
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ngain_4mhz,tt_1v80_27C,x,dB,schematic\n")
    with pytest.raises(dv.DatasheetError):
        dv.build(spec, "a run")


def flat_noise_copy(tmp_path, said):
    """A copy of the known run whose noise runs at 85 C give only the switch's share."""
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    for log in spec.glob("noise/*_temp_85/post.log"):
        lines = ["noise_switch_pct = 4"]
        if said:
            lines.insert(0, "noise split by block: not made, the devices' names carry no block (a flat netlist)")
        log.write_text("\n".join(lines) + "\n")
    return spec


def test_flat_noise_runs_give_the_switch_share_alone(tmp_path):
    text = dv.build(flat_noise_copy(tmp_path, True), "the known run")
    rows = [l for l in text.splitlines() if l.startswith(("tt_1v80_27C", "ss_1v62_m40C", "ff_1v98_85C"))]
    assert len(rows) == 3
    assert re.match(r"tt_1v80_27C +4\.0 % +96\.0 %", next(r for r in rows if r.startswith("tt_")))
    assert "only the input" in text


def test_missing_shares_without_the_flat_note_fail(tmp_path):
    with pytest.raises(dv.DatasheetError):
        dv.build(flat_noise_copy(tmp_path, False), "the known run")


def test_cold_drift_supply_rejection_and_step_rows():
    text = dv.build(SPEC, "the known run")
    assert re.match(r"Output drift over 100 us of Active at -40 C .* 15\.00 +- +16\.00 +mV ",
                    line_of(text, "Output drift over 100 us of Active at -40"))
    assert re.match(r"Supply rejection from vdd .* 16\.00 +17\.00 +18\.00 +dB ", line_of(text, "Supply rejection"))
    assert re.match(r"Phase margin implied .* 17\.00 +18\.00 +19\.00 +deg ", line_of(text, "Phase margin implied"))


def test_vp_error_and_peak_to_peak_gain():
    # vp's error is -1 at ss, -2 at tt and -3 at ff; the peak-to-peak gain 31, 32 and 33 dB
    text = dv.build(SPEC, "the known run")
    assert re.match(r"vp from its final value .* -3\.000 +-2\.000 +-1\.000 +mV", line_of(text, "vp from its final"))
    assert re.match(r"Gain of a 5 mV echo burst, peak to peak +31\.00 +32\.00 +33\.00 +dB",
                    line_of(text, "Gain of a 5 mV echo burst, peak"))


def test_missing_peak_to_peak_gain_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    for log in (spec / "echo").glob("*/run.log"):
        log.write_text("gain_db = 20.0\n")
    with pytest.raises(dv.DatasheetError):
        dv.build(spec, "a run")


def test_rows_and_figures_on_the_own_oscillator():
    # Settling 20, 21 and 22 us at ss, tt and ff; offsets 21 to 24 mV with the samples; the
    # oscillator at 40, 51 and 66 MHz
    text = dv.build(SPEC, "the known run")
    assert re.match(r"Start to output within 10 mV, on the macro's own oscillator +20\.00 +21\.00 +22\.00 +us ",
                    line_of(text, "Start to output within 10 mV, on"))
    assert re.match(r"Output offset on the macro's own oscillator.* 21\.00 +22\.00 +24\.00 +mV ",
                    line_of(text, "Output offset on the macro's own"))
    assert re.match(r"Oscillator frequency in the macro, wake bench +40\.00 +51\.00 +66\.00 +MHz",
                    line_of(text, "Oscillator frequency in the macro"))


def test_missing_oscillator_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    for log in (spec / "wake_osc").glob("*/run.log"):
        log.write_text("supply_ma = 1.0\n")
    with pytest.raises(dv.DatasheetError):
        dv.build(spec, "a run")
