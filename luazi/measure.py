# ----------------------------------------------------------------------
# measure.py  loop waveform measurements from ngspice wrdata
# ----------------------------------------------------------------------

import math
import numbers
import os

import numpy as np

PS = 1e12
MW = 1e3


# ---------------------------------------------------------------- checks

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, values):
    array = _vector(name, values)
    if array.size > 1 and np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0)) + 1
        raise ValueError(f"{name} is not strictly increasing at index {index}")
    return array


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _waveform(time, value):
    time = _vector("time", time)
    value = _vector("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    if time.size < 2:
        raise ValueError(f"waveform needs at least 2 points, got {time.size}")
    return _increasing("time", time), value


# ---------------------------------------------------------------- reader

def read_wrdata(path, names):
    """Read an ngspice wrdata file of the vectors `names`, in that order.

    Returns (time, {name: values}).  Each vector is written as a pair of
    columns (time, value).  A header line from `set wr_vecnames` is
    accepted only if its vector names match `names`.
    """
    names = list(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise ValueError("names must be a non-empty list of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"names repeat a vector: {names}")
    columns = 2 * len(names)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such waveform file")

    # header and first data line
    skip, data_line = 0, None
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if data_line is None and skip == 0 and not any(is_number(token) for token in tokens):
                _check_header(path, number, tokens, names)
                skip = number
                continue
            data_line = number
            break
    if data_line is None:
        raise ValueError(f"{path}: file holds no data")

    # fast path, then a line scan to name the fault
    try:
        data = np.loadtxt(path, dtype=float, skiprows=skip, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != columns or not np.all(np.isfinite(data)):
        _scan(path, skip, columns, len(names))
        raise ValueError(f"{path}: data could not be read as numbers")

    time = data[:, 0]
    for index in range(1, len(names)):
        other = data[:, 2 * index]
        if not np.array_equal(other, time):
            row = int(np.argmax(other != time))
            raise ValueError(
                f"{path}, line {_data_lines(path, skip)[row]}: time column of {names[index]!r} "
                f"({other[row]!r}) disagrees with {time[row]!r}")
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise ValueError(
            f"{path}, line {_data_lines(path, skip)[row]}: time {float(time[row])!r} goes back "
            f"from {float(time[row - 1])!r}")

    # Where ngspice cuts its step hard at a breakpoint, successive points can
    # lie closer than the printed digits, so that they share one printed
    # time. They are one instant here, and the last point printed stands.
    keep = np.append(steps > 0, True)
    vectors = {name: data[keep, 2 * index + 1].copy() for index, name in enumerate(names)}
    return time[keep].copy(), vectors


def _data_lines(path, skip):
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        return [number for number, line in enumerate(handle, start=1)
                if number > skip and line.strip()]


def _scan(path, skip, columns, count):
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if number <= skip or not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(
                    f"{path}, line {number}: {len(tokens)} columns, expected {columns} "
                    f"for {count} vectors")
            for token in tokens:
                try:
                    value = float(token)
                except ValueError:
                    raise ValueError(f"{path}, line {number}: {token!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}, line {number}: {token!r} is not a finite number")


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_header(path, number, tokens, names):
    found = tokens[1::2]
    scales = tokens[0::2]
    if len(tokens) != 2 * len(names) or [n.lower() for n in found] != [n.lower() for n in names] \
            or any(scale.lower() != "time" for scale in scales):
        raise ValueError(
            f"{path}, line {number}: header {' '.join(tokens)!r} does not match "
            f"the vectors {names}")


# ---------------------------------------------------------------- edges

def crossings(time, value, level, edge):
    """Times (s) at which `value` crosses `level` on `edge` ("rise" or "fall").

    A point exactly at the level counts as high, so rises and falls
    alternate.  Times are linearly interpolated between samples.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = _waveform(time, value)
    level = _number("level", level)

    high = value >= level
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# ---------------------------------------------------------------- phase

def phase_errors(sample_times, rise_times):
    """Signed time (s) from each sampling instant to the nearest oscillator rise.

    The error is rise - sample, positive when the oscillator is late.  On
    an exact tie the later rise is taken.
    """
    samples = _vector("sample_times", sample_times)
    rises = _increasing("rise_times", rise_times)
    if samples.size == 0:
        raise ValueError("no sampling instants")
    if rises.size < 2:
        raise ValueError(f"need at least 2 oscillator rising crossings, got {rises.size}")

    after = np.searchsorted(rises, samples, side="left")
    outside = (after == 0) | (after == rises.size)
    exact = (after < rises.size) & (rises[np.minimum(after, rises.size - 1)] == samples)
    outside &= ~exact
    if np.any(outside):
        first = samples[np.argmax(outside)]
        raise ValueError(
            f"sampling instant {first!r} s lies outside the oscillator record "
            f"({rises[0]!r} s to {rises[-1]!r} s)")

    # a lost edge leaves a gap of two periods around the sample
    after = np.clip(after, 1, rises.size - 1)
    before = after - 1
    period = float(np.median(np.diff(rises)))
    gap = rises[after] - rises[before]
    wide = gap > 1.5 * period
    if np.any(wide):
        first = int(np.argmax(wide))
        raise ValueError(
            f"sampling instant {samples[first]!r} s has no rising crossing within "
            f"one oscillator period ({period!r} s) on both sides")

    late = rises[after] - samples
    early = rises[before] - samples
    return np.where(late <= -early, late, early)


def lock_figures(errors, settle=50):
    """Lock figures in ps from per-cycle signed phase errors in seconds."""
    settle = _count("settle", settle)
    errors = _vector("errors", errors)
    if errors.size < settle + 1:
        raise ValueError(f"need at least {settle + 1} cycles, got {errors.size}")

    tail = errors[-settle:]
    mean = float(np.mean(tail))
    start = float(errors[0] - mean)
    return {
        "phase_error_ps": float(np.max(np.abs(tail - mean))) * PS,
        "start_error_ps": abs(start) * PS,
        "start_error_signed_ps": start * PS,
        "settled_mean_ps": mean * PS,
    }


# ---------------------------------------------------------------- count

def cycle_error(rise_times, ref_times, ndiv, window=32):
    """Output cycles over the last `window` reference cycles less window x ndiv.

    The window runs from ref_times[-window-1] to ref_times[-1], half-open.
    Returns (magnitude, signed) in cycles.
    """
    ndiv = _count("ndiv", ndiv)
    window = _count("window", window)
    rises = _increasing("rise_times", rise_times)
    refs = _increasing("ref_times", ref_times)
    if refs.size < window + 1:
        raise ValueError(f"need at least {window + 1} reference times, got {refs.size}")

    start, end = refs[-window - 1], refs[-1]
    count = int(np.count_nonzero((rises >= start) & (rises < end)))
    signed = count - window * ndiv
    return abs(signed), signed


def cycle_counts(rise_times, ref_times):
    """Oscillator rises in each reference interval [ref_times[k], ref_times[k+1])."""
    rises = _increasing("rise_times", rise_times)
    refs = _increasing("ref_times", ref_times)
    if refs.size < 2:
        raise ValueError(f"need at least 2 reference times, got {refs.size}")
    if rises.size < 2 or rises[0] > refs[0] or rises[-1] < refs[-1]:
        raise ValueError("the oscillator record does not span the reference intervals")
    position = np.searchsorted(rises, refs, side="left")
    return np.diff(position)


# ---------------------------------------------------------------- charge

def filter_charge(time, v_c1, v_ctrl, c1, c2, instants):
    """Charge (C) put on the loop filter between successive instants.

    The filter holds c1 on C1's top plate and c2 on VCTRL, so the charge that
    the pump delivers over an interval is c1 dV(C1) + c2 dV(VCTRL), whatever
    flows through R inside it."""
    time, v_c1 = _waveform(time, v_c1)
    _, v_ctrl = _waveform(time, v_ctrl)
    c1 = _number("c1", c1)
    c2 = _number("c2", c2)
    if c1 <= 0 or c2 < 0:
        raise ValueError(f"capacitors must be positive, got c1 {c1!r} and c2 {c2!r}")
    instants = _increasing("instants", instants)
    if instants.size < 2:
        raise ValueError(f"need at least 2 instants, got {instants.size}")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(
            f"instants {instants[0]!r} s to {instants[-1]!r} s lie outside the record "
            f"{time[0]!r} s to {time[-1]!r} s")
    stored = c1 * np.interp(instants, time, v_c1) + c2 * np.interp(instants, time, v_ctrl)
    return np.diff(stored)


# ---------------------------------------------------------------- clock

def duty(time, value, level, t_start, t_end):
    """High fraction in percent, averaged over the whole cycles in the window."""
    time, value = _waveform(time, value)
    t_start = _number("t_start", t_start)
    t_end = _number("t_end", t_end)
    if t_end <= t_start:
        raise ValueError(f"t_end {t_end!r} must follow t_start {t_start!r}")

    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_end)]
    if rises.size < 4:
        raise ValueError(
            f"duty needs at least 3 whole cycles between {t_start!r} s and "
            f"{t_end!r} s, found {max(rises.size - 1, 0)}")

    fractions = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise ValueError(f"cycle starting at {rise!r} s has {fall.size} falling crossings")
        fractions.append((fall[0] - rise) / (next_rise - rise))
    return float(np.mean(fractions)) * 100.0


# ---------------------------------------------------------------- power

def power_mw(time, current, vdd, t_start, t_end):
    """Average power in mW drawn from a supply source over the window.

    ngspice reports a source current as negative when the source delivers
    power, so power = -vdd x mean(i), time-weighted by trapezoid.
    """
    time, current = _waveform(time, current)
    vdd = _number("vdd", vdd)
    t_start = _number("t_start", t_start)
    t_end = _number("t_end", t_end)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    if t_end <= t_start:
        raise ValueError(f"t_end {t_end!r} must follow t_start {t_start!r}")
    if t_start < time[0] or t_end > time[-1]:
        raise ValueError(
            f"window {t_start!r} s to {t_end!r} s lies outside the record "
            f"{time[0]!r} s to {time[-1]!r} s")

    inside = (time >= t_start) & (time <= t_end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(
            f"window {t_start!r} s to {t_end!r} s holds fewer than 2 points")

    # close the window with interpolated end points
    span = np.concatenate(([t_start], time[inside], [t_end]))
    amps = np.concatenate(([np.interp(t_start, time, current)], current[inside],
                           [np.interp(t_end, time, current)]))
    charge = float(np.sum(0.5 * (amps[1:] + amps[:-1]) * np.diff(span)))
    return -vdd * charge / (t_end - t_start) * MW


# ---------------------------------------------------------------- worst

def worst(values_by_name):
    """(name, value) of largest magnitude, the first one on a tie."""
    if not values_by_name:
        raise ValueError("no values to pick the worst from")
    best_name, best_value = None, None
    for name, value in values_by_name.items():
        value = _number(f"value of {name!r}", value)
        if best_name is None or abs(value) > abs(best_value):
            best_name, best_value = name, value
    return best_name, best_value
