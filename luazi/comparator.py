# ----------------------------------------------------------------------
# comparator.py  comparator threshold, timing, kick and trim figures
# ----------------------------------------------------------------------

import math

import numpy as np

from . import measure

REFERENCE_HZ = 250e6
PERIOD       = 1 / REFERENCE_HZ
OFS_CODES    = 64
OFS_MID      = 32


class ComparatorError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise ComparatorError(f"{name} is empty or not a 1-D record")
    if not np.all(np.isfinite(values)):
        raise ComparatorError(f"{name} holds NaN or infinite values")
    return values


def ofs_bits(code):
    """OFS5..OFS0 of CODE, most significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < OFS_CODES:
        raise ComparatorError(f"OFS code {code!r} is not an integer from 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]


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

    A level within 20% of VDD/2 is no decision and raises."""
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
def threshold(inputs_mv, decided):
    """Input (mV) at which the decisions turn from 0 to 1, halfway between the highest 0 and the lowest 1.

    The decisions must hold exactly one step when sorted by input, with 0
    below and 1 above; anything else is a missed or reversed decision."""
    inputs = _finite("inputs", inputs_mv)
    decided = np.asarray(decided)
    if decided.shape != inputs.shape:
        raise ComparatorError("inputs and decisions differ in length")
    if not set(np.unique(decided)) <= {0, 1}:
        raise ComparatorError("decisions must be 0 or 1")
    order = np.argsort(inputs)
    inputs, decided = inputs[order], decided[order]
    if np.any(np.diff(inputs) <= 0):
        raise ComparatorError("two cycles share one input")
    if decided[0] != 0 or decided[-1] != 1:
        raise ComparatorError(f"the threshold lies outside {inputs[0]:.2f} to {inputs[-1]:.2f} mV")
    if np.count_nonzero(np.diff(decided) != 0) != 1:
        raise ComparatorError("the decisions turn more than once over the input")
    step = int(np.argmax(decided))
    return float(0.5 * (inputs[step - 1] + inputs[step])), float(inputs[step] - inputs[step - 1])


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
def kick_mv(time, vs_strobed, vs_quiet, instants, pulse_ends):
    """The comparator's kick on VS over each hold window, in mV.

    Returns (mean, peak): the largest magnitude over the cycles of the mean
    difference from the sampling instant to PULSE's end, which is what the
    pump integrates, and the largest magnitude of the difference itself."""
    time = _finite("time", time)
    strobed, quiet = _finite("strobed VS", vs_strobed), _finite("quiet VS", vs_quiet)
    if strobed.shape != time.shape or quiet.shape != time.shape:
        raise ComparatorError("the VS records do not match the time vector")
    instants, ends = np.asarray(instants, float), np.asarray(pulse_ends, float)
    if instants.size == 0 or instants.shape != ends.shape or np.any(ends <= instants):
        raise ComparatorError("every hold window needs a sampling instant before its PULSE end")
    difference = strobed - quiet
    means, peaks = [], []
    for start, stop in zip(instants, ends):
        grid = np.linspace(start, stop, 200)
        values = np.interp(grid, time, difference)
        means.append(np.trapezoid(values, grid) / (stop - start))
        peaks.append(np.max(np.abs(values)))
    return float(np.max(np.abs(means)) * 1e3), float(np.max(peaks) * 1e3)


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


# ---------------------------------------------------------------- trim
def trim_figures(threshold_by_code_mv):
    """Range (mV), mean step (mV) and largest step (mV) of the OFS trim.

    THRESHOLD_BY_CODE maps codes (0, 32 and 63 at least) to thresholds.
    The range is the lesser reach from code 32 to either end, the mean step
    spans 0 to 63, and the largest step is the largest of the measured
    neighbouring codes' differences. A threshold that does not rise with
    the code raises."""
    codes = sorted(threshold_by_code_mv)
    for needed in (0, OFS_MID, OFS_CODES - 1):
        if needed not in codes:
            raise ComparatorError(f"the trim needs the threshold at code {needed}")
    values = [float(threshold_by_code_mv[code]) for code in codes]
    if not all(math.isfinite(value) for value in values):
        raise ComparatorError("a threshold is not finite")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ComparatorError("the threshold does not rise with the OFS code")
    middle = threshold_by_code_mv[OFS_MID]
    up = threshold_by_code_mv[OFS_CODES - 1] - middle
    down = middle - threshold_by_code_mv[0]
    mean = (threshold_by_code_mv[OFS_CODES - 1] - threshold_by_code_mv[0]) / (OFS_CODES - 1)
    neighbours = [threshold_by_code_mv[c + 1] - threshold_by_code_mv[c] for c in codes if c + 1 in threshold_by_code_mv]
    largest = max(neighbours) if neighbours else float("nan")
    return {"up_mv": up, "down_mv": down, "range_mv": min(up, down), "step_mv": mean, "largest_step_mv": largest}


def range_margin_mv(up_mv, down_mv, pump_offset_mv, comparator_offset_mv, pump_sigma_mv, comparator_sigma_mv):
    """Least margin (mV) of the trim's reach over the offset it must cancel, on the worse side.

    The threshold must reach VREF plus the pump's offset, from VREF plus the
    comparator's own offset, for every part within three sigma of both."""
    for name, value in (("up", up_mv), ("down", down_mv), ("pump offset", pump_offset_mv),
                        ("comparator offset", comparator_offset_mv)):
        if not math.isfinite(value):
            raise ComparatorError(f"{name} is not finite")
    for name, value in (("pump sigma", pump_sigma_mv), ("comparator sigma", comparator_sigma_mv)):
        if not math.isfinite(value) or value < 0:
            raise ComparatorError(f"{name} must be a finite value of zero or more")
    shift = pump_offset_mv - comparator_offset_mv
    spread = 3 * math.hypot(pump_sigma_mv, comparator_sigma_mv)
    return float(min(up_mv - (shift + spread), down_mv - (spread - shift)))
