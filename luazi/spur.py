# ----------------------------------------------------------------------
# spur.py  reference spur and mismatch draws
# ----------------------------------------------------------------------

import math
import re

import numpy as np

REFERENCE_HZ = 250e6
SIGMA_VT     = 12e-3
# The comparator comes last, so that the other blocks keep the draws of their seeds
IP_BLOCKS    = ("bias", "refbuf", "sampler", "pump", "filter", "ring", "prescaler", "outbuf", "comparator")
PERIOD_SLACK = 1e-3


class SpurError(ValueError):
    pass


def _window(time, start, stop, frequency):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)):
        raise SpurError("the time vector is empty, short or not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    periods = (stop - start) * frequency
    if periods < 1 - PERIOD_SLACK or abs(periods - round(periods)) > PERIOD_SLACK:
        raise SpurError(f"window of {periods:.4f} periods is not a whole number of reference periods")
    return time


# ---------------------------------------------------------------- control ripple
def settling_slope(time, value, start, stop, frequency):
    """Drift rate from the mean over the window's first period to the mean over its last.

    A least-squares line would take part of the ripple itself, because a
    sinusoid over whole periods is not orthogonal to a ramp."""
    period = 1 / frequency
    if stop - start < 2 * period * (1 - PERIOD_SLACK):
        raise SpurError("the window must hold two reference periods or more")
    first = (time >= start) & (time <= start + period)
    last = (time >= stop - period) & (time <= stop)
    head = np.trapezoid(value[first], time[first]) / (time[first][-1] - time[first][0])
    tail = np.trapezoid(value[last], time[last]) / (time[last][-1] - time[last][0])
    return (tail - head) / (stop - start - period)


def ripple_amplitude(time, value, start, stop, frequency=REFERENCE_HZ):
    """Peak amplitude (V) of VALUE's component at FREQUENCY over START to STOP.

    The window must hold whole periods. The drift between its first and
    last period is removed first, so that C1 still settling does not read
    as ripple."""
    time = _window(time, start, stop, frequency)
    value = np.asarray(value, float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise SpurError("the value vector does not match the time vector")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    trace = np.interp(grid, time, value)
    trace = trace - settling_slope(grid, trace, start, stop, frequency) * (grid - start)
    phasor = np.trapezoid(trace * np.exp(-2j * math.pi * frequency * grid), grid)
    return float(2 * abs(phasor) / (stop - start))


def control_spur_dbc(amplitude, kv, frequency=REFERENCE_HZ):
    """Each sideband of a ring frequency-modulated by AMPLITUDE volts at FREQUENCY through KV (Hz/V)."""
    if not amplitude > 0 or not kv > 0:
        raise SpurError(f"ripple {amplitude!r} V and Kv {kv!r} Hz/V must both be positive")
    return 20 * math.log10(kv * amplitude / (2 * frequency))


# ---------------------------------------------------------------- output edges
def edge_spur_dbc(edges, start, stop, frequency=REFERENCE_HZ):
    """Sideband at FREQUENCY from the periodic deviation of the output's edges over START to STOP.

    The carrier's period comes from the mean edge time of the window's first
    and last reference period. Each edge's deviation from that grid, in
    radians of the carrier, is a sample of the phase, and its component at
    FREQUENCY gives the sideband. The window must hold whole reference
    periods and the same number of edges in each."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpurError("edge times must be finite and increasing")
    periods = (stop - start) * frequency
    if periods < 1 - PERIOD_SLACK or abs(periods - round(periods)) > PERIOD_SLACK:
        raise SpurError(f"window of {periods:.4f} periods is not a whole number of reference periods")
    kept = edges[(edges >= start) & (edges < stop)]
    if kept.size < 8:
        raise SpurError(f"{kept.size} edges between {start:.4g} and {stop:.4g} s, need 8 or more")
    per_period = kept.size / round(periods)
    if round(periods) < 2 or abs(per_period - round(per_period)) > 1e-9:
        raise SpurError(f"{kept.size} edges do not fill {round(periods)} reference periods evenly")
    per_period = round(per_period)
    index = np.arange(kept.size)
    carrier = (kept[-per_period:].mean() - kept[:per_period].mean()) / (kept.size - per_period)
    if not carrier > 0:
        raise SpurError("the output's edges give no period")
    deviation = kept - carrier * index
    phase = 2 * math.pi * (deviation - deviation.mean()) / carrier
    amplitude = 2 * abs(np.mean(phase * np.exp(-2j * math.pi * frequency * kept)))
    if amplitude == 0:
        raise SpurError("the edges have no deviation at the reference frequency")
    return 20 * math.log10(amplitude / 2)


# ---------------------------------------------------------------- statistics
def three_sigma_dbc(spurs_dbc):
    """Mean plus three standard deviations of the spurs' power, in dBc."""
    values = np.asarray(spurs_dbc, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise SpurError(f"need two or more finite spurs, got {spurs_dbc!r}")
    power = 10 ** (values / 10)
    return float(10 * np.log10(power.mean() + 3 * power.std(ddof=1)))


# ---------------------------------------------------------------- mismatch
def statements(lines):
    """Groups of line indices, each one SPICE statement with its continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def mismatch_netlist(text, seed, blocks=IP_BLOCKS, sigma=SIGMA_VT):
    """TEXT with delvtrand on every FinFET of BLOCKS, drawn for SEED at SIGMA over the root of its fin count.

    Returns the new text and one (block, device, nfin, delvtrand) row a
    device, in netlist order. Each block must be a flat subcircuit that is
    placed once, so that a device line is one device on the die."""
    lines = text.split("\n")
    draw = np.random.default_rng(seed)
    rows, block, seen = [], None, set()
    for group in statements(lines):
        words = lines[group[0]].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            block = words[1] if words[1] in blocks else None
            continue
        if head.startswith(".ends"):
            if block:
                seen.add(block)
            block = None
            continue
        if block is None:
            continue
        if head.startswith("x"):
            raise SpurError(f"{block} places {words[0]}, so its devices would share one draw")
        if not head.startswith("n"):
            continue
        statement = " ".join(lines[index].split("$")[0] for index in group)
        if re.search(r"(?i)\bdelvtrand\s*=", statement):
            raise SpurError(f"{block}.{words[0]} already has delvtrand")
        fins = re.search(r"(?i)\bnfin\s*=\s*([0-9.eE+-]+)", statement)
        if not fins:
            raise SpurError(f"{block}.{words[0]} has no nfin")
        nfin = float(fins.group(1))
        if not nfin >= 1:
            raise SpurError(f"{block}.{words[0]} has nfin={nfin:g}")
        value = sigma / math.sqrt(nfin) * draw.standard_normal()
        last = group[-1]
        body, _, comment = lines[last].partition("$")
        lines[last] = f"{body.rstrip()} delvtrand={value:.6e}" + (f"  ${comment}" if comment else "")
        rows.append((block, words[0], nfin, value))
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise SpurError(f"the netlist has no subcircuit {', '.join(missing)}")
    return "\n".join(lines), rows
