# ----------------------------------------------------------------------
# servo.py  balance trim search and detector slope per die
# ----------------------------------------------------------------------

import dataclasses
import math
import numbers
import re
from pathlib import Path

import numpy as np

from . import comparator, detector, measure, ngspice

# ---------------------------------------------------------------- plan
REFERENCE_HZ  = 250e6
PERIOD        = 1 / REFERENCE_HZ
OSC_HZ        = 24 * REFERENCE_HZ
OSC_EDGE      = 20e-12
FIRST         = 1e-9
READ_AFTER    = 0.15e-9
STEPS         = (3e-12, 2e-12, 1.5e-12)
TIMEOUT_S     = 900

OFS_BITS      = 8
OFS_CODES     = 1 << OFS_BITS
OFS_MID       = OFS_CODES // 2

# The placement scan runs once a corner on the nominal die, over one
# oscillator period, to find the rising edge that the loop locks on.
SCAN_CYCLES   = 12
SCAN_SETTLE   = 2
# Each die's window holds the held sample a few mV apart about VREF, wide
# enough for the comparator's offset and the refbuf's delay spread.
WINDOW_CYCLES = 7
WINDOW_STEP_V = 5e-3
WINDOW_SETTLE = 2
WINDOW_ATTEMPTS = 5
PROBE_SETTLE  = 1
MAX_PROBES    = 12
SLOPE_POINTS  = 3
SLOPE_SPACING = 1e-12
SLOPE_SETTLE  = 3
SLOPE_STEP    = 1e-12
SPAN_CODES    = 4

SIGNALS = ["v(sck)", "v(vs)", "v(vref)", "v(comp)", "v(pulse)", "i(vsense)"]


class ServoError(ngspice.SimulationError):
    pass


def ofs_bits(code):
    """OFS7..OFS0 of CODE, most significant first."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < OFS_CODES:
        raise ServoError(f"OFS code {code!r} is not an integer from 0 to {OFS_CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in reversed(range(OFS_BITS))]


# ---------------------------------------------------------------- deck
def deck(header, netlist, shifts, trim, code, vctrl, vref, stop, out, step):
    """Refbuf, sampler, pump and comparator on one die, OSC_S from a kit inverter at 24 times the reference.

    The source's rising edge k lies at FIRST + k T + SHIFTS[k], so the sampling
    instant moves later along OSC_S's rising edge by the shift. The pump's
    output runs into the loop filter held near VCTRL."""
    rails = lambda bits: " ".join("vip" if bit else "0" for bit in bits)
    half = 0.5 / OSC_HZ
    return f"""luazi-clock balance servo deck, trim {trim}, OFS {code}
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges and one kit inverter; the source's rising edge is REF's
* falling edge, the sampling instant
Vsrc   src 0 {detector.reference_pwl(shifts, first=FIRST)}
Xdrv   0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- oscillator stand-in
* A thirteen-drive kit inverter from 20 ps edges at exactly N = 24, so each
* reference cycle samples the phase its shift sets. It must hold OSC_S low
* against the slope network's pull-up.
Vosc   oscd 0 PULSE(0 {{vdd}} 0 {OSC_EDGE:.3e} {OSC_EDGE:.3e} {half - OSC_EDGE:.6e} {1 / OSC_HZ:.6e})
Xosc   0 vbench oscd osc_s INVx13_ASAP7_75t_R

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xrefb  vip 0 ref sck sckb pulse refo refbuf
Xsamp  vip 0 osc_s sck sckb vs sampler
Xpump  vip 0 vbn vbp vs pulse vip {rails(detector.trim_bits(trim))} 0 0 0 0 {rails(ofs_bits(code))} vp c1top vref pump
Xcomp  vip 0 vs vref sck sckb vip comp comparator
Xload  0 vbench refo refq INVx1_ASAP7_75t_R
Xcmpld 0 vbench comp compq INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- filter as the pump's load
Vsense vp    vctrl 0
Rz     vctrl c1top {{2k*rscale}}
C1     c1top 0     {{100p*cscale}}
C2     vctrl 0     {{2p*cscale}}

