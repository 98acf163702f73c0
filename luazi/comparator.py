# ----------------------------------------------------------------------
# comparator.py  comparator threshold, timing and kick figures
# ----------------------------------------------------------------------

import math

import numpy as np

from . import measure

REFERENCE_HZ = 250e6
PERIOD       = 1 / REFERENCE_HZ


class ComparatorError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise ComparatorError(f"{name} is empty or not a 1-D record")
    if not np.all(np.isfinite(values)):
        raise ComparatorError(f"{name} holds NaN or infinite values")
    return values


# ---------------------------------------------------------------- cycles
def strobes(time, sck, vdd):
    """Sampling instants: SCK's falling crossings of VDD/2."""
    time = _finite("time", time)
    falls = measure.crossings(time, _finite("SCK", sck), vdd / 2, "fall")
    if falls.size == 0:
        raise ComparatorError("SCK never fell")
    return falls


def decisions(time, comp, instants, vdd, read_after=1.5e-9):
    """COMP read READ_AFTER each sampling instant, as 0 or 1.

    A level within 0.3 VDD of VDD/2 is no decision and raises."""
    time, comp = _finite("time", time), _finite("COMP", comp)
    if comp.shape != time.shape:
        raise ComparatorError("COMP does not match the time vector")
    reads = np.asarray(instants, float) + read_after
    if reads.size == 0 or reads[-1] > time[-1]:
        raise ComparatorError("the record ends before the last decision is read")
    levels = np.interp(reads, time, comp)
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise ComparatorError(f"COMP reads {levels[undecided][0]:.3f} V, no decision")
    return (levels > vdd / 2).astype(int)


def held_inputs(time, vs, vref, instants, read_after):
    """VS less VREF (V) READ_AFTER each sampling instant."""
    time = _finite("time", time)
    vs, vref = _finite("VS", vs), _finite("VREF", vref)
    if vs.shape != time.shape or vref.shape != time.shape:
        raise ComparatorError("VS or VREF does not match the time vector")
    reads = np.asarray(instants, float) + read_after
    return np.interp(reads, time, vs) - np.interp(reads, time, vref)


# ---------------------------------------------------------------- threshold
def _steps(held_mv, decided):
    """HELD_MV and the decisions sorted by held input, checked for one turn from 0 to 1."""
    held = _finite("held inputs", held_mv)
    decided = np.asarray(decided)
    if decided.shape != held.shape:
        raise ComparatorError("held inputs and decisions differ in length")
    if not set(np.unique(decided)) <= {0, 1}:
        raise ComparatorError("decisions must be 0 or 1")
    order = np.argsort(held, kind="stable")
    held, decided = held[order], decided[order]
    if np.any(np.diff(held) <= 0):
        raise ComparatorError("two cycles share one held input")
    if decided[0] != 0 or decided[-1] != 1:
        raise ComparatorError(f"the threshold lies outside {held[0]:.2f} to {held[-1]:.2f} mV")
    if np.count_nonzero(np.diff(decided) != 0) != 1:
        raise ComparatorError("the decisions turn more than once over the held input")
    turn = int(np.argmax(decided))
    return float(held[turn - 1]), float(held[turn])


def bracket(held_mv, decided):
    """The highest held input (mV) that decided 0 and the lowest that decided 1.

    Sorted by held input the decisions must turn exactly once, from 0 to 1;
    anything else is a missed or reversed decision, or hysteresis."""
    return _steps(held_mv, decided)


def fill(bounds, count):
    """COUNT levels evenly spaced inside BOUNDS, the ends left out."""
    low, high = bounds
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ComparatorError(f"a staircase needs a whole number of levels, not {count!r}")
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ComparatorError(f"the bracket {low!r} to {high!r} is empty")
    return [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]


INPUT_GAIN_RANGE = (0.2, 1.5)


def input_map(applied_mv, held_mv):
    """(gain, intercept in mV) of the held input against the applied level, a line through every cycle.

    The slope network's pull-up and the source's resistance divide the
    applied level on its way to VS, so the held input is a line of the
    applied level, not the level itself."""
    applied = _finite("applied levels", applied_mv)
    held = _finite("held inputs", held_mv)
    if applied.shape != held.shape or applied.ndim != 1:
        raise ComparatorError("applied levels and held inputs differ in length")
    if np.unique(applied).size < 2:
        raise ComparatorError("an input map needs at least two applied levels")
    gain, intercept = np.polyfit(applied, held, 1)
    if not INPUT_GAIN_RANGE[0] <= gain <= INPUT_GAIN_RANGE[1]:
        raise ComparatorError(f"the held input follows the applied level with a gain of {gain:.3f}, "
                              f"outside {INPUT_GAIN_RANGE[0]} to {INPUT_GAIN_RANGE[1]}")
    return float(gain), float(intercept)


def applied_for(held_mv, gain, intercept_mv):
    """Applied levels (mV) that hold HELD_MV at VS less VREF on the map (gain, intercept)."""
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(intercept_mv)):
        raise ComparatorError(f"the input map ({gain!r}, {intercept_mv!r}) is not usable")
    return (np.asarray(held_mv, float) - intercept_mv) / gain


def threshold_between(held_mv, decided):
    """Threshold (mV) halfway across the turn of the held inputs, and the turn's width (mV)."""
    below, above = _steps(held_mv, decided)
    return 0.5 * (below + above), above - below


def sigma(values):
    """Sample standard deviation (n - 1) of at least three values."""
    values = _finite("values", values)
    if values.size < 3:
        raise ComparatorError("a spread needs three values or more")
    return float(np.std(values, ddof=1))


