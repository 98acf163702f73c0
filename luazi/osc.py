# ----------------------------------------------------------------------
# osc.py  oscillator deck, runs and edge measurements
# ----------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from . import measure, ngspice

CEILING_HZ      = 16e9
STEPS_PER_CYCLE = 50
SETTLE_CYCLES   = 4
START_EDGES     = 1
PRE_INTERVALS   = 2
DIVIDE          = 8
BAND_RATIO      = 1.15
FREQUENCY_CYCLES = 12
CODE_RATIO      = 1.095
TIMEOUT_S       = 900
# A step of 3.6 ps and more lets the trapezoidal rule ring on OSC_S at 0 C,
# and the slow bands stop with 'timestep too small', so no run takes a
# longer step than this.
MAX_STEP        = 3.3e-12

class OscError(ngspice.SimulationError):
    pass


RERUNS = []


# ---------------------------------------------------------------- edge measurement

def rising_crossings(time, value, level):
    """Times where VALUE rises through LEVEL, by linear interpolation."""
    try:
        return measure.crossings(time, value, level, "rise")
    except ValueError as fault:
        raise OscError(str(fault)) from None


def mean_frequency(edges):
    """Mean frequency from a run of rising edges, first to last."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise OscError("fewer than two edges, no oscillation to measure")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise OscError("edges are not in time order")
    return (edges.size - 1) / span


def divider_counts(fast_edges, slow_edges):
    """Fast edges in each interval between consecutive slow edges, half open [a, b)."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise OscError("fewer than two divided edges, no interval to count")
    position = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(position)


