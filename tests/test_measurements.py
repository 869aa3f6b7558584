"""Measurement tests: the bench .ctl files on signals of known answer."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
BOLTZMANN = 1.380649e-23


def run_deck(name, post=None):
    """Run one case in a scratch copy of tests/cases and return its printed figures.

    post names a script that then reads what the deck wrote, as signoff's post step does."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / name).read_text()
    if "PDK_LIB" in text:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            pytest.fail("PDK_ROOT is not set")
        text = text.replace("PDK_LIB", f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice")
    with tempfile.TemporaryDirectory() as scratch:
        deck = Path(scratch) / "tests" / "cases" / name
        deck.parent.mkdir(parents=True)
        shutil.copytree(CASES.parent.parent / "benches" / "meas", Path(scratch) / "benches" / "meas")
        deck.write_text(text)
        print(f"running {name}")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=600)
        if post:
            after = subprocess.run([sys.executable, str(CASES.parent.parent / post)], cwd=deck.parent,
                                   capture_output=True, text=True, timeout=60)
            print(after.stdout, after.stderr)
            done.stdout += after.stdout
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# Loop gain
def test_tian_matches_exact_loop():
    figures = run_deck("tian_known_loop.sp")
    assert figures["pm_deg"] == pytest.approx(figures["exact_pm_deg"], abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(figures["exact_fc_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(84.6, abs=1.0)


def test_tian_matches_exact_loop_low_margin():
    figures = run_deck("tian_low_margin.sp")
    assert figures["pm_deg"] == pytest.approx(figures["exact_pm_deg"], abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(figures["exact_fc_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(53.1, abs=1.0)


def test_tian_without_current_probe_gives_no_margin():
    figures = run_deck("tian_missing_probe.sp")
    assert "pm_deg" not in figures


# Settling
def test_settle_takes_last_entry_after_ringing():
    figures = run_deck("settle_ringing.sp")
    assert figures["settle_us"] == pytest.approx(2.1667, abs=0.01)


def test_settle_from_below():
    figures = run_deck("settle_from_below.sp")
    assert figures["settle_us"] == pytest.approx(2.3, abs=0.01)


def test_settle_without_signal_gives_no_time():
    figures = run_deck("settle_missing_signal.sp")
    assert "settle_us" not in figures


# Switch noise replacement
def test_switch_noise_replaced_by_4ktr():
    figures = run_deck("noise_switch_known.sp", post="scripts/noise_shares.py")
    ron, temp_k, load = figures["ron_ohm"], figures["temp_k"], 50.0
    assert 20 < ron < 50
    # Input-referred: the switch's 4kT Ron plus the load's noise divided back through Ron/load
    expected = math.sqrt(4 * BOLTZMANN * temp_k * ron * (1 + ron / load) * 9.5e6) * 1e6
    assert figures["in_noise_uv"] == pytest.approx(expected, rel=0.01)


def test_switch_noise_replaced_where_kit_gives_negative_noise():
    figures = run_deck("noise_switch_negative.sp", post="scripts/noise_shares.py")
    ron, temp_k, load = figures["ron_ohm"], figures["temp_k"], 50.0
    assert figures["switch_model_uv2"] < 0
    expected = math.sqrt(4 * BOLTZMANN * temp_k * ron * (1 + ron / load) * 9.5e6) * 1e6
    assert figures["in_noise_uv"] == pytest.approx(expected, rel=0.01)


# DC path search
def test_trim_finds_vref():
    figures = run_deck("trim_known_amp.sp")
    assert figures["trim_ok"] == 1
    assert figures["trim_v"] == pytest.approx(0.44955, abs=2e-5)
    assert abs(figures["out_op_err_mv"]) < 1.0


def test_trim_reports_out_of_range():
    figures = run_deck("trim_out_of_range.sp")
    assert figures["trim_ok"] == 0
    assert figures["out_op_err_mv"] == pytest.approx(-400, abs=1)


# Least of a response over a band
def test_band_min_takes_the_upper_end_between_points():
    # 20.04 dB at 10 MHz; the last sweep point inside the band reads 20.93 dB
    figures = run_deck("band_min_high_edge.sp")
    assert figures["band_min_db"] == pytest.approx(10 * math.log10(101), abs=0.02)


def test_band_min_takes_the_lower_end():
    figures = run_deck("band_min_low_edge.sp")
    assert figures["band_min_db"] == pytest.approx(10 * math.log10(1.25), abs=0.02)


def test_band_min_finds_a_dip_inside_the_band():
    figures = run_deck("band_min_mid.sp")
    assert figures["band_min_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["at_lo_db"] == pytest.approx(7.47, abs=0.02)
    assert figures["at_hi_db"] == pytest.approx(7.36, abs=0.02)


def test_band_min_without_a_response_gives_no_figure():
    assert "band_min_db" not in run_deck("band_min_missing_input.sp")


# Burst gain
def test_burst_gain_of_ten_is_20_db():
    figures = run_deck("burst_gain_known.sp")
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_burst_gain_exchanged_is_minus_20_db():
    figures = run_deck("burst_gain_swapped.sp")
    assert figures["gain_db"] == pytest.approx(-20.0, abs=0.05)


def test_burst_gain_without_input_gives_no_gain():
    figures = run_deck("burst_gain_missing_input.sp")
    assert "gain_db" not in figures


def test_burst_gain_ignores_a_drifting_output():
    figures = run_deck("burst_gain_drifting.sp")
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    # The ramp between the first trough and the last crest, about 1.9 us, adds 3.8 mV to 100 mV
    assert figures["gain_pp_db"] == pytest.approx(20.28, abs=0.02)


def test_burst_gain_of_half_the_output_is_6_db_less():
    figures = run_deck("burst_gain_half_out.sp")
    assert figures["gain_db"] == pytest.approx(13.98, abs=0.05)


def test_burst_gain_over_part_cycles_gives_no_gain():
    figures = run_deck("burst_gain_part_cycle.sp")
    assert "gain_db" not in figures


# Start-up
def test_start_takes_the_settling_time():
    figures = run_deck("start_known.sp")
    assert figures["start_us"] == pytest.approx(0.36, abs=0.01)


def test_start_of_a_current_that_never_came_up_is_the_window():
    figures = run_deck("start_never.sp")
    assert figures["start_us"] == pytest.approx(2.0, abs=1e-6)


def test_start_without_settling_time_gives_no_time():
    figures = run_deck("start_missing_settle.sp")
    assert "start_us" not in figures


# Packet step
def test_packet_steps_of_known_charges():
    figures = run_deck("packet_step_known.sp")
    assert figures["step_down_mv"] == pytest.approx(8.0, rel=0.01)
    assert figures["step_up_mv"] == pytest.approx(10.0, rel=0.01)


def test_packet_steps_exchanged_come_out_negative():
    figures = run_deck("packet_step_swapped.sp")
    assert figures["step_down_mv"] == pytest.approx(-10.0, rel=0.01)
    assert figures["step_up_mv"] == pytest.approx(-8.0, rel=0.01)


def test_packet_steps_without_weighing_give_no_step():
    figures = run_deck("packet_step_missing_weight.sp")
    assert "step_down_mv" not in figures
    assert "step_up_mv" not in figures


# Packet of every cycle through the threshold
def test_packet_cycles_of_known_charges():
    figures = run_deck("packet_cycles_known.sp")
    assert figures["cyc_min_mv"] == pytest.approx(6.0, rel=0.01)
    assert figures["cyc_max_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["cyc_flips"] == 1


def test_packet_cycles_find_the_small_packet_before_the_sign_change():
    figures = run_deck("packet_cycles_reversed.sp")
    assert figures["cyc_min_mv"] == pytest.approx(6.0, rel=0.01)
    assert figures["cyc_max_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["cyc_flips"] == 1


@pytest.mark.parametrize("name", ["packet_cycles_missing_weight.sp", "packet_cycles_short.sp"])
def test_packet_cycles_without_weighing_or_edges_give_no_figures(name):
    figures = run_deck(name)
    assert "cyc_min_mv" not in figures
    assert "cyc_max_mv" not in figures
    assert "cyc_flips" not in figures


# Step overshoot and the implied phase margin
def second_order_rise(zeta, wn):
    """10-90 rise time of a second-order step, by bisection before its first peak."""
    wd = wn * math.sqrt(1 - zeta**2)

    def response(t):
        return 1 - math.exp(-zeta * wn * t) / math.sqrt(1 - zeta**2) * math.sin(wd * t + math.acos(zeta))

    def crossing(level):
        lo, hi = 0.0, math.pi / wd
        for _ in range(100):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if response(mid) < level else (lo, mid)
        return lo

    return crossing(0.9) - crossing(0.1)


WN = 1 / math.sqrt(1e-6 * 1e-9)
NO_FIGURES = ("overshoot_pct", "pm_step_deg", "rise_ns", "step_mv")


def test_overshoot_of_zeta_06():
    figures = run_deck("overshoot_zeta06.sp")
    assert figures["overshoot_pct"] == pytest.approx(9.478, abs=0.02)
    assert figures["zeta_step"] == pytest.approx(0.6, abs=0.001)
    assert figures["pm_step_deg"] == pytest.approx(59.19, abs=0.05)
    assert figures["pm_step_bound"] == 0
    assert figures["rise_ns"] == pytest.approx(second_order_rise(0.6, WN) * 1e9, rel=0.005)
    assert figures["step_mv"] == pytest.approx(1000, rel=1e-3)


def test_overshoot_of_downward_step_reads_the_same():
    figures = run_deck("overshoot_zeta06_down.sp")
    assert figures["overshoot_pct"] == pytest.approx(9.478, abs=0.02)
    assert figures["pm_step_deg"] == pytest.approx(59.19, abs=0.05)
    assert figures["rise_ns"] == pytest.approx(second_order_rise(0.6, WN) * 1e9, rel=0.005)
    assert figures["step_mv"] == pytest.approx(-1000, rel=1e-3)


def test_overshoot_of_zeta_03():
    figures = run_deck("overshoot_zeta03.sp")
    assert figures["overshoot_pct"] == pytest.approx(37.23, abs=0.05)
    assert figures["pm_step_deg"] == pytest.approx(33.27, abs=0.05)
    assert figures["rise_ns"] == pytest.approx(second_order_rise(0.3, WN) * 1e9, rel=0.005)


def test_overshoot_at_twice_the_natural_frequency_halves_the_rise():
    slow = run_deck("overshoot_zeta06.sp")
    fast = run_deck("overshoot_zeta06_fast.sp")
    assert fast["rise_ns"] == pytest.approx(second_order_rise(0.6, 2 * WN) * 1e9, rel=0.005)
    assert slow["rise_ns"] / fast["rise_ns"] == pytest.approx(2.0, rel=0.01)
    assert fast["pm_step_deg"] == pytest.approx(slow["pm_step_deg"], abs=0.05)


def test_overshoot_picks_the_worse_second_step():
    figures = run_deck("overshoot_two_edges.sp")
    assert figures["overshoot_pct"] == pytest.approx(37.23, abs=0.05)
    assert figures["pm_step_deg"] == pytest.approx(33.27, abs=0.05)
    assert figures["step_mv"] == pytest.approx(-1000, rel=1e-3)
    assert figures["rise_ns"] == pytest.approx(second_order_rise(0.3, WN) * 1e9, rel=0.005)


def test_overshoot_picks_the_worse_first_step():
    figures = run_deck("overshoot_two_edges_swapped.sp")
    assert figures["overshoot_pct"] == pytest.approx(37.23, abs=0.05)
    assert figures["pm_step_deg"] == pytest.approx(33.27, abs=0.05)
    assert figures["step_mv"] == pytest.approx(1000, rel=1e-3)
    assert figures["rise_ns"] == pytest.approx(second_order_rise(0.3, WN) * 1e9, rel=0.005)


def test_no_overshoot_gives_the_critically_damped_bound():
    figures = run_deck("overshoot_overdamped.sp")
    assert figures["overshoot_pct"] == 0
    assert figures["pm_step_bound"] == 1
    assert figures["pm_step_deg"] == pytest.approx(76.35, abs=0.01)
    assert "zeta_step" not in figures
    assert figures["rise_ns"] == pytest.approx(100 * math.log(9), rel=0.005)


def test_overshoot_under_the_floor_gives_the_floor_bound():
    figures = run_deck("overshoot_under_floor.sp")
    assert figures["overshoot_pct"] == pytest.approx(9.478, abs=0.02)
    assert figures["pm_step_bound"] == 1
    assert figures["pm_step_deg"] == pytest.approx(48.15, abs=0.05)
    assert "zeta_step" not in figures


def test_overshoot_over_the_floor_reads_as_without_one():
    figures = run_deck("overshoot_over_floor.sp")
    assert figures["overshoot_pct"] == pytest.approx(37.23, abs=0.05)
    assert figures["pm_step_bound"] == 0
    assert figures["pm_step_deg"] == pytest.approx(33.27, abs=0.05)


@pytest.mark.parametrize("name", ["overshoot_missing_input.sp", "overshoot_no_step.sp",
                                  "overshoot_short_run.sp"])
def test_overshoot_without_a_step_gives_no_figures(name):
    figures = run_deck(name)
    for figure in NO_FIGURES:
        assert figure not in figures