# ---------------------------------------------------------------- decision time
def decision_times(time, comp, pulse, instants, vdd):
    """Each cycle's COMP edge after its sampling instant and PULSE's end, both from the instant (s).

    A cycle whose COMP does not move, or whose PULSE does not end within
    the half period, raises."""
    time = _finite("time", time)
    comp, pulse = _finite("COMP", comp), _finite("PULSE", pulse)
    edges = np.sort(np.concatenate([measure.crossings(time, comp, vdd / 2, "rise"),
                                    measure.crossings(time, comp, vdd / 2, "fall")]))
    ends = measure.crossings(time, pulse, vdd / 2, "fall")
    decided, finished = [], []
    for instant in instants:
        edge = edges[(edges > instant) & (edges < instant + PERIOD / 2)]
        end = ends[(ends > instant) & (ends < instant + PERIOD / 2)]
        if not edge.size:
            raise ComparatorError(f"COMP did not move after the instant at {instant * 1e9:.3f} ns")
        if not end.size:
            raise ComparatorError(f"PULSE did not end after the instant at {instant * 1e9:.3f} ns")
        decided.append(edge[0] - instant)
        finished.append(end[0] - instant)
    return np.asarray(decided), np.asarray(finished)


def decision_margin_ps(decided_s, pulse_end_s):
    """Slowest decision (ps) and least margin to PULSE's end (ps), each over every cycle."""
    decided = _finite("decision times", decided_s)
    ends = _finite("PULSE ends", pulse_end_s)
    if decided.shape != ends.shape:
        raise ComparatorError("decision times and PULSE ends differ in length")
    return float(decided.max() * 1e12), float((ends - decided).min() * 1e12)


# ---------------------------------------------------------------- kick
def pulse_ends(time, pulse, instants, vdd):
    """PULSE's first falling crossing of VDD/2 within half a period of each instant (s)."""
    time, pulse = _finite("time", time), _finite("PULSE", pulse)
    falls = measure.crossings(time, pulse, vdd / 2, "fall")
    ends = []
    for instant in np.asarray(instants, float):
        found = falls[(falls > instant) & (falls < instant + PERIOD / 2)]
        if not found.size:
            raise ComparatorError(f"PULSE did not end after the instant at {instant * 1e9:.3f} ns")
        ends.append(found[0])
    return np.asarray(ends)


def window_means(time, vs_strobed, vs_reference, starts, ends):
    """Mean of VS strobed less VS of the reference run over each window (mV)."""
    time = _finite("time", time)
    strobed, reference = _finite("strobed VS", vs_strobed), _finite("reference VS", vs_reference)
    if strobed.shape != time.shape or reference.shape != time.shape:
        raise ComparatorError("the VS records do not match the time vector")
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if starts.size == 0 or starts.shape != ends.shape or np.any(ends <= starts):
        raise ComparatorError("every hold window needs a sampling instant before its PULSE end")
    if starts.min() < time[0] or ends.max() > time[-1]:
        raise ComparatorError("a hold window lies outside the record")
    difference = strobed - reference
    means = []
    for start, stop in zip(starts, ends):
        grid = np.linspace(start, stop, 200)
        means.append(np.trapezoid(np.interp(grid, time, difference), grid) / (stop - start))
    return np.asarray(means) * 1e3


def kick_split(means_mv, decided):
    """The kick's largest window mean and its part that follows the decision (mV).

    Returns mean_mv, the largest magnitude over the windows, high_mv and
    low_mv, the averages over windows that decided 1 and 0, and
    decision_mv, half the magnitude of their difference."""
    means = _finite("window means", means_mv)
    decided = np.asarray(decided)
    if decided.shape != means.shape:
        raise ComparatorError("window means and decisions differ in length")
    if not set(np.unique(decided)) <= {0, 1}:
        raise ComparatorError("decisions must be 0 or 1")
    if not (np.any(decided == 1) and np.any(decided == 0)):
        raise ComparatorError("the kick's split needs windows after both decisions")
    high, low = float(means[decided == 1].mean()), float(means[decided == 0].mean())
    return {"mean_mv": float(np.abs(means).max()), "high_mv": high, "low_mv": low,
            "decision_mv": abs(high - low) / 2}


def comp_edges(time, comp, after, vdd):
    """COMP's crossings of VDD/2 after AFTER (s)."""
    time, comp = _finite("time", time), _finite("COMP", comp)
    if comp.shape != time.shape:
        raise ComparatorError("COMP does not match the time vector")
    if not time[0] <= after < time[-1]:
        raise ComparatorError(f"{after * 1e9:.3f} ns lies outside the record")
    later = time > after
    edges = np.concatenate([measure.crossings(time[later], comp[later], vdd / 2, "rise"),
                            measure.crossings(time[later], comp[later], vdd / 2, "fall")])
    return int(edges.size)


def sampled_slope(phases_s, held_v, level_v):
    """S (mV/ps, magnitude), the least over every pair of neighbouring phases whose held samples bracket LEVEL_V.

    PHASES are the sampling instants along the oscillator's wave. The
    sample must cross LEVEL_V at least once."""
    phases, held = _finite("phases", phases_s), _finite("held samples", held_v)
    if phases.shape != held.shape or phases.size < 2:
        raise ComparatorError("phases and held samples must be matching records of two or more")
    order = np.argsort(phases)
    phases, held = phases[order], held[order]
    if np.any(np.diff(phases) <= 0):
        raise ComparatorError("two samples share one phase")
    side = np.sign(held - level_v)
    turns = np.nonzero(side[:-1] * side[1:] < 0)[0]
    if turns.size == 0:
        raise ComparatorError(f"the held sample never crosses {level_v:.4f} V")
    slopes = np.abs((held[turns + 1] - held[turns]) / (phases[turns + 1] - phases[turns]))
    return float(slopes.min() * 1e-9)