* VREF and the comparator's reference input start at the die's own level,
* because RREF and CREF settle over several reference cycles.
.ic v(c1top)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(vp)={vctrl:.5f} v(vref)={vref:.5f} v(xpump.vrr)={vref:.5f} v(xcomp.vg)={vref:.5f}
""" + ngspice.transient(step, stop, SIGNALS, out)


@dataclasses.dataclass
class Cycles:
    """One row a sampling instant: the source's shift (s), held VS less VREF (V), COMP (None when not read),
    the pump's charge (C) and held VS itself (V)."""
    shift_s: np.ndarray
    held_v: np.ndarray
    decided: np.ndarray
    charge_c: np.ndarray
    sample_v: np.ndarray = None


def read_cycles(time, data, vdd, shifts, decide=True):
    """Every whole reference cycle from FIRST on, matched to SHIFTS in order.

    Without DECIDE, COMP is not read: a probe holds the sample at the
    threshold, where the latch may still be resolving."""
    time = np.asarray(time, float)
    instants = comparator.strobes(time, data["v(sck)"], vdd)
    instants = instants[instants > FIRST - PERIOD / 4]
    instants = instants[instants + PERIOD <= time[-1] * (1 + 1e-9)]
    if instants.size != len(shifts):
        raise ServoError(f"{instants.size} whole cycles read, {len(shifts)} expected")
    spacing = np.diff(instants) - PERIOD - np.diff(np.asarray(shifts, float))
    if spacing.size and np.max(np.abs(spacing)) > 5e-12:
        raise ServoError("the sampling instants do not follow the source's shifts")
    held = comparator.held_inputs(time, data["v(vs)"], data["v(vref)"], instants, READ_AFTER)
    decided = comparator.decisions(time, data["v(comp)"], instants, vdd) if decide else None
    current = np.asarray(data["i(vsense)"], float)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    per_cycle = np.interp(instants + PERIOD, time, charge) - np.interp(instants, time, charge)
    sample = np.interp(instants + READ_AFTER, time, np.asarray(data["v(vs)"], float))
    return Cycles(np.asarray(shifts, float), held, decided, per_cycle, sample)


def run_cycles(header, netlist, folder, name, shifts, trim, code, vctrl, vref, vdd, decide=True, steps=STEPS):
    """One run of the deck, at the first of STEPS that passes."""
    stop = FIRST + len(shifts) * PERIOD + max(0.0, max(shifts)) + 0.3e-9
    out = f"{name}.dat"
    for step in steps:
        try:
            ngspice.run(deck(header, netlist, shifts, trim, code, vctrl, vref, stop, out, step), folder, name,
                        stop_time=stop, timeout=TIMEOUT_S)
            break
        except ngspice.StepFailure:
            if step == steps[-1]:
                raise
    try:
        time, data = measure.read_wrdata(Path(folder) / out, SIGNALS)
        cycles = read_cycles(time, data, vdd, shifts, decide)
    except ValueError as fault:
        raise ServoError(f"{name}: {fault}") from None
    (Path(folder) / out).unlink()
    return cycles


