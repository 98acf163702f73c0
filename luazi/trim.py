# ----------------------------------------------------------------------
# trim.py  gain trim rule of the frequency-locked helper
# ----------------------------------------------------------------------

import math
import numbers

# ---------------------------------------------------------------- counter plan
REFERENCE_HZ   = 250e6
WINDOW_CYCLES  = 32
PRESCALE       = 8
WINDOWS        = 8
COUNT_CEILING  = 16e9

# ---------------------------------------------------------------- rule
GAIN_TARGET    = 50
GAIN_UNIT      = 64
GAIN_RANGE     = (32, 192)
# A Delta of 16 counts is a quarter of the typical 8-window step, so below it
# the oscillator gain is either broken or measured to worse than 6%.
DELTA_FLOOR    = 16
CODE_RANGE     = (0, 15)


class TrimError(ValueError):
    pass


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{name} must be an integer count, not {value!r}")
    return int(value)


def _frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} must be a frequency in Hz, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or not 0 < value < COUNT_CEILING:
        raise TrimError(f"{name} = {value!r} Hz is outside the counter's range of 0 to "
                        f"{COUNT_CEILING / 1e9:g} GHz")
    return value


def counts(frequency_vm_hz, frequency_vh_hz):
    """8-window sums (c_mid, c_high) of the prescaled counter for a steady frequency at VM and VH.

    The counter loses no edge between windows, so a real sum lies within one
    count of the value returned, the nearest integer."""
    span = WINDOWS * WINDOW_CYCLES / REFERENCE_HZ / PRESCALE
    sums = []
    for name, value in (("frequency_vm_hz", frequency_vm_hz), ("frequency_vh_hz", frequency_vh_hz)):
        sums.append(math.floor(_frequency(name, value) * span + 0.5))
    return tuple(sums)


def trim_code(c_mid, c_high, gain_target=GAIN_TARGET):
    """TRIM from the 8-window sums at VM and VH: round(G c_mid / Delta - 8), G = gain_target / 64.

    Half-way values round up, so the code is legal for -0.5 <= c* < 15.5.
    Integer arithmetic keeps the result exactly that of the logic."""
    c_mid = _count("c_mid", c_mid)
    c_high = _count("c_high", c_high)
    gain_target = _count("gain_target", gain_target)
    if not GAIN_RANGE[0] <= gain_target <= GAIN_RANGE[1]:
        raise TrimError(f"gain_target {gain_target} is outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    if c_mid <= 0:
        raise TrimError(f"c_mid {c_mid} is not a count of a running oscillator")
    delta = c_high - c_mid
    if delta < DELTA_FLOOR:
        raise TrimError(f"Delta {delta} is under its floor of {DELTA_FLOOR}")

    # c* + 1/2 = (gain_target c_mid - 7.5 x 64 Delta) / (64 Delta)
    code = (2 * gain_target * c_mid - 15 * GAIN_UNIT * delta) // (2 * GAIN_UNIT * delta)
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        unclamped = gain_target * c_mid / (GAIN_UNIT * delta) - 8
        raise TrimError(f"c* = {unclamped:.3f} lies outside -0.5 to 15.5")
    return code


def unclamped(c_mid, c_high, gain_target=GAIN_TARGET):
    """c* itself, for reports; no range checks beyond those of the counts."""
    delta = _count("c_high", c_high) - _count("c_mid", c_mid)
    if delta <= 0:
        raise TrimError(f"Delta {delta} is not positive")
    return _count("gain_target", gain_target) * c_mid / (GAIN_UNIT * delta) - 8


def nearest_code(c_mid, c_high, gain_target=GAIN_TARGET):
    """The legal code nearest c*, for figuring a loop where trim_code fails; the logic stops in FAIL there."""
    return min(CODE_RANGE[1], max(CODE_RANGE[0], round(unclamped(c_mid, c_high, gain_target))))


# ---------------------------------------------------------------- headroom
def headroom(c_star):
    """Codes from c* to the nearer end of its legal range, -0.5 to 15.5; negative outside it."""
    if isinstance(c_star, bool) or not isinstance(c_star, numbers.Real) or not math.isfinite(c_star):
        raise TrimError(f"c* must be a finite number, not {c_star!r}")
    low, high = CODE_RANGE[0] - 0.5, CODE_RANGE[1] + 0.5
    return min(c_star - low, high - c_star)


def least_headroom(counts_by_ndiv, gain_target=GAIN_TARGET):
    """(N, c*, headroom) of the N whose c* lies nearest an end, from {N: (c_mid, c_high)}.

    The first N in the mapping's order wins a tie."""
    if not counts_by_ndiv:
        raise TrimError("no counts to take the headroom from")
    worst = None
    for ndiv, pair in counts_by_ndiv.items():
        try:
            c_mid, c_high = pair
        except (TypeError, ValueError):
            raise TrimError(f"N = {ndiv}: {pair!r} is not a pair of counts") from None
        c_star = unclamped(c_mid, c_high, gain_target)
        room = headroom(c_star)
        if worst is None or room < worst[2]:
            worst = (ndiv, c_star, room)
    return worst
