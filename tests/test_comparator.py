# ----------------------------------------------------------------------
# test_comparator.py  comparator bench measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import comparator

VDD = 0.7


# ---------------------------------------------------------------- threshold
def staircase(held_mv, turn_mv):
    held = np.asarray(held_mv, float)
    return held, (held > turn_mv).astype(int)


def test_bracket_holds_the_turn_in_either_order():
    held, decided = staircase(np.arange(-5.0, 5.5, 1.0), 2.2)
    assert comparator.bracket(held, decided) == pytest.approx((2.0, 3.0), abs=1e-9)
    assert comparator.bracket(held[::-1], decided[::-1]) == pytest.approx((2.0, 3.0), abs=1e-9)


def test_bracket_narrows_over_runs():
    first, first_decided = staircase([-6.0, -3.0, 0.0, 3.0, 6.0], -1.1)
    bounds = comparator.bracket(first, first_decided)
    assert bounds == pytest.approx((-3.0, 0.0), abs=1e-9)
    second, second_decided = staircase(comparator.fill(bounds, 5), -1.1)
    held = np.concatenate([first, second])
    decided = np.concatenate([first_decided, second_decided])
    assert comparator.bracket(held, decided) == pytest.approx((-1.5, -1.0), abs=1e-9)


def test_bracket_follows_the_held_input_not_the_order_of_the_runs():
    # A coarse step left the 0 at -0.9 mV; the fine run turned between -0.4 and -0.3 mV
    held = [-6.9, -0.9, 5.0, -0.4, -0.3, 0.2]
    decided = [0, 0, 1, 0, 1, 1]
    assert comparator.bracket(held, decided) == pytest.approx((-0.4, -0.3), abs=1e-9)


def test_fill_leaves_the_ends_out():
    assert comparator.fill((-3e-3, 1e-3), 3) == pytest.approx([-2e-3, -1e-3, 0.0], abs=1e-12)


@pytest.mark.parametrize("bounds, count", [((1e-3, -1e-3), 3), ((0.0, 0.0), 3), ((0.0, 1e-3), 0),
                                           ((0.0, 1e-3), 2.0), ((np.nan, 1e-3), 3)])
def test_fill_refuses_an_empty_bracket_or_count(bounds, count):
    with pytest.raises(comparator.ComparatorError):
        comparator.fill(bounds, count)


def test_threshold_lies_halfway_across_the_turn():
    held, decided = staircase(np.arange(-5.0, 5.5, 1.0) + 0.4, 2.6)
    found, width = comparator.threshold_between(held, decided)
    assert found == pytest.approx(2.9, abs=1e-9)
    assert width == pytest.approx(1.0, abs=1e-9)


def test_threshold_reads_a_falling_staircase_the_same():
    held, decided = staircase(np.arange(5.0, -5.5, -1.0), -1.7)
    found, _ = comparator.threshold_between(held, decided)
    assert found == pytest.approx(-1.5, abs=1e-9)


