# ----------------------------------------------------------------------
# gaps.py  nudge gaps of the detector check's LFSR
# ----------------------------------------------------------------------

SEED      = 0xB5
TAPS      = (7, 5, 4, 3)
SHIFTS    = 7
GAP_BITS  = 6


def shift(value):
    feedback = 0
    for tap in TAPS:
        feedback ^= (value >> tap) & 1
    return ((value << 1) & 0xFF) | feedback


def gaps(count, seed=SEED):
    """The first COUNT gaps, in cycles, drawn after reset."""
    drawn, value = [], seed
    for _ in range(count):
        for _ in range(SHIFTS):
            value = shift(value)
        drawn.append(value & ((1 << GAP_BITS) - 1))
    return drawn
