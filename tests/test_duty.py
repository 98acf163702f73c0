# ----------------------------------------------------------------------
# test_duty.py  known-answer tests for the output duty bench
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luazi import duty  # noqa: E402

VDD    = 0.7
PERIOD = 1.0 / 6.0e9
EDGE   = 12e-12
PS     = 1e-12


# ---------------------------------------------------------------- signals

def clock(time, period, high):
    """0 to VDD clock with linear edges, high for HIGH at mid-swing."""
    phase = np.mod(time, period)
    corners_t = [0.0, EDGE, high, high + EDGE, period]
    corners_v = [0.0, VDD, VDD, 0.0, 0.0]
    return np.interp(phase, corners_t, corners_v)


def run_of(high_fraction, length=20e-9):
    time = np.arange(0.0, length, 0.5 * PS)
    return time, clock(time, PERIOD, high_fraction * PERIOD)


# ---------------------------------------------------------------- worst pick

def test_worst_picks_farthest_from_fifty_above():
    assert duty.worst({"5ghz": 47.0, "7ghz": 54.0}) == ("7ghz", 54.0)
    assert duty.worst({"7ghz": 54.0, "5ghz": 47.0}) == ("7ghz", 54.0)


def test_worst_picks_farthest_from_fifty_below():
    assert duty.worst({"5ghz": 44.5, "6ghz": 52.0}) == ("5ghz", 44.5)
    assert duty.worst({"6ghz": 52.0, "5ghz": 44.5}) == ("5ghz", 44.5)


def test_worst_is_not_the_largest_value():
    # 51 is larger but 48 lies farther from 50
    assert duty.worst({"a": 51.0, "b": 48.0}) == ("b", 48.0)
    assert duty.worst({"b": 48.0, "a": 51.0}) == ("b", 48.0)


def test_worst_takes_the_first_on_a_tie():
    assert duty.worst({"a": 47.0, "b": 53.0}) == ("a", 47.0)
    assert duty.worst({"b": 53.0, "a": 47.0}) == ("b", 53.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "50"}, {"a": None}])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        duty.worst(values)


# ---------------------------------------------------------------- settled duty

@pytest.mark.parametrize("fraction", [0.40, 0.50, 0.57])
def test_settled_duty_known_answer(fraction):
    time, value = run_of(fraction)
    found, drift = duty.settled_duty(time, value, VDD)
    assert found == pytest.approx(100 * fraction, abs=0.05)
    assert abs(drift) < 0.05


def test_settled_duty_of_inverted_clock_is_the_complement():
    time, value = run_of(0.40)
    found, _ = duty.settled_duty(time, VDD - value, VDD)
    assert found == pytest.approx(60.0, abs=0.05)


def test_settled_duty_fails_while_still_moving():
    time = np.arange(0.0, 20e-9, 0.5 * PS)
    high = np.interp(time, [0.0, 20e-9], [0.40, 0.50]) * PERIOD
    phase = np.mod(time, PERIOD)
    value = np.where(phase < high, VDD, 0.0)
    with pytest.raises(duty.DutyError, match="not settled"):
        duty.settled_duty(time, value, VDD)


def test_settled_duty_fails_on_a_short_run():
    time, value = run_of(0.5, length=6e-9)
    with pytest.raises(duty.DutyError, match="shorter"):
        duty.settled_duty(time, value, VDD)


def test_settled_duty_fails_on_a_stuck_clock():
    time = np.arange(0.0, 20e-9, 0.5 * PS)
    with pytest.raises(ValueError):
        duty.settled_duty(time, np.full_like(time, VDD), VDD)


def test_settled_duty_fails_on_nan():
    time, value = run_of(0.5)
    value[len(value) // 2] = np.nan
    with pytest.raises(ValueError):
        duty.settled_duty(time, value, VDD)


# ---------------------------------------------------------------- trim node

def test_trim_window_mean_and_ripple():
    time = np.arange(0.0, 20e-9, 1 * PS)
    trim = 0.35 + 0.002 * np.sin(2 * np.pi * 6e9 * time)
    mean, ripple = duty.trim_window(time, trim)
    assert mean == pytest.approx(0.35, abs=1e-4)
    assert ripple == pytest.approx(0.004, rel=0.02)


@pytest.mark.parametrize("level, headroom", [(0.02, 0.02), (0.68, VDD - 0.68), (0.30, 0.30), (0.40, VDD - 0.40)])
def test_rail_headroom_from_the_nearer_rail(level, headroom):
    time = np.arange(0.0, 20e-9, 1 * PS)
    mean, _ = duty.trim_window(time, np.full_like(time, level))
    assert duty.rail_headroom(mean, VDD) == pytest.approx(headroom)


def test_rail_headroom_garbled_input_fails():
    with pytest.raises(duty.DutyError):
        duty.rail_headroom(float("nan"), VDD)
    with pytest.raises(duty.DutyError):
        duty.trim_window(np.array([0.0]), np.array([0.3]))