# ---------------------------------------------------------------- placement
def rising_crossing(shift_s, held_v, period=1 / OSC_HZ):
    """Shift (s) at which the held sample crosses VREF going up, and the slope there (V/s).

    The shifts cover one oscillator period, so the record wraps; exactly one
    upward crossing must lie in it."""
    shift, held = np.asarray(shift_s, float), np.asarray(held_v, float)
    if shift.ndim != 1 or shift.shape != held.shape or shift.size < 4:
        raise ServoError("the placement scan needs matching records of four points or more")
    if not (np.all(np.isfinite(shift)) and np.all(np.isfinite(held))):
        raise ServoError("the placement scan holds NaN or infinite values")
    order = np.argsort(shift)
    shift, held = shift[order], held[order]
    if np.any(np.diff(shift) <= 0) or shift[-1] - shift[0] >= period:
        raise ServoError("the placement scan's shifts must differ and span under one oscillator period")
    wrapped_shift = np.append(shift, shift[0] + period)
    wrapped_held = np.append(held, held[0])
    up = np.nonzero((wrapped_held[:-1] < 0) & (wrapped_held[1:] >= 0))[0]
    if up.size != 1:
        raise ServoError(f"the held sample crosses VREF going up {up.size} times in one period, not once")
    k = up[0]
    rise = wrapped_held[k + 1] - wrapped_held[k]
    slope = rise / (wrapped_shift[k + 1] - wrapped_shift[k])
    crossing = wrapped_shift[k] - wrapped_held[k] / slope
    # A cubic through the two points either side follows the rounded edge
    # better than the chord, where it has one root between the middle two.
    offsets = (-1, 0, 1, 2)
    times = np.array([shift[(k + o) % shift.size] + period * ((k + o) // shift.size) for o in offsets])
    values = np.array([held[(k + o) % shift.size] for o in offsets])
    scale = times[2] - times[1]
    roots = np.roots(np.polyfit((times - times[1]) / scale, values, 3))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
    if len(inside) == 1:
        crossing = times[1] + inside[0] * scale
    return float(crossing), float(slope)


def window_shifts(centre_s, slope_v_per_s, cycles=WINDOW_CYCLES, step_v=WINDOW_STEP_V):
    """Shifts that hold the sample about STEP_V apart, centred on CENTRE."""
    if not slope_v_per_s > 0:
        raise ServoError(f"the sampled slope {slope_v_per_s!r} V/s is not positive")
    spacing = step_v / slope_v_per_s
    return [centre_s + (k - (cycles - 1) / 2) * spacing for k in range(cycles)]


# ---------------------------------------------------------------- window
@dataclasses.dataclass
class Window:
    """A die's comparator threshold and its pump's charge against the held sample, at one code."""
    code: int
    threshold_v: float
    resolution_v: float
    charge_per_v: float
    balance_v: float
    slope_v_per_s: float
    shift_s: list
    held_v: list

    def shift_at(self, level_v):
        """The source's shift that holds the sample at LEVEL (V less VREF), read along the window."""
        shift, held = np.asarray(self.shift_s), np.asarray(self.held_v)
        order = np.argsort(held)
        if not held[order][0] <= level_v <= held[order][-1]:
            raise ServoError(f"{level_v * 1e3:.2f} mV lies outside the window's "
                             f"{held.min() * 1e3:.2f} to {held.max() * 1e3:.2f} mV")
        return float(np.interp(level_v, held[order], shift[order]))


def recentre(cycles):
    """None when the window's decisions hold both values, else (centre, slope) of a window one span across.

    With every decision low the threshold lies above the window, so the
    next window is centred half a span above its top, and below likewise.
    The move is read along the held sample's own line over the window."""
    decided = np.asarray(cycles.decided)
    if decided.min() == 0 and decided.max() == 1:
        return None
    shift, held = np.asarray(cycles.shift_s, float), np.asarray(cycles.held_v, float)
    if np.ptp(shift) <= 0:
        raise ServoError("the window's shifts do not spread")
    slope = float(np.polyfit(shift, held, 1)[0])
    if not slope > 0:
        raise ServoError("the held sample does not rise along the window")
    span = float(np.ptp(held))
    target = held.max() + span / 2 if decided.max() == 0 else held.min() - span / 2
    return float(shift.mean() + (target - held.mean()) / slope), slope


def window_figures(code, cycles):
    """Threshold, charge slope, balance and sampled slope of a window run at CODE."""
    held, charge = cycles.held_v, cycles.charge_c
    try:
        threshold_mv, step_mv = comparator.threshold_between(held * 1e3, cycles.decided)
    except comparator.ComparatorError as fault:
        raise ServoError(f"window at OFS {code}: {fault}") from None
    if not (np.all(np.isfinite(charge)) and charge.shape == held.shape):
        raise ServoError("the window's charges do not match its samples")
    per_volt, intercept = np.polyfit(held, charge, 1)
    if not per_volt < 0:
        raise ServoError(f"window at OFS {code}: the pump's charge does not fall as VS rises")
    threshold = threshold_mv * 1e-3
    return Window(code=int(code), threshold_v=threshold, resolution_v=step_mv * 1e-3, charge_per_v=float(per_volt),
                  balance_v=float(-intercept / per_volt),
                  slope_v_per_s=line_slope(cycles.shift_s, held),
                  shift_s=[float(value) for value in cycles.shift_s], held_v=[float(value) for value in held])


def lock_offset(held_v, charge_c, threshold_v, charge_per_v):
    """The lock point less the threshold (V), from one cycle's held sample and charge.

    The loop locks where the pump's charge is zero. Positive means the lock
    point lies above the threshold, so COMP reads high there and the servo
    steps the code up."""
    for name, value in (("held sample", held_v), ("charge", charge_c), ("threshold", threshold_v),
                        ("charge slope", charge_per_v)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ServoError(f"the {name} must be a finite number, got {value!r}")
    if not charge_per_v < 0:
        raise ServoError("the pump's charge must fall as VS rises")
    return float(held_v - charge_c / charge_per_v - threshold_v)


# ---------------------------------------------------------------- search
@dataclasses.dataclass
class Search:
    code: int
    railed: bool
    probes: list

    @property
    def steps(self):
        return len(self.probes)


def search(probe, start=OFS_MID, step_guess_v=None, low=0, high=OFS_CODES - 1, limit=MAX_PROBES):
    """The servo's balance code by its sign alone, from START.

    PROBE(code) gives the lock point less the threshold (V); its sign is what
    COMP reads, and a higher code lowers the lock point. The search keeps the
    highest code seen with the sign up and the lowest with it down, and
    ends when they are neighbours, at the one whose lock point lies nearer
    the threshold. A search that reaches LOW or HIGH with the sign unchanged
    rails.

    Inside a bracket the next code is the chord's through its ends, kept a
    code inside them, or the middle where the last chord did not halve the
    bracket. Outside one it is the
    chord's through the two probes farthest apart, or with one probe the
    step STEP_GUESS_V (volts a code), and moves past the last probe by at
    least a code, doubling each time. Neighbouring codes can differ by far
    less than the mean step at a major carry, so a chord is drawn only
    between probes SPAN_CODES or more apart."""
    for name, value in (("start", start), ("low", low), ("high", high)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ServoError(f"{name} {value!r} is not an integer")
    if not low <= start <= high:
        raise ServoError(f"start code {start} lies outside {low} to {high}")
    seen = {}
    order = []

    def take(code):
        value = probe(code)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ServoError(f"the probe at OFS {code} gave {value!r}")
        seen[code] = float(value)
        order.append((code, float(value)))

    def chord(first, second):
        if abs(second - first) < SPAN_CODES or seen[first] == seen[second]:
            return None
        return first - seen[first] * (second - first) / (seen[second] - seen[first])

    take(start)
    stride, chorded, last_width = 1, False, high - low + 1
    while True:
        up = [code for code, value in seen.items() if value > 0]
        down = [code for code, value in seen.items() if value <= 0]
        below = max(up) if up else None
        above = min(down) if down else None
        if below is not None and above is not None and above - below == 1:
            code = below if abs(seen[below]) < abs(seen[above]) else above
            return Search(code, False, order)
        if above is None and below == high:
            return Search(high, True, order)
        if below is None and above == low:
            return Search(low, True, order)
        if len(order) >= limit:
            raise ServoError(f"no balance after {limit} probes: {order}")

        if below is not None and above is not None:
            width = above - below
            estimate = chord(below, above)
            if estimate is None or (chorded and 2 * width > last_width):
                code, chorded = (below + above) // 2, False
            else:
                code, chorded = int(min(max(round(estimate), below + 1), above - 1)), True
            last_width = width
        else:
            last = order[-1][0]
            codes = sorted(seen)
            estimate = chord(codes[0], codes[-1]) if len(codes) >= 2 else None
            if estimate is None and step_guess_v and step_guess_v > 0:
                estimate = last + seen[last] / step_guess_v
            if above is None:
                target = below + stride if estimate is None else max(round(estimate), below + stride)
                code = int(min(high, target))
            else:
                target = above - stride if estimate is None else min(round(estimate), above - stride)
                code = int(max(low, target))
            stride *= 2
        take(code)


# ---------------------------------------------------------------- one die
@dataclasses.dataclass
class DieResult:
    code: int
    railed: bool
    probes: list
    window: Window
    slope_v_per_s: float


def balance_die(header, netlist, folder, centre_s, slope_guess, trim, vctrl, vref, vdd, start=OFS_MID,
                step_guess_v=None, log=None):
    """A die's window at START, then the servo's search, each probe a short run held at the threshold.

    Returns the code, the probes and the sampled slope at the lock point."""
    folder = detector.prepare(folder)
    window = None
    for attempt in range(WINDOW_ATTEMPTS):
        shifts = window_shifts(centre_s, slope_guess)
        cycles = run_cycles(header, netlist, folder, f"window{attempt}", [shifts[0]] * WINDOW_SETTLE + shifts, trim,
                            start, vctrl, vref, vdd)
        kept = Cycles(cycles.shift_s[WINDOW_SETTLE:], cycles.held_v[WINDOW_SETTLE:], cycles.decided[WINDOW_SETTLE:],
                      cycles.charge_c[WINDOW_SETTLE:])
        moved = recentre(kept)
        if moved is None:
            window = window_figures(start, kept)
            break
        centre_s, slope_guess = moved
        if log is not None:
            log.append(f"window {attempt}: COMP reads {set(kept.decided.tolist())} over "
                       f"{kept.held_v.min() * 1e3:.2f} to {kept.held_v.max() * 1e3:.2f} mV; moved")
    if window is None:
        raise ServoError(f"no window of {WINDOW_ATTEMPTS} brackets the comparator's threshold")
    place = window.shift_at(window.threshold_v)

    def probe(code):
        if code == start:
            return window.balance_v - window.threshold_v
        read = run_cycles(header, netlist, folder, f"probe{code:03d}", [place] * (PROBE_SETTLE + 1), trim, code,
                          vctrl, vref, vdd, decide=False)
        value = lock_offset(float(read.held_v[-1]), float(read.charge_c[-1]), window.threshold_v,
                            window.charge_per_v)
        if log is not None:
            log.append(f"OFS {code}: held {read.held_v[-1] * 1e3:.3f} mV, charge {read.charge_c[-1] * 1e15:.4f} fC, "
                       f"lock point {value * 1e3:+.3f} mV from the threshold")
        return value

    found = search(probe, start, step_guess_v)
    return DieResult(code=found.code, railed=found.railed, probes=found.probes, window=window,
                     slope_v_per_s=window.slope_v_per_s)


def placement(header, netlist, folder, trim, vctrl, vref, vdd):
    """Shift and sampled slope where the nominal die's held sample crosses VREF on the rising edge."""
    folder = detector.prepare(folder)
    period = 1 / OSC_HZ
    shifts = [k * period / SCAN_CYCLES for k in range(SCAN_CYCLES)]
    # Each shift is held for two cycles and the second read, because the
    # comparator's input switch carries about a quarter of the last
    # cycle's sample into the next, and the scan's steps are large.
    doubled = [shift for shift in shifts for _ in range(2)]
    cycles = run_cycles(header, netlist, folder, "placement", [shifts[0]] * SCAN_SETTLE + doubled, trim, OFS_MID,
                        vctrl, vref, vdd, decide=False)
    return rising_crossing(cycles.shift_s[SCAN_SETTLE + 1::2], cycles.held_v[SCAN_SETTLE + 1::2])


def slope_run(header, netlist, folder, name, centre_s, code, trim, vctrl, vref, vdd):
    """S (V/s) from a line through SLOPE_POINTS held samples SLOPE_SPACING apart about CENTRE, at CODE.

    The run takes a 1 ps step, because at 3 ps the sampling instant moves
    against the time grid from one shift to the next and the held sample
    scatters by a few mV about its edge, a tenth of the slope over a window.
    The shifts rise by equal steps, so that the comparator's input switch,
    which shares VS with the last sample, lags every point alike. The slope
    is read on VS itself, because a seed's VREF starts at the nominal die's
    level and still moves by a few mV over the first cycles."""
    folder = detector.prepare(folder)
    shifts = [centre_s + (k - (SLOPE_POINTS - 1) / 2) * SLOPE_SPACING for k in range(SLOPE_POINTS)]
    cycles = run_cycles(header, netlist, folder, name, [shifts[0]] * SLOPE_SETTLE + shifts, trim, code, vctrl, vref,
                        vdd, decide=False, steps=(SLOPE_STEP,))
    return line_slope(cycles.shift_s[SLOPE_SETTLE:], cycles.sample_v[SLOPE_SETTLE:])


def line_slope(shift_s, held_v):
    """Slope (V/s) of a least-squares line through the held samples, which must rise along the shifts."""
    shift, held = np.asarray(shift_s, float), np.asarray(held_v, float)
    if shift.ndim != 1 or shift.shape != held.shape or shift.size < 3:
        raise ServoError("a slope needs matching records of three points or more")
    if not (np.all(np.isfinite(shift)) and np.all(np.isfinite(held))) or np.ptp(shift) <= 0:
        raise ServoError("the slope's record holds NaN or infinite values or a single shift")
    slope = float(np.polyfit(shift, held, 1)[0])
    if not slope > 0:
        raise ServoError("the held sample does not rise along the shifts, so it is not the edge the loop locks on")
    return slope


def lock_shift(window, level):
    """The shift (s) that holds the sample near LEVEL, along the window's own line beyond its ends."""
    return window.shift_at(window.threshold_v) + (level - window.threshold_v) / window.slope_v_per_s


def slope_at_lock(header, netlist, folder, die, trim, vctrl, vref, vdd):
    """The lock point (V less VREF) at the die's code and the sampled slope there (V/s)."""
    lock = die.window.threshold_v + dict(die.probes)[die.code]
    slope = slope_run(header, netlist, folder, "slope", lock_shift(die.window, lock), die.code, trim, vctrl, vref,
                      vdd)
    return lock, slope


# ---------------------------------------------------------------- pump at DC
def pump_deck_at(header, netlist, vctrl, vdd, code, nodeset=None):
    """The gm sweeps of the detector bench's pump DC deck, with OFS held at CODE.

    The deck's later sweeps (every OFS code, the helpers and the nudge) are
    left out, because they cost three times the gm sweeps and a seed needs
    only its gm."""
    ofs_bits(code)
    text = detector.pump_deck(header, netlist, vctrl, vdd, nodeset)
    held = re.compile(r"(?m)^(Vocode\s+ocode\s+0\s+)\S+\s*$")
    last = "wrdata gm_15.dat i(vctl)\n"
    if len(held.findall(text)) != 1 or text.count(last) != 1 or text.count(".control\n") != 1:
        raise ServoError("the pump DC deck no longer holds its OFS code on Vocode and its gm sweeps in one block")
    text = held.sub(lambda found: f"{found.group(1)}{int(code)}", text)
    return text[:text.index(last) + len(last)] + ".endc\n.end\n"


def pump_gm(header, netlist, folder, vctrl, vdd, code):
    """The pump's gm (S) at each of the 16 trim codes, at OFS CODE, from the pump DC deck.

    The sweeps start from the pump deck's own operating point, and run
    again unseeded where that meets a singular matrix, as the detector
    bench's pump run does."""
    folder = detector.prepare(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    start = detector.operating_point(detector.run_op(header, netlist, folder, vctrl, vdd))
    detector.run_seeded(lambda nodeset: pump_deck_at(header, netlist, vctrl, vdd, code, nodeset), start, folder,
                        "pump_dc")
    vs = detector.sweep_points(*detector.VS_SWEEP)
    gm = []
    for trim in range(16):
        current = detector.read_blocks(Path(folder) / f"gm_{trim:02d}.dat", vs[::-1], 1)[0]
        gm.append(detector.transconductance(vs, current[::-1])[0])
    return gm


# ---------------------------------------------------------------- loop over the seeds
def charge_scale(gm_die_s, gm_nominal_s, slope_die, slope_nominal):
    """The die's charge slope over the nominal fit's: its pump gm times its sampled slope, each against nominal."""
    values = (gm_die_s, gm_nominal_s, slope_die, slope_nominal)
    if any(isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0
           for value in values):
        raise ServoError(f"gm and slopes must be positive finite numbers, got {values!r}")
    return float(gm_die_s / gm_nominal_s * slope_die / slope_nominal)


def seed_span(results):
    """Least and greatest bandwidth (MHz) and greatest peaking (dB) over every seed and N.

    RESULTS maps seed to {N: {"bw_mhz", "peaking_db"}}. Returns three
    (value, seed, N), the first seed and N in order on a tie."""
    if not results:
        raise ServoError("no seed's loop figures to pick from")
    rows = []
    for seed in sorted(results):
        loops = results[seed]
        if not loops:
            raise ServoError(f"seed {seed} has no loop figures")
        for ndiv in sorted(loops):
            try:
                bandwidth, peaking = float(loops[ndiv]["bw_mhz"]), float(loops[ndiv]["peaking_db"])
            except (KeyError, TypeError, ValueError):
                raise ServoError(f"seed {seed} at N = {ndiv} has no bandwidth or peaking") from None
            if not (math.isfinite(bandwidth) and math.isfinite(peaking)) or bandwidth <= 0:
                raise ServoError(f"seed {seed} at N = {ndiv}: bandwidth {bandwidth!r} MHz, peaking {peaking!r} dB")
            rows.append((seed, ndiv, bandwidth, peaking))
    least = min(rows, key=lambda row: row[2])
    most = max(rows, key=lambda row: row[2])
    peak = max(rows, key=lambda row: row[3])
    return (least[2], least[0], least[1]), (most[2], most[0], most[1]), (peak[3], peak[0], peak[1])
