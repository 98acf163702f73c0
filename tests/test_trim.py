# ----------------------------------------------------------------------
# test_trim.py  known answers and bounds of the gain trim rule
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luazi import trim  # noqa: E402
from luazi.trim import TrimError, counts, trim_code  # noqa: E402


# ---------------------------------------------------------------- counts
def test_counts_at_the_main_rate():
    assert counts(6.0e9, 6.5e9) == (768, 832)


def test_counts_keep_their_order():
    assert counts(6.5e9, 6.0e9) == (832, 768)


def test_counts_round_to_nearest():
    assert counts(6.0e9 + 3.0e6, 6.0e9 + 4.5e6) == (768, 769)


def test_counts_at_the_band_ends():
    assert counts(5.0e9, 7.0e9) == (640, 896)


@pytest.mark.parametrize("value", [0.0, -6e9, 16e9, float("nan"), float("inf"), "6e9", None, True])
def test_counts_refuse_garbled_frequency(value):
    with pytest.raises(TrimError):
        counts(value, 6.5e9)
    with pytest.raises(TrimError):
        counts(6.0e9, value)


# ---------------------------------------------------------------- known codes
@pytest.mark.parametrize("c_mid, c_high, gain_target, code", [
    (768, 832, 64, 4),       # c* = 12 - 8
    (768, 832, 76, 6),       # c* = 6.25
    (768, 896, 128, 4),      # G and Delta both doubled
    (640, 680, 64, 8),       # c* = 16 - 8
    (896, 946, 76, 13),      # c* = 13.28
])
def test_known_codes(c_mid, c_high, gain_target, code):
    assert trim_code(c_mid, c_high, gain_target) == code


def test_code_falls_as_oscillator_gain_rises():
    assert trim_code(768, 820, 76) > trim_code(768, 840, 76)


def test_code_holds_relative_gain_over_rate():
    # a ring whose Kv scales with f0 keeps its code from 5 to 7 GHz
    low = trim_code(*counts(5.0e9, 5.0e9 * 1.075), 76)
    high = trim_code(*counts(7.0e9, 7.0e9 * 1.075), 76)
    assert low == high


def test_default_gain_target_is_legal():
    assert trim.GAIN_RANGE[0] <= trim.GAIN_TARGET <= trim.GAIN_RANGE[1]
    assert 0 <= trim_code(768, 832) <= 15


def test_numpy_integers_are_counts():
    assert trim_code(np.int64(768), np.int32(832), np.int16(64)) == 4


# ---------------------------------------------------------------- bounds
def test_half_way_rounds_up():
    assert trim_code(992, 1056, 64) == 8           # c* = 7.5


def test_lower_bound_is_legal():
    assert trim_code(480, 544, 64) == 0            # c* = -0.5


def test_just_under_lower_bound_fails():
    with pytest.raises(TrimError, match="outside -0.5 to 15.5"):
        trim_code(479, 543, 64)                    # c* = -0.516


def test_just_under_upper_bound_is_legal():
    assert trim_code(1503, 1567, 64) == 15         # c* = 15.48


def test_upper_bound_fails():
    with pytest.raises(TrimError, match="outside -0.5 to 15.5"):
        trim_code(1504, 1568, 64)                  # c* = 15.5


def test_delta_at_floor_is_legal():
    assert trim.DELTA_FLOOR == 16
    assert trim_code(200, 216, 64) == 5            # c* = 4.5


def test_delta_under_floor_fails():
    with pytest.raises(TrimError, match="floor"):
        trim_code(200, 215, 64)


@pytest.mark.parametrize("c_mid, c_high", [(832, 768), (768, 768)])
def test_swapped_or_flat_counts_fail(c_mid, c_high):
    with pytest.raises(TrimError, match="floor"):
        trim_code(c_mid, c_high, 76)


@pytest.mark.parametrize("gain_target", [31, 193, 0, -76, 256])
def test_gain_target_out_of_range_fails(gain_target):
    with pytest.raises(TrimError, match="gain_target"):
        trim_code(768, 832, gain_target)


@pytest.mark.parametrize("c_high, gain_target, code", [(800, 32, 4), (896, 192, 10)])
def test_gain_target_ends_are_legal(c_high, gain_target, code):
    assert trim_code(768, c_high, gain_target) == code


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("args", [
    ("768", 832, 64), (768.0, 832, 64), (768, 832.5, 64), (768, 832, 64.0),
    (None, 832, 64), (768, None, 64), (True, 832, 64), (768, 832, "76"),
])
def test_garbled_input_fails(args):
    with pytest.raises(TrimError):
        trim_code(*args)


def test_dead_oscillator_fails():
    with pytest.raises(TrimError):
        trim_code(0, 64, 64)


# ---------------------------------------------------------------- nearest legal code
def test_nearest_code_rounds_c_star_and_clamps_at_both_ends():
    # G = 64: c* = c_mid / Delta - 8
    assert trim.unclamped(790, 850, 64) == pytest.approx(790 / 60 - 8, abs=1e-12)
    assert trim.nearest_code(790, 850, 64) == 5 == trim.trim_code(790, 850, 64)
    assert trim.unclamped(700, 800, 64) == pytest.approx(-1.0, abs=1e-12)
    assert trim.nearest_code(700, 800, 64) == 0
    assert trim.unclamped(2400, 2500, 64) == pytest.approx(16.0, abs=1e-12)
    assert trim.nearest_code(2400, 2500, 64) == 15
    with pytest.raises(trim.TrimError):
        trim.nearest_code(800, 790, 64)
    with pytest.raises(trim.TrimError):
        trim.nearest_code("many", 850, 64)
