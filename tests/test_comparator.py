# ----------------------------------------------------------------------
# test_comparator.py  comparator bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import comparator

VDD = 0.7


# ---------------------------------------------------------------- codes
def test_ofs_bits_put_the_top_bit_first():
    assert comparator.ofs_bits(32) == [1, 0, 0, 0, 0, 0]
    assert comparator.ofs_bits(1) == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 64, 3.0, True])
def test_ofs_bits_refuse_bad_codes(code):
    with pytest.raises(comparator.ComparatorError):
        comparator.ofs_bits(code)


# ---------------------------------------------------------------- threshold
def test_threshold_lies_between_the_last_zero_and_first_one():
    inputs = np.arange(-5.0, 5.5, 1.0)
    decided = (inputs > 2.2).astype(int)
    found, step = comparator.threshold(inputs, decided)
    assert found == pytest.approx(2.5, abs=1e-9)
    assert step == pytest.approx(1.0, abs=1e-9)


def test_threshold_reads_a_falling_staircase_the_same():
    inputs = np.arange(5.0, -5.5, -1.0)
    found, _ = comparator.threshold(inputs, (inputs > -1.7).astype(int))
    assert found == pytest.approx(-1.5, abs=1e-9)


def test_threshold_refuses_a_reversed_comparator():
    inputs = np.arange(-5.0, 5.5, 1.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold(inputs, (inputs < 0).astype(int))


def test_threshold_refuses_two_turns_and_a_missing_turn():
    inputs = np.arange(-3.0, 4.0, 1.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold(inputs, [0, 0, 1, 0, 1, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold(inputs, [0] * 7)


def test_threshold_refuses_garbled_input():
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold([0.0, np.nan, 2.0], [0, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold([0.0, 1.0], [0, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold([], [])


# ---------------------------------------------------------------- decisions
def record(period=4e-9, cycles=4, levels=(0, 1, 1, 0)):
    """SCK falling every period at 1 ns, COMP settling to LEVELS 0.5 ns later."""
    time = np.arange(0, cycles * period + 2e-9, 5e-12)
    sck = np.where(((time - 1e-9) % period) < period / 2, 0.0, VDD)
    sck[time < 1e-9] = VDD
    comp = np.zeros_like(time)
    for k, level in enumerate(levels):
        start = 1e-9 + k * period + 0.5e-9
        comp[time >= start] = level * VDD
    return time, sck, comp


def test_decisions_read_each_cycle():
    time, sck, comp = record()
    instants = comparator.strobes(time, sck, VDD)
    assert instants[:4] == pytest.approx([1e-9, 5e-9, 9e-9, 13e-9], abs=3e-12)
    assert list(comparator.decisions(time, comp, instants[:4], VDD)) == [0, 1, 1, 0]


def test_decisions_refuse_a_level_near_half_supply():
    time, sck, comp = record()
    comp = np.full_like(comp, VDD / 2)
    with pytest.raises(comparator.ComparatorError):
        comparator.decisions(time, comp, [1e-9], VDD)


def test_strobes_need_a_clock():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(comparator.ComparatorError):
        comparator.strobes(time, np.full_like(time, VDD), VDD)


# ---------------------------------------------------------------- decision time
def test_decision_time_and_margin_in_ps():
    time = np.arange(0, 10e-9, 1e-12)
    comp = np.where(time > 1.3e-9, VDD, 0.0)
    pulse = np.where((time > 1.05e-9) & (time < 2.2e-9), VDD, 0.0)
    decided, ends = comparator.decision_times(time, comp, pulse, [1.0e-9], VDD)
    slowest, margin = comparator.decision_margin_ps(decided, ends)
    assert slowest == pytest.approx(300.0, abs=2.0)
    assert margin == pytest.approx(900.0, abs=2.0)


def test_decision_margin_picks_the_worst_cycle_in_either_order():
    assert comparator.decision_margin_ps([300e-12, 500e-12], [1200e-12, 1100e-12]) == \
        pytest.approx((500.0, 600.0), abs=1e-6)
    assert comparator.decision_margin_ps([500e-12, 300e-12], [1100e-12, 1200e-12]) == \
        pytest.approx((500.0, 600.0), abs=1e-6)


def test_decision_time_fails_when_comp_stays():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.where((time > 1.05e-9) & (time < 2.2e-9), VDD, 0.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.decision_times(time, np.zeros_like(time), pulse, [1.0e-9], VDD)


# ---------------------------------------------------------------- kick
def test_kick_is_the_window_mean_and_keeps_its_peak():
    time = np.arange(0, 4e-9, 1e-12)
    quiet = np.full_like(time, 0.35)
    strobed = quiet + np.where((time > 1.5e-9) & (time < 2.0e-9), -1e-3, 0.0)
    mean, peak = comparator.kick_mv(time, strobed, quiet, [1.0e-9], [2.0e-9])
    assert mean == pytest.approx(0.5, abs=0.01)
    assert peak == pytest.approx(1.0, abs=1e-6)


def test_kick_takes_the_worst_window_in_either_order():
    time = np.arange(0, 8e-9, 1e-12)
    quiet = np.zeros_like(time)
    strobed = np.where(time < 4e-9, 0.2e-3, -0.6e-3)
    first = comparator.kick_mv(time, strobed, quiet, [1e-9, 5e-9], [2e-9, 6e-9])
    second = comparator.kick_mv(time, strobed, quiet, [5e-9, 1e-9], [6e-9, 2e-9])
    assert first == pytest.approx((0.6, 0.6), abs=1e-6)
    assert second == pytest.approx((0.6, 0.6), abs=1e-6)


def test_kick_refuses_a_window_that_ends_first():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(comparator.ComparatorError):
        comparator.kick_mv(time, time * 0, time * 0, [2e-9], [1e-9])


# ---------------------------------------------------------------- slope
def test_sampled_slope_of_a_known_edge():
    phases = np.arange(-30e-12, 31e-12, 10e-12)
    held = 0.35 - 8.7e9 * phases
    assert comparator.sampled_slope(phases, held, 0.351) == pytest.approx(8.7, abs=0.01)


def test_sampled_slope_takes_the_lesser_edge():
    phases = np.arange(0, 200e-12, 10e-12)
    held = np.interp(phases, [0, 50e-12, 100e-12, 150e-12, 200e-12], [0.1, 0.6, 0.6, 0.3, 0.3])
    assert comparator.sampled_slope(phases, held, 0.35) == pytest.approx(6.0, abs=0.01)


def test_sampled_slope_needs_a_crossing():
    phases = np.arange(0, 50e-12, 10e-12)
    with pytest.raises(comparator.ComparatorError):
        comparator.sampled_slope(phases, np.full(5, 0.5), 0.35)


# ---------------------------------------------------------------- trim
def test_trim_figures_from_three_codes():
    figures = comparator.trim_figures({0: -33.0, 32: 2.0, 63: 36.0})
    assert figures["up_mv"] == pytest.approx(34.0, abs=1e-9)
    assert figures["down_mv"] == pytest.approx(35.0, abs=1e-9)
    assert figures["range_mv"] == pytest.approx(34.0, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(69.0 / 63, abs=1e-9)


def test_trim_largest_step_over_measured_neighbours():
    figures = comparator.trim_figures({0: -33.0, 31: 0.2, 32: 2.0, 63: 36.0})
    assert figures["largest_step_mv"] == pytest.approx(1.8, abs=1e-9)


def test_trim_refuses_a_reversed_code_and_a_missing_end():
    with pytest.raises(comparator.ComparatorError):
        comparator.trim_figures({0: 33.0, 32: 2.0, 63: -36.0})
    with pytest.raises(comparator.ComparatorError):
        comparator.trim_figures({0: -33.0, 32: 2.0})


def test_range_margin_takes_the_worse_side_in_both_orders():
    # need up: 7 + 3 x 5 = 22, need down: 15 - 7 = 8
    assert comparator.range_margin_mv(30.0, 30.0, 7.0, 0.0, 3.0, 4.0) == pytest.approx(8.0, abs=1e-9)
    assert comparator.range_margin_mv(30.0, 30.0, -7.0, 0.0, 3.0, 4.0) == pytest.approx(8.0, abs=1e-9)
    assert comparator.range_margin_mv(30.0, 20.0, 0.0, 7.0, 3.0, 4.0) == pytest.approx(-2.0, abs=1e-9)


def test_range_margin_refuses_a_negative_sigma():
    with pytest.raises(comparator.ComparatorError):
        comparator.range_margin_mv(30.0, 30.0, 7.0, 0.0, -3.0, 4.0)


def test_sigma_needs_three_values():
    assert comparator.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(comparator.ComparatorError):
        comparator.sigma([1.0, 2.0])
