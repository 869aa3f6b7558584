"""Oscillator measurement tests: the clock .ctl files on clocks and enables of known answer."""

import pytest

# Run each case as the other measurement tests do
from test_measurements import run_deck  # noqa: E402


# Frequency and duty cycle
def test_clock_of_known_period_and_high_time():
    figures = run_deck("clock_known.sp")
    assert figures["freq_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert figures["first_ns"] == pytest.approx(50.1, abs=0.01)


def test_clock_starting_in_a_high_phase_waits_for_a_rising_edge():
    figures = run_deck("clock_from_high.sp")
    assert figures["freq_mhz"] == pytest.approx(25.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert figures["first_ns"] == pytest.approx(85.1, abs=0.01)


def test_clock_of_alternating_high_phases_gives_their_mean():
    figures = run_deck("clock_uneven.sp")
    assert figures["freq_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("name", ["clock_short_run.sp", "clock_missing_signal.sp"])
def test_clock_without_enough_cycles_gives_no_figures(name):
    figures = run_deck(name)
    assert "freq_mhz" not in figures
    assert "duty_pct" not in figures


# Start-up
@pytest.mark.parametrize("name", ["clock_start_later.sp", "clock_start_earlier.sp"])
def test_start_takes_the_slower_enable(name):
    figures = run_deck(name)
    assert figures["start_ns"] == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("name", ["clock_start_one_edge.sp", "clock_start_missing_clock.sp"])
def test_start_without_a_full_period_gives_no_time(name):
    assert "start_ns" not in run_deck(name)


# Stops
@pytest.mark.parametrize("name", ["clock_stop_short_first.sp", "clock_stop_short_last.sp"])
def test_stop_finds_the_shortest_high_phase(name):
    figures = run_deck(name)
    assert figures["min_high_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["stop_faults"] == 0


@pytest.mark.parametrize("name", ["clock_stop_late_pulse.sp", "clock_stop_left_high.sp",
                                  "clock_stop_runt.sp"])
def test_stop_counts_a_bad_stop(name):
    figures = run_deck(name)
    assert figures["stop_faults"] == 1
    assert figures["min_high_ns"] == pytest.approx(8.0, abs=0.01)


def test_stop_lets_a_high_phase_begun_with_the_stop_finish():
    figures = run_deck("clock_stop_at_edge.sp")
    assert figures["stop_faults"] == 0
    assert figures["min_high_ns"] == pytest.approx(8.0, abs=0.01)


def test_stop_without_enable_gives_no_figures():
    figures = run_deck("clock_stop_missing_enable.sp")
    assert "stop_faults" not in figures
    assert "min_high_ns" not in figures
