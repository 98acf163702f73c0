# ----------------------------------------------------------------------
# test_trim_range.py  trim headroom and the default gain target's reach
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luazi import trim  # noqa: E402
from luazi.trim import TrimError, headroom, least_headroom  # noqa: E402


# ---------------------------------------------------------------- headroom
@pytest.mark.parametrize("c_star, codes", [
    (7.5, 8.0),
    (0.5, 1.0),
    (14.5, 1.0),
    (3.0, 3.5),        # nearer the low end
    (12.0, 3.5),       # nearer the high end
    (-0.5, 0.0),
    (15.5, 0.0),
    (16.0, -0.5),
    (-2.0, -1.5),
])
def test_headroom_known(c_star, codes):
    assert headroom(c_star) == pytest.approx(codes, abs=1e-12)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "7", True])
def test_headroom_refuses_garbled(value):
    with pytest.raises(TrimError):
        headroom(value)


# ---------------------------------------------------------------- least over N
# c* = 50 c_M / (64 Delta) - 8 at GAIN_TARGET 50
HIGH_END = (896, 896 + 40)     # c* = 9.50, 6.00 codes to spare
LOW_END  = (640, 640 + 46)     # c* = 2.87, 3.37 codes to spare
MIDDLE   = (768, 768 + 48)     # c* = 4.50, 5.00 codes to spare


def test_least_headroom_known():
    ndiv, c_star, codes = least_headroom({20: LOW_END, 24: MIDDLE, 28: HIGH_END}, 50)
    assert ndiv == 20
    assert c_star == pytest.approx(50 * 640 / (64 * 46) - 8)
    assert codes == pytest.approx(c_star + 0.5)


def test_least_headroom_in_both_orders():
    near_top = (896, 896 + 26)                      # c* = 18.92, over the top
    for order in ([20, 28], [28, 20]):
        values = {20: LOW_END, 28: near_top}
        ndiv, c_star, codes = least_headroom({n: values[n] for n in order}, 50)
        assert ndiv == 28
        assert codes == pytest.approx(15.5 - c_star)
        assert codes < 0


def test_least_headroom_takes_the_first_on_a_tie():
    assert least_headroom({21: MIDDLE, 25: MIDDLE}, 50)[0] == 21
    assert least_headroom({25: MIDDLE, 21: MIDDLE}, 50)[0] == 25


def test_least_headroom_follows_the_gain_target():
    # halving G moves c* + 8 by half, so the same counts run out at the low end
    _, c_star, codes = least_headroom({24: MIDDLE}, 64)
    _, c_star_low, codes_low = least_headroom({24: MIDDLE}, 32)
    assert c_star + 8 == pytest.approx(2 * (c_star_low + 8))
    assert codes_low == pytest.approx(c_star_low + 0.5)


@pytest.mark.parametrize("counts", [{}, {24: 768}, {24: (768,)}, {24: (768, 768)}, {24: ("768", 816)},
                                    {24: (768.0, 816)}, {24: None}])
def test_least_headroom_refuses_garbled(counts):
    with pytest.raises(TrimError):
        least_headroom(counts, 50)


# ---------------------------------------------------------------- the default target's reach
# c_M and c_H of the gain trim at the ends of the range met so far, typed in
# from the runs of the design notes, section 2.12: the logic's own counts in
# the calibrate bench at ss with C +10% and R nominal or R -20%, and the model
# bench's fit at tt for N = 20.
MET_COUNTS = {
    "ss, R nominal, C +10%, N = 28":  (906, 942),
    "ss, R -20%, C +10%, N = 28":     (905, 939),
    "tt, N = 20":                     (629, 669),
}


@pytest.mark.parametrize("case", sorted(MET_COUNTS))
def test_default_target_leaves_a_code_at_each_end(case):
    c_mid, c_high = MET_COUNTS[case]
    c_star = trim.unclamped(c_mid, c_high)
    assert headroom(c_star) >= 1.0, (case, c_star)
    assert 0 <= trim.trim_code(c_mid, c_high) <= 15


def test_old_target_fails_the_slow_corner():
    # GAIN_TARGET 61 put c* of ss, R -20%, N = 28 past the top end
    c_mid, c_high = MET_COUNTS["ss, R -20%, C +10%, N = 28"]
    assert headroom(trim.unclamped(c_mid, c_high, 61)) < 0
    with pytest.raises(TrimError):
        trim.trim_code(c_mid, c_high, 61)
    assert math.isclose(trim.unclamped(c_mid, c_high, 61), 61 * 905 / (64 * 34) - 8)