def test_threshold_refuses_a_reversed_comparator():
    held = np.arange(-5.0, 5.5, 1.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between(held, (held < 0).astype(int))
    with pytest.raises(comparator.ComparatorError):
        comparator.bracket(held, (held < 0).astype(int))


def test_threshold_refuses_two_turns_and_a_missing_turn():
    held = np.arange(-3.0, 4.0, 1.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.bracket(held, [0, 0, 1, 0, 1, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.bracket(held, [0] * 7)
    with pytest.raises(comparator.ComparatorError):
        comparator.bracket(held, [1] * 7)


def test_threshold_refuses_overlapping_decisions():
    # a 1 held below a 0 is hysteresis or a wrong decision
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between([-1.0, 0.3, 0.1, 2.0], [0, 0, 1, 1])


def test_threshold_refuses_garbled_input():
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between([0.0, np.nan, 2.0], [0, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between([0.0, 1.0], [0, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between([0.0, 1.0, 1.0], [0, 1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.threshold_between([0.0, 1.0], [0, 2])
    with pytest.raises(comparator.ComparatorError):
        comparator.bracket([], [])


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
def test_window_mean_of_a_step_inside_the_window():
    time = np.arange(0, 4e-9, 1e-12)
    reference = np.full_like(time, 0.35)
    strobed = reference + np.where((time > 1.5e-9) & (time < 2.0e-9), -1e-3, 0.0)
    means = comparator.window_means(time, strobed, reference, [1.0e-9], [2.0e-9])
    assert means == pytest.approx([-0.5], abs=0.01)


def test_window_means_keep_the_order_of_the_windows():
    time = np.arange(0, 8e-9, 1e-12)
    strobed = np.where(time < 4e-9, 0.2e-3, -0.6e-3)
    means = comparator.window_means(time, strobed, np.zeros_like(time), [5e-9, 1e-9], [6e-9, 2e-9])
    assert means == pytest.approx([-0.6, 0.2], abs=1e-6)


def test_window_means_refuse_a_window_that_ends_first_or_runs_out():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(comparator.ComparatorError):
        comparator.window_means(time, time * 0, time * 0, [2e-9], [1e-9])
    with pytest.raises(comparator.ComparatorError):
        comparator.window_means(time, time * 0, time * 0, [3e-9], [5e-9])
    with pytest.raises(comparator.ComparatorError):
        comparator.window_means(time, time * 0, time[:-1] * 0, [1e-9], [2e-9])


def test_kick_split_halves_the_difference_after_each_decision():
    split = comparator.kick_split([0.5, 0.7, -0.1, 0.1], [1, 1, 0, 0])
    assert split["high_mv"] == pytest.approx(0.6, abs=1e-9)
    assert split["low_mv"] == pytest.approx(0.0, abs=1e-9)
    assert split["decision_mv"] == pytest.approx(0.3, abs=1e-9)
    assert split["mean_mv"] == pytest.approx(0.7, abs=1e-9)


def test_kick_split_is_a_magnitude_and_takes_the_worst_window_in_either_order():
    first = comparator.kick_split([0.2, -0.9, 0.4], [0, 1, 0])
    second = comparator.kick_split([0.4, -0.9, 0.2], [0, 1, 0])
    for split in (first, second):
        assert split["mean_mv"] == pytest.approx(0.9, abs=1e-9)
        assert split["decision_mv"] == pytest.approx(0.6, abs=1e-9)
    swapped = comparator.kick_split([0.2, -0.9, 0.4], [1, 0, 1])
    assert swapped["decision_mv"] == pytest.approx(0.6, abs=1e-9)
    assert swapped["high_mv"] == pytest.approx(0.3, abs=1e-9)


def test_kick_split_needs_both_decisions_and_clean_input():
    with pytest.raises(comparator.ComparatorError):
        comparator.kick_split([0.1, 0.2], [1, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.kick_split([0.1, np.nan], [1, 0])
    with pytest.raises(comparator.ComparatorError):
        comparator.kick_split([0.1, 0.2], [1, 0, 1])
    with pytest.raises(comparator.ComparatorError):
        comparator.kick_split([0.1, 0.2], [1, 2])


def test_pulse_ends_in_each_window():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.where(((time > 1.05e-9) & (time < 2.2e-9)) | ((time > 5.05e-9) & (time < 6.4e-9)), VDD, 0.0)
    assert comparator.pulse_ends(time, pulse, [1e-9, 5e-9], VDD) == pytest.approx([2.2e-9, 6.4e-9], abs=2e-12)
    with pytest.raises(comparator.ComparatorError):
        comparator.pulse_ends(time, pulse, [7e-9], VDD)


def test_comp_edges_count_after_the_given_time():
    time = np.arange(0, 10e-9, 1e-12)
    comp = np.where((time > 2e-9) & (time < 6e-9), VDD, 0.0)
    assert comparator.comp_edges(time, comp, 1e-9, VDD) == 2
    assert comparator.comp_edges(time, comp, 3e-9, VDD) == 1
    assert comparator.comp_edges(time, comp, 7e-9, VDD) == 0
    with pytest.raises(comparator.ComparatorError):
        comparator.comp_edges(time, comp, 11e-9, VDD)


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


# ---------------------------------------------------------------- spread
def test_sigma_divides_by_n_less_one():
    assert comparator.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0, abs=1e-9)
    assert comparator.sigma([0.0, 0.0, 3.0, 3.0]) == pytest.approx(3**0.5, abs=1e-9)


def test_sigma_needs_three_finite_values():
    with pytest.raises(comparator.ComparatorError):
        comparator.sigma([1.0, 2.0])
    with pytest.raises(comparator.ComparatorError):
        comparator.sigma([1.0, np.inf, 2.0])


# ---------------------------------------------------------------- input map
def test_input_map_reads_a_divided_level():
    applied = np.array([-160.0, -160.0, -60.0, -60.0])
    held = 0.7276 * applied + 80.5
    gain, intercept = comparator.input_map(applied, held)
    assert gain == pytest.approx(0.7276, abs=1e-6)
    assert intercept == pytest.approx(80.5, abs=1e-6)


def test_input_map_is_not_read_backwards():
    applied = np.array([-160.0, -60.0])
    gain, _ = comparator.input_map(applied, 0.5 * applied + 40.0)
    assert gain == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(comparator.ComparatorError, match="gain"):
        comparator.input_map(applied, -0.5 * applied)


@pytest.mark.parametrize("applied, held", [
    ([-60.0, -60.0], [10.0, 10.0]),
    ([-160.0, -60.0], [1.0, float("nan")]),
    ([-160.0, -60.0, 0.0], [1.0, 2.0]),
    ([-160.0, -60.0], [-150.0, 150.0]),
])
def test_input_map_refuses_a_bad_run(applied, held):
    with pytest.raises(comparator.ComparatorError):
        comparator.input_map(applied, held)


def test_applied_level_lands_on_the_held_target():
    levels = comparator.applied_for([0.0, 8.0], 0.8, 80.0)
    assert levels[0] == pytest.approx(-100.0, abs=1e-9)
    assert levels[1] == pytest.approx(-90.0, abs=1e-9)
    with pytest.raises(comparator.ComparatorError):
        comparator.applied_for(0.0, 0.0, 80.0)