def divides_exactly(fast_edges, slow_edges, ratio=DIVIDE):
    return bool(np.all(divider_counts(fast_edges, slow_edges) == ratio))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding COLUMNS vectors against one time axis."""
    names = [f"v{k}" for k in range(columns)]
    try:
        time, data = measure.read_wrdata(path, names)
    except ValueError as fault:
        raise OscError(str(fault)) from None
    return time, [data[name] for name in names]


def measure_waveform(time, osc, pre, vdd, stop_time):
    """Frequency of OSC_D and the prescaler check for one run.

    Returns (frequency_hz, prescaler_ok, enough) where enough is False when the
    run held too few cycles to judge; the caller must then run longer."""
    if time[-1] < stop_time * (1 - 1e-6):
        raise OscError(f"run stopped at {time[-1]:.4g} s, short of {stop_time:.4g} s")
    level = vdd / 2
    osc_edges = rising_crossings(time, osc, level)
    if osc_edges.size < SETTLE_CYCLES + 3:
        raise OscError(f"no oscillation: {osc_edges.size} rising edges on OSC_D")

    # From a zero start the divider may run short periods until the ring has
    # settled, so the first PRE edge after that still belongs to start-up.
    settled = osc_edges[SETTLE_CYCLES]
    pre_edges = rising_crossings(time, pre, level)
    pre_edges = pre_edges[pre_edges > settled][START_EDGES:]
    needed = SETTLE_CYCLES + DIVIDE * (PRE_INTERVALS + START_EDGES + 1) + 1
    long_enough = osc_edges.size >= needed

    if pre_edges.size >= PRE_INTERVALS + 1:
        window = osc_edges[(osc_edges >= pre_edges[0]) & (osc_edges <= pre_edges[-1])]
        if window.size < 20:
            window = osc_edges[SETTLE_CYCLES:]
        frequency = mean_frequency(window)
        return frequency, divides_exactly(osc_edges, pre_edges), True

    # too few PRE edges: a broken divider if the run held enough cycles
    frequency = mean_frequency(osc_edges[SETTLE_CYCLES:])
    return frequency, False, long_enough


def measure_frequency(time, osc, vdd, stop_time, settle=SETTLE_CYCLES):
    """Frequency of OSC_D over FREQUENCY_CYCLES after SETTLE start-up cycles, with no prescaler check.

    Returns (frequency_hz, enough) where enough is False when the run held too
    few cycles; the caller must then run longer."""
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 1:
        raise OscError(f"settle must be a positive count of cycles, got {settle!r}")
    if time[-1] < stop_time * (1 - 1e-6):
        raise OscError(f"run stopped at {time[-1]:.4g} s, short of {stop_time:.4g} s")
    osc_edges = rising_crossings(time, osc, vdd / 2)
    if osc_edges.size < 3:
        raise OscError(f"no oscillation: {osc_edges.size} rising edges on OSC_D")
    window = osc_edges[settle:settle + FREQUENCY_CYCLES + 1]
    if window.size < 2:
        # a run sized for a faster ring: the edges there are size the next one
        return mean_frequency(osc_edges[1:]), False
    return mean_frequency(window), window.size == FREQUENCY_CYCLES + 1


# ---------------------------------------------------------------- deck

def deck_text(header, netlist, band, vctrl, vdd, step, stop_time, data_path, extra_lines=()):
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    lines = [
        f"* oscillator band {band} at VCTRL {vctrl:.4f} V",
        f".include {header}",
        f".include {netlist}",
        f".param vctrl={vctrl:.6f}",
        "",
        "VDD    vdd    0  {vdd}",
        "VEN    en     0  {vdd}",
        "VCTRL  vctrl  0  {vctrl}",
    ]
    for k, bit in zip((3, 2, 1, 0), bits):
        lines.append(f"VBAND{k} band{k} 0  {'{vdd}' if bit else '0'}")
    lines += [
        "",
        "XRING  vdd 0 vctrl band3 band2 band1 band0 en osc_s osc_d osc_o  ring",
        "XPRE   vdd 0 osc_d pre  prescaler",
        "XSAMP  vdd 0 osc_s vdd 0 vs  sampler",
        "XOBUF  vdd 0 osc_o clkout  outbuf",
        "XCNT   0 vdd pre cnt_d cnt_d  DFFHQNx1_ASAP7_75t_R",
        "",
        "* The run starts from uic with every node at 0 V except one ring tap. The",
        "* prescaler's dynamic nodes give no operating point, and a zero start is",
        "* also the power-up case the divider must survive.",
        f".ic v(xring.tap1)={vdd:.4f}",
        ".options method=trap",
    ]
    lines += list(extra_lines)
    lines += [
        ".control",
        "set noaskquit",
        f"tran {step:.6e} {stop_time:.9e} 0 {step:.6e} uic",
        "set wr_singlescale=false",
        f"wrdata {data_path} v(osc_d) v(pre)",
        "let last_time = time[length(time)-1]",
        "print last_time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name, stop_time=None, timeout=TIMEOUT_S):
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        ngspice.run(text, folder, name, stop_time=stop_time, timeout=timeout)
    except ngspice.StepFailure:
        raise
    except ngspice.SimulationError as fault:
        raise OscError(str(fault)) from None


def simulate_point(header, netlist, folder, band, vctrl, vdd, f_upper, f_lower, extra_lines=(),
                   prescaler=True, settle=SETTLE_CYCLES):
    """One run at (band, vctrl). Returns (frequency_hz, prescaler_ok).

    Without the prescaler check the run is cut to the start-up and
    FREQUENCY_CYCLES, and prescaler_ok is None."""
    name = f"osc_b{band:02d}_v{round(vctrl * 1000):03d}"
    data = Path(folder) / f"{name}.dat"
    step = min(1.0 / (STEPS_PER_CYCLE * f_upper), MAX_STEP)
    if prescaler:
        cycles = SETTLE_CYCLES + DIVIDE * (PRE_INTERVALS + START_EDGES + 1) + 2
    else:
        cycles = settle + FREQUENCY_CYCLES + 2
    stop_time = cycles / f_lower

    for attempt in range(4):
        if data.exists():
            data.unlink()
        try:
            run_deck(deck_text(header, netlist, band, vctrl, vdd, step, stop_time, data.name,
                               extra_lines), folder, name, stop_time)
        except ngspice.StepFailure:
            # The trapezoidal rule rings on OSC_S, whose sampler load settles faster
            # than one step, and a run can stop with timestep too small. Rerun that
            # point at half the step.
            if attempt == 3:
                raise
            RERUNS.append((band, vctrl, step))
            step /= 2
            continue
        time, (osc, pre) = read_wrdata(data, 2)
        if prescaler:
            frequency, prescaler_ok, enough = measure_waveform(time, osc, pre, vdd, stop_time)
        else:
            (frequency, enough), prescaler_ok = measure_frequency(time, osc, vdd, stop_time, settle), None
        coarse = step > 1.25 / (STEPS_PER_CYCLE * frequency)
        if enough and not coarse:
            return frequency, prescaler_ok
        step = min(step, 1.0 / (STEPS_PER_CYCLE * frequency))
        stop_time = max(stop_time, 1.2 * cycles / frequency)
    raise OscError(f"band {band} VCTRL {vctrl}: no settled run after four attempts")


def probe(header, netlist, folder, band, vctrl, vdd, extra_lines=()):
    """Short run at the ceiling step to seed the step and length of the sweep."""
    name = f"osc_probe_b{band:02d}"
    data = Path(folder) / f"{name}.dat"
    step = 1.0 / (STEPS_PER_CYCLE * CEILING_HZ)
    stop_time = 3e-9
    run_deck(deck_text(header, netlist, band, vctrl, vdd, step, stop_time, data.name, extra_lines),
             folder, name, stop_time)
    time, (osc, _) = read_wrdata(data, 2)
    if time[-1] < stop_time * (1 - 1e-6):
        raise OscError(f"probe stopped at {time[-1]:.4g} s, short of {stop_time:.4g} s")
    edges = rising_crossings(time, osc, vdd / 2)
    if edges.size < 4:
        raise OscError(f"no oscillation in the probe of band {band}")
    return mean_frequency(edges[2:])


# ---------------------------------------------------------------- sweep

class Sweep:
    """Runs of the oscillator deck at one corner, each step seeded from a point already measured.

    A point's step comes from the slowest measured point that is at least as
    fast (f rises with band and VCTRL), or from a probe of the first point
    asked for. Where no such point exists, the nearest measured band at the
    same VCTRL is scaled by CODE_RATIO a code."""

    def __init__(self, header, netlist, folder, vdd, extra_lines=(), settle=SETTLE_CYCLES):
        for path in (header, netlist):
            if not Path(path).is_file():
                raise OscError(f"{path} does not exist")
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.folder = Path(folder)
        self.vdd = vdd
        self.extra_lines = tuple(extra_lines)
        # start-up cycles before a frequency-only measurement; the prescaler
        # check keeps SETTLE_CYCLES
        self.settle = settle
        self.results = {}
        self.probed = None
        self.folder.mkdir(parents=True, exist_ok=True)
        # Under sign-off SPICE_USERINIT_DIR points ngspice at the tool's own start-up
        # file, and a second one here would shadow it, so write one only when run alone.
        if "SPICE_USERINIT_DIR" not in os.environ and not (self.folder / ".spiceinit").exists():
            (self.folder / ".spiceinit").write_text(
                "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")

    def _check(self, band, vctrl):
        if isinstance(band, bool) or int(band) != band or not 0 <= band <= 15:
            raise OscError(f"band {band} is outside 0 to 15")
        if not 0.0 <= vctrl <= self.vdd:
            raise OscError(f"VCTRL {vctrl} V is outside the supply")
        return int(band), float(vctrl)

    def _bounds(self, band, vctrl):
        faster = [f for (b, v), (f, _) in self.results.items() if b >= band and v >= vctrl]
        if faster:
            f_upper = min(faster)
            return f_upper, f_upper / BAND_RATIO
        level = {b: f for (b, v), (f, _) in self.results.items() if v == vctrl}
        if level:
            nearest = min(level, key=lambda b: (abs(b - band), b))
            estimate = level[nearest] * CODE_RATIO ** (band - nearest)
            return estimate * BAND_RATIO, estimate / BAND_RATIO
        if self.probed is None:
            self.probed = probe(self.header, self.netlist, self.folder, band, vctrl, self.vdd,
                                self.extra_lines)
        f_upper = 1.1 * self.probed
        return f_upper, f_upper / BAND_RATIO

    def measure(self, band, vctrl, prescaler=True, bounds=None):
        """(frequency_hz, prescaler_ok) at one point; prescaler_ok is None without the check.

        BOUNDS (f_upper, f_lower) in Hz, where given, set the first run's step and
        length in place of the seeding rule."""
        band, vctrl = self._check(band, vctrl)
        known = self.results.get((band, vctrl))
        if known is not None and (known[1] is not None or not prescaler):
            return known
        upper, lower = bounds if bounds is not None else self._bounds(band, vctrl)
        if not 0 < lower <= upper:
            raise OscError(f"bounds {upper:.4g} Hz over {lower:.4g} Hz are not a range")
        self.results[(band, vctrl)] = simulate_point(self.header, self.netlist, self.folder, band, vctrl,
                                                     self.vdd, upper, lower, self.extra_lines, prescaler,
                                                     self.settle)
        return self.results[(band, vctrl)]

    def frequency(self, band, vctrl, bounds=None):
        return self.measure(band, vctrl, prescaler=False, bounds=bounds)[0]


def measure_points(points, header, netlist, folder, vdd, extra_lines=()):
    """Frequency and prescaler check at each (band, vctrl) of POINTS, fastest first.

    Returns {(band, vctrl): (frequency_hz, prescaler_ok)}."""
    points = sorted({(int(b), float(v)) for b, v in points}, key=lambda p: (-p[0], -p[1]))
    if not points:
        raise OscError("no points to measure")
    sweep = Sweep(header, netlist, folder, vdd, extra_lines)
    for band, vctrl in points:
        sweep._check(band, vctrl)
    return {point: sweep.measure(*point) for point in points}


def corner_from_environment():
    """Header, netlist, run folder and supply handed over by the sign-off tool."""
    try:
        return (*ngspice.environment_header(), ngspice.corner_vdd())
    except ngspice.SimulationError as fault:
        raise OscError(str(fault)) from None


def corner_sweep(folder, extra_lines=()):
    """A sweep at the corner of the environment, for the loop bench."""
    header, netlist, _, vdd = corner_from_environment()
    return Sweep(header, netlist, folder, vdd, extra_lines)


# ---------------------------------------------------------------- band plan figures

def band_ranges(table, bands, vctrl):
    """Lowest and highest frequency of each band over the control points, in GHz."""
    ranges = {}
    for band in bands:
        try:
            values = [table[(band, v)][0] / 1e9 for v in vctrl]
        except KeyError as missing:
            raise OscError(f"no result at {missing.args[0]}") from None
        ranges[band] = (min(values), max(values))
    return ranges


def least_overlap(ranges, low=5.0, high=7.0):
    """Least overlap of adjacent bands that both reach into low to high, in % of their step.

    Negative means a gap. Raises when no pair reaches into the window."""
    worst = None
    bands = sorted(ranges)
    for below, above in zip(bands, bands[1:]):
        lo_a, hi_a = ranges[below]
        lo_b, hi_b = ranges[above]
        if hi_a < low or lo_a > high or hi_b < low or lo_b > high:
            continue
        step = lo_b - lo_a
        if step <= 0:
            raise OscError(f"band {above} starts no higher than band {below}")
        overlap = 100.0 * (hi_a - lo_b) / step
        worst = overlap if worst is None else min(worst, overlap)
    if worst is None:
        raise OscError(f"no adjacent pair of bands reaches into {low} to {high} GHz")
    return worst


def gain_per_volt(f_low, f_mid, f_high, v_low, v_high):
    """Kv/f0 across the control range, normalised to the middle point."""
    if v_high <= v_low or f_mid <= 0:
        raise OscError("control points out of order or no frequency")
    return (f_high - f_low) / (v_high - v_low) / f_mid
