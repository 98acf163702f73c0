# ----------------------------------------------------------------------
# trim.py  gain trim rule of the frequency helper
# ----------------------------------------------------------------------

import math
import numbers

GAIN_TARGET = 96
GAIN_RANGE  = (32, 192)
DELTA_FLOOR = 8
CODE_RANGE  = (-0.5, 15.5)


class TrimError(ValueError):
    pass


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{name} must be an integer count, got {value!r}")
    return int(value)


def unclamped_code(c_mid, c_high, gain_target=GAIN_TARGET):
    """c* = G c_M / Delta - 8, with G = GAIN_TARGET / 64 and Delta = c_H - c_M."""
    c_mid = _count("c_mid", c_mid)
    c_high = _count("c_high", c_high)
    gain_target = _count("gain_target", gain_target)
    if not GAIN_RANGE[0] <= gain_target <= GAIN_RANGE[1]:
        raise TrimError(f"GAIN_TARGET {gain_target} lies outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    if c_mid <= 0:
        raise TrimError(f"c_mid {c_mid} is not a positive count")
    delta = c_high - c_mid
    if delta < DELTA_FLOOR:
        raise TrimError(f"Delta {delta} is under its floor of {DELTA_FLOOR}")
    return gain_target / 64 * c_mid / delta - 8


def trim_code(c_mid, c_high, gain_target=GAIN_TARGET):
    """TRIM = round(c*), or TrimError where c* lies outside -0.5 to 15.5."""
    code = unclamped_code(c_mid, c_high, gain_target)
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        raise TrimError(f"c* = {code:.3f} lies outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    return min(15, max(0, math.floor(code + 0.5)))
