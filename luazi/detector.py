# ----------------------------------------------------------------------
# detector.py  sub-sampling detector and pump block benches
# ----------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from . import measure, ngspice

# ---------------------------------------------------------------- plan
REFERENCE_HZ  = 250e6
PERIOD        = 1 / REFERENCE_HZ
OSC_HZ        = 6.0e9
SETTLE_CYCLES = 2
DENSE_OFFSETS = (10e-12, -39.5e-12, 12)
COARSE_STEP   = 25e-12
SWEEP_TRIM    = 8
EDGE          = 30e-12
# The ring starts from uic and its frequency still falls for about 20
# cycles, so the first sampling instant waits for it (design notes,
# section 5.13), and the free run that places the offsets ends after three.
FIRST_SAMPLE  = 6e-9
FREE_CYCLES   = 3
FREE_FIT_FROM = 5e-9
FREE_ATTEMPTS = 4
FREE_ERROR_HZ = 2e6
STEPS         = (3e-12, 2e-12, 1.5e-12)
HOLD_READ     = 0.5e-9
SLOPE_SPAN    = 12e-12
SLOPE_POINTS  = 25
PEAK_STEP     = 0.5e-12
PEAK_GAP      = 0.2
TAP_LOAD      = 45e-15
VS_SWEEP      = (0.05, 0.65, 0.005)
C1_SWEEP      = (0.0, 1.0, 0.01)
HELPER_RANGE  = (0.10, 0.55)
NUDGE_SWEEP   = (0.10, 0.55, 0.01)
NUDGE_RANGE   = (0.15, 0.50)
NUDGE_IDLE    = 0.01
OFS_MID       = 128
OFS_CODES     = 256
OFS_GRID      = (0.05, 0.65, 0.03)
OFS_RETURN    = 15
# The beat run lowers the balance by about a 3 sigma die's offset, and steps
# 5.2 ps a cycle at 6.0 GHz, a ring 7.8 MHz slow, the helper's hand-over bound.
BEAT_OFS      = 200
BEAT_CYCLES   = 32
BEAT_SETTLE   = 2
TIMEOUT_S     = 900

SIGNALS     = ["v(sck)", "v(osc_s)", "v(vs)", "i(vsense)", "v(pulse)"]
SPICEINIT   = ("set num_threads=1\n"
               "set ng_nomodcheck\n"
               "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")


class DetectorError(ngspice.SimulationError):
    pass


def prepare(folder):
    """Make FOLDER, with a start-up file when ngspice is run outside the sign-off tool."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Under sign-off SPICE_USERINIT_DIR names the tool's own start-up file,
    # which a local one would shadow.
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def bit_source(name, node, value, bit):
    """A B source that drives NODE to VDD when bit BIT of the integer VALUE (an expression) is set."""
    return (f"{name:<6} {node:<5} 0 V = {{vdd}} * (floor(({value} + 0.5) / {2 ** bit}) - "
            f"2 * floor(({value} + 0.5) / {2 ** (bit + 1)}))")


def trim_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise DetectorError(f"trim code {code!r} is not an integer from 0 to 15")
    return [(int(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


# ---------------------------------------------------------------- characteristic

@dataclasses.dataclass
class Characteristic:
    """Charge per reference cycle against the oscillator's timing offset, at one trim code.

    Offsets are the oscillator's rising crossing less the sampling instant,
    positive when the oscillator is late, over one oscillator period."""
    offset_s: list
    charge_c: list
    held_v: list
    trim: int
    oscillator_hz: float
    pulse_s: float
    pulse_delay_s: float

    def arrays(self):
        return np.asarray(self.offset_s, float), np.asarray(self.charge_c, float), np.asarray(self.held_v, float)

    @property
    def zero_offset_s(self):
        offset, charge, _ = self.arrays()
        return zero_crossing(offset, charge, 1 / self.oscillator_hz)

    @property
    def charge_slope(self):
        """dQ/d(offset) at the zero-charge offset, C/s."""
        offset, charge, _ = self.arrays()
        return local_slope(offset, charge, self.zero_offset_s, 1 / self.oscillator_hz)

    @property
    def sampled_slope(self):
        """S, the held sample's slope at the zero-charge offset, V/s (magnitude)."""
        offset, _, held = self.arrays()
        return -local_slope(offset, held, self.zero_offset_s, 1 / self.oscillator_hz)

    @property
    def steepest(self):
        """(offset, dQ/d(offset)) of the characteristic's largest slope, read as charge_slope is, (s, C/s)."""
        offset, charge, _ = self.arrays()
        return steepest(offset, charge, 1 / self.oscillator_hz, also=self.zero_offset_s)

    @property
    def gain_ratio(self):
        """Charge slope at the zero-charge offset over the characteristic's largest slope."""
        return self.charge_slope / self.steepest[1]

    @property
    def sampled_ratio(self):
        """The held sample's slope at the zero-charge offset over its largest slope, without the pump."""
        offset, _, held = self.arrays()
        _, peak = steepest(offset, -held, 1 / self.oscillator_hz, also=self.zero_offset_s)
        return self.sampled_slope / peak

    @property
    def gm(self):
        """Effective transconductance, so that dQ/d(offset) = S gm tau."""
        return self.charge_slope / (self.sampled_slope * self.pulse_s)

    @property
    def saturation_c(self):
        _, charge, _ = self.arrays()
        return float(charge.min()), float(charge.max())


def _periodic(offset, values, period):
    """Sort by offset and wrap, so that the record can be read across its ends."""
    offset = np.asarray(offset, float)
    values = np.asarray(values, float)
    if offset.ndim != 1 or offset.size != values.size:
        raise DetectorError("offsets and values must be matching 1-D records")
    if offset.size < 4:
        raise DetectorError(f"a characteristic needs at least 4 points, got {offset.size}")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(values))):
        raise DetectorError("the characteristic holds NaN or infinite values")
    if not period > 0:
        raise DetectorError(f"oscillator period {period!r} is not positive")
    order = np.argsort(offset)
    offset, values = offset[order], values[order]
    if np.any(np.diff(offset) <= 0):
        raise DetectorError("two points of the characteristic share one offset")
    if offset[-1] - offset[0] >= period:
        raise DetectorError("the offsets span more than one oscillator period")
    return offset, values


def zero_crossing(offset, charge, period):
    """Offset at which the charge crosses zero going up with the offset.

    The record is periodic, so there is one rising and one falling zero; the
    loop locks on the rising one, where a late oscillator gains charge."""
    offset, charge = _periodic(offset, charge, period)
    wrapped_offset = np.append(offset, offset[0] + period)
    wrapped_charge = np.append(charge, charge[0])
    rising = np.nonzero((wrapped_charge[:-1] < 0) & (wrapped_charge[1:] >= 0))[0]
    if rising.size != 1:
        raise DetectorError(f"the charge crosses zero going up {rising.size} times in one period, not once")
    k = rising[0]
    q0, q1 = wrapped_charge[k], wrapped_charge[k + 1]
    t0, t1 = wrapped_offset[k], wrapped_offset[k + 1]
    zero = t0 - q0 * (t1 - t0) / (q1 - q0)
    return float((zero - offset[0]) % period + offset[0])


def local_slope(offset, values, at, period, span=SLOPE_SPAN):
    """Slope of VALUES over OFFSET within SPAN of AT, across the period's wrap.

    The record is read by linear interpolation at evenly spaced points over
    the whole window and a line fitted to them. Both curves bend within a
    few ps of the zero, and a fit to the measured points alone moved by 4%
    as one of them crossed the window's edge. The record must reach past
    both edges of the window, each within SPAN of it, and hold two points
    inside the window on each side of AT."""
    offset, values = _periodic(offset, values, period)
    distance, values = _centred(offset, values, at, period)
    inside_below = np.count_nonzero((distance < 0) & (distance >= -span))
    inside_above = np.count_nonzero((distance >= 0) & (distance <= span))
    below = distance[distance <= -span]
    above = distance[distance >= span]
    if inside_below < 2 or inside_above < 2 or not below.size or not above.size or \
            below.max() < -2 * span or above.min() > 2 * span:
        raise DetectorError(f"too few points about {at * 1e12:.2f} ps to read a slope within "
                            f"{span * 1e12:g} ps of it")
    return _window_slope(distance, values, span)


def steepest(offset, values, period, span=SLOPE_SPAN, also=None):
    """(centre, slope) of the largest slope of VALUES over OFFSET, each read as local_slope's line over SPAN
    either side.

    The centres step PEAK_STEP around the whole period, with ALSO added, so
    that the peak is never below the slope read at ALSO. A gap between
    neighbouring points wider than PEAK_GAP of the period could hide the
    peak, and fails."""
    offset, values = _periodic(offset, values, period)
    gaps = np.diff(np.append(offset, offset[0] + period))
    if gaps.max() > PEAK_GAP * period:
        raise DetectorError(f"the characteristic has a gap of {gaps.max() * 1e12:.1f} ps, over "
                            f"{PEAK_GAP:.0%} of the oscillator period, where its peak slope could hide")
    centres = list(np.arange(offset[0], offset[0] + period, PEAK_STEP))
    if also is not None:
        centres.append(float(also))
    slopes = [_window_slope(*_centred(offset, values, at, period), span) for at in centres]
    k = int(np.argmax(slopes))
    return wrap(centres[k], period), slopes[k]


def _centred(offset, values, at, period):
    """Distances from AT, wrapped into one period about it, in order, with their values."""
    distance = (offset - at + period / 2) % period - period / 2
    order = np.argsort(distance)
    return distance[order], values[order]


def _window_slope(distance, values, span):
    grid = np.linspace(-span, span, SLOPE_POINTS)
    slope, _ = np.polyfit(grid, np.interp(grid, distance, values), 1)
    return float(slope)


def cycle_figures(time, data, vdd, oscillator_hz, after=0.0):
    """Offset, charge and held sample of every reference cycle of a sweep run.

    Each cycle runs from one sampling instant (SCK falling after AFTER) for
    one reference period, and the last cycle is read only if the record
    reaches its end."""
    time = np.asarray(time, float)
    samples = measure.crossings(time, data["v(sck)"], vdd / 2, "fall")
    samples = samples[samples > after]
    rises = measure.crossings(time, data["v(osc_s)"], vdd / 2, "rise")
    if samples.size == 0:
        raise DetectorError("SCK never fell, no sampling instant")
    samples = samples[samples + PERIOD <= time[-1] * (1 + 1e-9)]
    if samples.size == 0:
        raise DetectorError("no whole reference cycle after the first sampling instant")
    offsets = measure.phase_errors(samples, rises)
    if np.any(np.abs(offsets) > 0.6 / oscillator_hz):
        raise DetectorError("an oscillator edge is missing near a sampling instant")

    current = np.asarray(data["i(vsense)"], float)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    per_cycle = np.interp(samples + PERIOD, time, charge) - np.interp(samples, time, charge)
    held = np.interp(samples + HOLD_READ, time, data["v(vs)"])

    pulse_up = measure.crossings(time, data["v(pulse)"], vdd / 2, "rise")
    pulse_down = measure.crossings(time, data["v(pulse)"], vdd / 2, "fall")
    widths, delays = [], []
    for start in pulse_up:
        after = pulse_down[pulse_down > start]
        if after.size:
            widths.append(after[0] - start)
        before = samples[samples <= start]
        if before.size and start - before[-1] < PERIOD / 2:
            delays.append(start - before[-1])
    if not widths or not delays:
        raise DetectorError("PULSE never rose and fell after a sampling instant")
    return samples, offsets, per_cycle, held, float(np.median(widths)), float(np.median(delays))


# ---------------------------------------------------------------- sweep deck

def reference_pwl(shifts, vdd_text="{vdd}", first=FIRST_SAMPLE):
    """A 30 ps edge source whose rising edges, one a reference cycle from FIRST, are moved by SHIFTS."""
    points = ["0 0"]
    for k, shift in enumerate(shifts):
        rise = first + k * PERIOD + shift
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd_text}")
        points.append(f"{rise + PERIOD / 2 - EDGE / 2:.6e} {vdd_text} {rise + PERIOD / 2 + EDGE / 2:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def target_offsets(oscillator_hz):
    """Offsets to sample at: dense about the zero-charge offset, then evenly, at most COARSE_STEP apart, once
    around the oscillator period.

    The zero lies at -13 to -22 ps over the corners, and the dense points
    reach past both edges of the slope's window about it."""
    period = 1 / oscillator_hz
    start, stop, count = DENSE_OFFSETS
    dense = list(np.linspace(start, stop, count))
    rest = period - (start - stop)
    gaps = int(np.ceil(rest / COARSE_STEP))
    coarse = [stop - rest * k / gaps for k in range(1, gaps)]
    # The dense points come last, once the pump's VREF has settled from 0 V.
    return [wrap(value, period) for value in coarse + dense]


def sweep_order(targets, dense=DENSE_OFFSETS[2]):
    """The offsets run, in order, and a mask of the cycles read.

    The comparator's input switch shares VS with the charge its gate held
    from the last hold phase, so a cycle reads part of the sample before
    it. A sweep that steps 4.5 ps a cycle put the zero 0.84 ps early at ff,
    half its move when the order was reversed. In lock the sample before is
    alike, so each of the last DENSE targets is run twice and read on its
    second cycle."""
    targets = list(targets)
    if not 0 <= dense <= len(targets):
        raise DetectorError(f"{dense} dense offsets among {len(targets)} targets")
    head, tail = targets[:len(targets) - dense], targets[len(targets) - dense:]
    run = head + [value for value in tail for _ in range(2)]
    read = [True] * len(head) + [False, True] * len(tail)
    return run, np.array(read)


def wrap(value, period):
    """VALUE moved by whole periods into [-period/2, period/2)."""
    return float((value + period / 2) % period - period / 2)


def free_run_phase(time, osc, sck, vdd, first=FIRST_SAMPLE, fit_from=FREE_FIT_FROM):
    """The free-running ring's frequency and edge grid, and the reference path's delay.

    Returns (frequency, anchor, delay): rising crossings of OSC_S lie at
    anchor + j / frequency, from a straight-line fit to those after
    FIT_FROM, and each sampling instant lies DELAY after its source edge."""
    rises = measure.crossings(time, osc, vdd / 2, "rise")
    rises = rises[rises > fit_from]
    if rises.size < 20:
        raise DetectorError(f"the ring gave {rises.size} rising crossings after {fit_from:.3g} s, too few to fit")
    index = np.arange(rises.size)
    period, anchor = np.polyfit(index, rises, 1)
    residual = rises - (anchor + period * index)
    if np.max(np.abs(residual)) > 0.05 * period:
        raise DetectorError(f"the ring's edges stray {np.max(np.abs(residual)) * 1e12:.2f} ps from a steady period")
    samples = measure.crossings(time, sck, vdd / 2, "fall")
    samples = samples[samples > first - PERIOD / 4]
    if samples.size == 0:
        raise DetectorError("SCK never fell in the free run")
    edges = first + PERIOD * np.round((samples - first) / PERIOD)
    delay = float(np.median(samples - edges))
    if not 0 < delay < PERIOD / 4:
        raise DetectorError(f"the reference path's delay of {delay * 1e12:.1f} ps is not believable")
    return 1 / period, float(anchor), delay


def placed_shifts(targets, frequency, anchor, delay, first=FIRST_SAMPLE, settle=SETTLE_CYCLES):
    """Source shifts that put each kept sampling instant TARGETS away from the ring's predicted crossing.

    The offset is the crossing less the instant, so moving the instant later
    by a shift lowers the offset by as much. The first SETTLE cycles are
    not shifted."""
    period = 1 / frequency
    shifts = [0.0] * settle
    for k, target in enumerate(targets, start=settle):
        instant = first + k * PERIOD + delay
        free = wrap(anchor - instant, period)
        shifts.append(wrap(free - target, period))
    return shifts


def ofs_bits(code):
    """OFS[7:0] as rail nodes, most significant bit first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < OFS_CODES:
        raise DetectorError(f"OFS code {code!r} is not an integer from 0 to {OFS_CODES - 1}")
    return " ".join("vip" if (int(code) >> bit) & 1 else "0" for bit in range(7, -1, -1))


def sweep_deck(header, netlist, shifts, trim, band, vctrl, stop, out, step=STEPS[0], comparator=True,
               ofs=OFS_MID):
    """Refbuf, sampler and pump sampling the ring's own OSC_S, the ring held at VCTRL in BAND.

    COMPARATOR strobes the comparator every cycle, as in PHASE_LOCK;
    without it the comparator is idle, as in integer LOCKED."""
    trim_nodes = " ".join("vip" if bit else "0" for bit in trim_bits(trim))
    ofs_nodes = ofs_bits(ofs)
    enable = "vip" if comparator else "0"
    band_nodes = " ".join("vip" if bit else "0" for bit in trim_bits(band))
    return f"""luazi-clock detector sweep, band {band}, trim {trim}
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges, one kit inverter as the real driver; the source's rising
* edge is REF's falling edge, which is the sampling instant
Vsrc   src 0 {reference_pwl(shifts)}
Xref   0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- ring
* The ring runs free in its band, and OSC_S is its own isolation inverter.
* A copy of the filter, started at VCTRL, holds its control, and the
* prescaler and output buffer load its other taps. A kit inverter stands for
* the input of the clock-tree root on PRE, as on REFO.
Xring  vip 0 vring {band_nodes} vip osc_s osc_d osc_o ring
Xpre   vip 0 osc_d pre prescaler
Xobuf  vip 0 osc_o clkout outbuf
Xpreld 0 vbench pre preroot INVx1_ASAP7_75t_R
Rr     vring c1r {{2k*rscale}}
C1r    c1r   0   {{100p*cscale}}
C2r    vring 0   {{2p*cscale}}

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xrefb  vip 0 ref sck sckb pulse refo refbuf
Xsamp  vip 0 osc_s sck sckb vs sampler
Xpump  vip 0 vbn vbp vs pulse vip {trim_nodes} 0 0 0 0 {ofs_nodes} vp c1top vref pump
Xcomp  vip 0 vs vref sck sckb {enable} comp comparator
Xload  0 vbench refo refq INVx1_ASAP7_75t_R
Xcmpld 0 vbench comp compq INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- filter as the pump's load
* C1 holds VCTRL within a few mV, and the zero-volt source reads the charge
Vsense vp    vctrl 0
Rz     vctrl c1top {{2k*rscale}}
C1     c1top 0     {{100p*cscale}}
C2     vctrl 0     {{2p*cscale}}

* The sampler's shorted dummy leaves a singular node in the operating point,
* and a ring has none that converges, so the run starts from these nodes
* with every other node at 0 V.
.ic v(c1top)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(vp)={vctrl:.5f} v(c1r)={vctrl:.5f} v(vring)={vctrl:.5f} v(xring.tap1)=0
""" + ngspice.transient(step, stop, SIGNALS, out)


def _run_steps(make_deck, folder, name, stop):
    """Run at the first of STEPS that passes: ASAP7's 128-fin inverters can stop a run with
    'timestep too small' at one step and pass at a smaller one."""
    for step in STEPS:
        try:
            ngspice.run(make_deck(step), folder, name, stop_time=stop, timeout=TIMEOUT_S)
            return step
        except ngspice.StepFailure:
            if step == STEPS[-1]:
                raise
    raise DetectorError("no step to run")


def free_run(header, netlist, folder, name, vdd, band, vctrl, trim, target_hz, kv_hz_per_v, comparator,
             ofs=OFS_MID):
    """(VCTRL, frequency, anchor, delay, step) of the sweep deck run unshifted, free_run_phase's figures.

    With TARGET_HZ and KV_HZ_PER_V, VCTRL is moved by secant steps until the
    free ring runs within FREE_ERROR_HZ of the target."""
    free_stop = FIRST_SAMPLE + FREE_CYCLES * PERIOD
    free_out = f"{name}_free.dat"
    free_shifts = [0.0] * (FREE_CYCLES + 1)
    tried = []
    for attempt in range(FREE_ATTEMPTS):
        step = _run_steps(lambda step: sweep_deck(header, netlist, free_shifts, trim, band, vctrl, free_stop,
                                                  free_out, step, comparator, ofs),
                          folder, f"{name}_free", free_stop)
        try:
            time, data = measure.read_wrdata(folder / free_out, SIGNALS)
            frequency, anchor, delay = free_run_phase(time, data["v(osc_s)"], data["v(sck)"], vdd)
        except ValueError as fault:
            raise DetectorError(f"{name}_free: {fault}") from None
        (folder / free_out).unlink()
        tried.append((vctrl, frequency))
        if target_hz is None or abs(frequency - target_hz) <= FREE_ERROR_HZ:
            return vctrl, frequency, anchor, delay, step
        if len(tried) == 1:
            if not kv_hz_per_v or kv_hz_per_v <= 0:
                raise DetectorError(f"a target of {target_hz / 1e9:g} GHz needs a positive Kv, got {kv_hz_per_v!r}")
            slope = kv_hz_per_v
        else:
            (v0, f0), (v1, f1) = tried[-2], tried[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 and f1 != f0 else kv_hz_per_v
        vctrl = vctrl + (target_hz - frequency) / slope
    raise DetectorError(f"{name}_free: no VCTRL within {FREE_ERROR_HZ / 1e6:g} MHz of "
                        f"{target_hz / 1e9:g} GHz in band {band}: {tried}")


def placed_run(make_deck, folder, name, vdd, frequency, cycles, step):
    """Offsets, charges, held samples, pulse width and delay of every cycle of a run of CYCLES placed edges.

    MAKE_DECK(step, stop, out) gives the deck. The free run's STEP is kept,
    or a smaller one of STEPS after 'timestep too small', because the ring's
    simulated frequency moves with the step."""
    # A late shift and the path delay put the last instant up to about 0.2 ns past its source edge.
    stop = FIRST_SAMPLE + cycles * PERIOD + 0.3e-9
    out = f"{name}.dat"
    steps = [value for value in STEPS if value <= step]
    for value in steps:
        try:
            ngspice.run(make_deck(value, stop, out), folder, name, stop_time=stop, timeout=TIMEOUT_S)
            break
        except ngspice.StepFailure:
            if value == steps[-1]:
                raise
    try:
        time, data = measure.read_wrdata(folder / out, SIGNALS)
        # From every node at 0 V, SCK can cross VDD/2 and back within the first
        # ps at some corners, long before the reference's first edge.
        _, offsets, charges, held, width, pulse_delay = cycle_figures(time, data, vdd, frequency,
                                                                      after=FIRST_SAMPLE - PERIOD / 4)
    except ValueError as fault:
        raise DetectorError(f"{name}: {fault}") from None
    (folder / out).unlink()
    return offsets, charges, held, width, pulse_delay


def sweep(header, netlist, folder, vdd, band, vctrl, trim=SWEEP_TRIM, target_hz=None, kv_hz_per_v=None,
          comparator=True):
    """The characteristic at one trim code, the sampler on the ring's own OSC_S in BAND at VCTRL.

    A free run of the same deck, unshifted, gives the ring's edge grid, and
    the sweep then moves each reference edge so that its sampling instant
    lands on a chosen offset. The offsets are read back from the sweep itself.
    With TARGET_HZ and KV_HZ_PER_V, VCTRL is first moved by secant steps
    until the free ring runs within FREE_ERROR_HZ of the target. COMPARATOR
    is sweep_deck's."""
    folder = prepare(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    name = f"detector_t{trim:02d}"
    vctrl, frequency, anchor, delay, step = free_run(header, netlist, folder, name, vdd, band, vctrl, trim,
                                                     target_hz, kv_hz_per_v, comparator)

    targets = target_offsets(frequency)
    # An idle comparator holds no sample over, so each target runs once.
    run, read = sweep_order(targets, dense=DENSE_OFFSETS[2] if comparator else 0)
    shifts = placed_shifts(run, frequency, anchor, delay)
    offsets, charges, held, width, pulse_delay = placed_run(
        lambda value, stop, out: sweep_deck(header, netlist, shifts, trim, band, vctrl, stop, out, value, comparator),
        folder, name, vdd, frequency, len(shifts), step)

    offsets, charges, held = (values[SETTLE_CYCLES:] for values in (offsets, charges, held))
    if offsets.size != len(run):
        raise DetectorError(f"{name}: {offsets.size} cycles read, {len(run)} expected")
    offsets, charges, held = offsets[read], charges[read], held[read]
    period = 1 / frequency
    misses = [wrap(got - want, period) for got, want in zip(offsets, targets)]
    lines = [f"# band {band}, VCTRL {vctrl:.5f} V, ring {frequency / 1e9:.5f} GHz", "target_ps,offset_ps,miss_ps"] + [f"{want * 1e12:.3f},{got * 1e12:.3f},{miss * 1e12:.3f}"
                                               for want, got, miss in zip(targets, offsets, misses)]
    (folder / f"{name}_offsets.csv").write_text("\n".join(lines) + "\n")
    return Characteristic(offset_s=offsets.tolist(), charge_c=charges.tolist(), held_v=held.tolist(),
                          trim=trim, oscillator_hz=frequency, pulse_s=width, pulse_delay_s=pulse_delay)


# ---------------------------------------------------------------- beat
@dataclasses.dataclass
class Beat:
    """Charge of each reference cycle over one whole beat of the ring against the reference, at OFS."""
    offset_s: list
    charge_c: list
    oscillator_hz: float
    trim: int
    ofs: int

    @property
    def mean_charge_c(self):
        return float(np.mean(self.charge_c))


def beat_targets(period, cycles=BEAT_CYCLES, start=0.0):
    """Offsets one beat visits: CYCLES evenly over PERIOD from START, later each cycle, as a slow ring."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 4:
        raise DetectorError(f"a beat needs at least 4 cycles, got {cycles!r}")
    return [wrap(start + period * k / cycles, period) for k in range(cycles)]


def check_beat(offsets, period, cycles):
    """Raise unless OFFSETS visit the whole period, no two neighbours over twice the mean step apart."""
    offsets = np.sort((np.asarray(offsets, float) + period / 2) % period - period / 2)
    if offsets.size != cycles:
        raise DetectorError(f"the beat read {offsets.size} cycles, {cycles} expected")
    gaps = np.diff(np.append(offsets, offsets[0] + period))
    if gaps.max() > 2 * period / cycles:
        raise DetectorError(f"the beat left a gap of {gaps.max() * 1e12:.2f} ps in the oscillator period, over "
                            f"twice its step of {period / cycles * 1e12:.2f} ps")


def beat(header, netlist, folder, vdd, band, vctrl, ofs=BEAT_OFS, trim=SWEEP_TRIM, target_hz=None,
         kv_hz_per_v=None, cycles=BEAT_CYCLES):
    """The sweep deck with the comparator idle and the balance trim at OFS, the ring one beat off the reference.

    A free run places the reference edges so that the sampling instant walks
    once through the ring's period in CYCLES even steps, as a ring slow by
    the reference frequency over CYCLES does in FREQ_TRACK, after
    BEAT_SETTLE cycles at the beat's first offset."""
    folder = prepare(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    name = f"beat_o{ofs:03d}"
    vctrl, frequency, anchor, delay, step = free_run(header, netlist, folder, name, vdd, band, vctrl, trim,
                                                     target_hz, kv_hz_per_v, False, ofs)
    targets = beat_targets(1 / frequency, cycles)
    run = [targets[0]] * BEAT_SETTLE + targets
    shifts = placed_shifts(run, frequency, anchor, delay)
    offsets, charges, *_ = placed_run(
        lambda value, stop, out: sweep_deck(header, netlist, shifts, trim, band, vctrl, stop, out, value, False, ofs),
        folder, name, vdd, frequency, len(shifts), step)
    skip = SETTLE_CYCLES + BEAT_SETTLE
    if offsets.size != len(run) + SETTLE_CYCLES:
        raise DetectorError(f"{name}: {offsets.size} cycles read, {len(run) + SETTLE_CYCLES} expected")
    offsets, charges = offsets[skip:], charges[skip:]
    check_beat(offsets, 1 / frequency, cycles)
    return Beat(offset_s=offsets.tolist(), charge_c=charges.tolist(), oscillator_hz=frequency, trim=trim, ofs=ofs)


# ---------------------------------------------------------------- pump at DC

@dataclasses.dataclass
class PumpCurrents:
    """The pump's transconductance at every trim code, its helper currents into C1's top plate
    and its nudge currents into VCTRL.

    nudge_up_a is the current into VCTRL with NUP high, nudge_down_a the
    current out of it with NDN high, both magnitudes, and nudge_idle_a the
    signed current into VCTRL with both low, all with SSEN low and PULSE high.

    The ofs_ figures are the balance trim's at TRIM 8 in mV of VS: the mean
    step a code, the balance's fall from code 128 to 255 and its rise from
    128 to 0, the largest fall between adjacent codes, and the codes from
    which the balance rises to the next, which a working trim never has.
    ofs_balance_v holds the balance VS at each of the 256 codes.

    dc_current_a is the output current into VCTRL against the held input
    dc_vs_v, at TRIM 8 and OFS 128, rising in VS."""
    gm_s: list
    balance_v: list
    c1_v: list
    fup_a: list
    fdn_a: list
    nudge_v: list = None
    nudge_up_a: list = None
    nudge_down_a: list = None
    nudge_idle_a: list = None
    ofs_step_mv: float = None
    ofs_down_mv: float = None
    ofs_up_mv: float = None
    ofs_largest_step_mv: float = None
    ofs_rising_codes: list = None
    dc_vs_v: list = None
    dc_current_a: list = None
    ofs_balance_v: list = None

    def trim(self):
        """The balance trim's figures in trim_figures' form."""
        return {"step_mv": self.ofs_step_mv, "down_mv": self.ofs_down_mv, "up_mv": self.ofs_up_mv,
                "largest_step_mv": self.ofs_largest_step_mv, "rising_codes": self.ofs_rising_codes}

    def gm_ratio(self, trim, reference=SWEEP_TRIM):
        return self.gm_s[trim] / self.gm_s[reference]

    def unit_gm(self):
        """gm_u from a least-squares fit of gm = gm_u (8 + TRIM)."""
        codes = 8 + np.arange(16)
        gm = np.asarray(self.gm_s)
        return float(np.dot(codes, gm) / np.dot(codes, codes))

    def helper(self, c1_v):
        """FUP and FDN magnitudes (A) at C1's top-plate voltage."""
        return (float(np.interp(c1_v, self.c1_v, self.fup_a)),
                float(np.interp(c1_v, self.c1_v, self.fdn_a)))

    def check_nudge(self):
        """Raise unless the nudge curves are present, matching, finite and positive."""
        names = ("nudge_v", "nudge_up_a", "nudge_down_a", "nudge_idle_a")
        missing = [name for name in names if getattr(self, name) is None]
        if missing:
            raise DetectorError(f"the pump fit has no nudge curves ({', '.join(missing)}); "
                                f"refit the corner with the present pump deck")
        try:
            curves = [np.asarray(getattr(self, name), float) for name in names]
        except (TypeError, ValueError):
            raise DetectorError("the pump's nudge curves are not lists of numbers") from None
        vctrl = curves[0]
        if any(curve.ndim != 1 or curve.size != vctrl.size for curve in curves) or vctrl.size < 2:
            raise DetectorError("the pump's nudge curves are not matching records of two points or more")
        if not all(np.all(np.isfinite(curve)) for curve in curves):
            raise DetectorError("the pump's nudge curves hold NaN or infinite values")
        if np.any(np.diff(vctrl) <= 0):
            raise DetectorError("the pump's nudge curves do not rise in VCTRL")
        if np.any(curves[1] < 0) or np.any(curves[2] < 0) or curves[1].max() <= 0 or curves[2].max() <= 0:
            raise DetectorError("a nudge current is negative or never positive")

    def check_dc(self):
        """Raise unless the DC curve is present, finite, rising in VS and falling in current through zero."""
        if self.dc_vs_v is None or self.dc_current_a is None:
            raise DetectorError("the pump fit has no DC curve (dc_vs_v, dc_current_a); "
                                "refit the corner with the present pump deck")
        try:
            vs, current = (np.asarray(values, float) for values in (self.dc_vs_v, self.dc_current_a))
        except (TypeError, ValueError):
            raise DetectorError("the pump's DC curve is not a list of numbers") from None
        if vs.ndim != 1 or vs.shape != current.shape or vs.size < 3:
            raise DetectorError("the pump's DC curve is not two matching records of three points or more")
        if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(current))):
            raise DetectorError("the pump's DC curve holds NaN or infinite values")
        if np.any(np.diff(vs) <= 0):
            raise DetectorError("the pump's DC curve does not rise in VS")
        if not current[0] > 0 > current[-1]:
            raise DetectorError("the pump's DC current does not run from sourcing at low VS to sinking at high VS")

    def dc_current(self, vs):
        """Output current into VCTRL (A) at a held input VS, TRIM 8, held at the ends of the sweep."""
        self.check_dc()
        return float(np.interp(vs, self.dc_vs_v, self.dc_current_a))

    def nudge(self, vctrl):
        """NUP and NDN magnitudes (A) at VCTRL, held at the ends of the sweep."""
        self.check_nudge()
        return (float(np.interp(vctrl, self.nudge_v, self.nudge_up_a)),
                float(np.interp(vctrl, self.nudge_v, self.nudge_down_a)))


def operating_point(text):
    """Node voltages of a 'print all' after an op, for .nodeset: the pump's own nodes and its bias."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if "." in name or name in ("vbn", "vbp", "vref"):
            try:
                found[name] = float(value)
            except ValueError:
                raise DetectorError(f"the operating point gives {name} = {value!r}") from None
    if not any(name.startswith("xpump.") for name in found) or not {"vbn", "vbp", "vref"} <= set(found):
        raise DetectorError("the operating point printed no pump nodes or no bias")
    return found


RSHUNT_OPTION = ".option rshunt=1e9"


def nodeset_lines(voltages):
    names = sorted(voltages)
    return "\n".join(".nodeset " + " ".join(f"v({name})={voltages[name]:.6g}" for name in names[start:start + 8])
                     for start in range(0, len(names), 8))


def run_seeded(deck, start, folder, name):
    """Run DECK(nodeset) seeded from START, then unseeded, then unseeded with a shunt on every node,
    each only if the one before met a singular matrix or gave up on an operating point.

    Each cold operating point goes through gmin stepping, and about one in
    a hundred of those passed a singular matrix on an OSDI thermal or drain
    node on some mismatch seed. The seeds that met it with the nodeset ran
    clean without it and the reverse, so the second run is the other start.
    The pump's DC deck at the ss process and 0 C met it both ways, on the
    thermal node of the pump's NWS device unseeded, and ran clean unseeded
    with a 1 GOhm shunt on every node (RSHUNT_OPTION, 0.3 nA over the
    control range against the pump's microamperes), where 10 and 1000 GOhm
    still stopped on the bias node VBN, so that is the third. A figure
    always comes from a run whose log is clean."""
    failures = []
    for label, nodeset, shunt in (("seeded", start, False), ("unseeded", None, False), ("shunted", None, True)):
        text = deck(nodeset)
        if shunt:
            if text.count("\n.control") != 1:
                raise DetectorError(f"{name}: the deck has no single .control line to put the shunt before")
            text = text.replace("\n.control", f"\n{RSHUNT_OPTION}\n.control", 1)
        try:
            return ngspice.run(text, folder, name, timeout=TIMEOUT_S)
        except ngspice.SimulationError as failure:
            if not re.search(r"(?i)singular matrix|timestep too small", str(failure)):
                raise
            log = (Path(folder) / f"{name}.log").read_text()
            found = re.findall(r"(?im)^.*(?:singular matrix|timestep too small).*$", log)
            failures.append(f"{label}: {'; '.join(found[:2]) or failure}")
            (Path(folder) / f"{name}_retries.txt").write_text("\n".join(failures) + "\n")
    raise DetectorError(f"{name} failed seeded, unseeded and shunted in {folder}: " + " | ".join(failures))


def run_op(header, netlist, folder, vctrl, vdd):
    """The pump deck's operating point at VS = VCTRL, or 0.1 V above it if ngspice met a singular matrix
    or gave up there; the log text of the run that was clean."""
    failures = []
    for vs in (vctrl, vctrl + 0.1):
        try:
            return ngspice.run(pump_op_deck(header, netlist, vs, vdd, vctrl), folder, "pump_op", timeout=TIMEOUT_S)
        except ngspice.SimulationError as failure:
            if not re.search(r"(?i)singular matrix|timestep too small", str(failure)):
                raise
            failures.append(f"VS {vs:.3f} V: {failure}")
    raise DetectorError("the pump's operating point failed: " + " | ".join(failures))


def pump_op_deck(header, netlist, vctrl, vdd, held=None):
    """The pump deck's circuit with VS at VCTRL and the outputs at HELD (VCTRL when None), for one
    operating point and 'print all'."""
    deck = pump_deck(header, netlist, vctrl if held is None else held, vdd)
    deck = deck.replace(f"Vvs    vs    0 {(vctrl if held is None else held):.4f}", f"Vvs    vs    0 {vctrl:.4f}")
    return deck[:deck.index(".control")] + ".control\nop\nprint all\n.endc\n.end\n"


def pump_deck(header, netlist, vctrl, vdd, nodeset=None):
    low, high, step = VS_SWEEP
    g_low, g_high, g_step = OFS_GRID
    c_low, c_high, c_step = C1_SWEEP
    c_high = min(c_high, vdd)
    n_low, n_high, n_step = NUDGE_SWEEP
    n_high = min(n_high, vdd)
    trims = "\n".join(bit_source(f"Bt{bit}", f"t{bit}", "V(tcode)", bit) for bit in (3, 2, 1, 0))
    sweeps = "\n".join(f"alter vtcode dc = {code}\ndc vvs {high} {low} {-step}\nwrdata gm_{code:02d}.dat i(vctl)"
                        for code in range(16))
    top, back = OFS_CODES - 1, OFS_RETURN
    # min(x, top - back (x - top)), written with abs
    turn = top * (back + 1)
    code = f"((V(ocode) + {turn} - {back} * V(ocode) - abs({back + 1} * V(ocode) - {turn})) / 2)"
    offsets = "\n".join(bit_source(f"Bo{bit}", f"o{bit}", code, bit) for bit in range(7, -1, -1))
    return f"""luazi-clock pump at DC
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies and controls
Vip    vip   0 {{vdd}}
Vvs    vs    0 {vctrl:.4f}
Vpulse pulse 0 {{vdd}}
Vssen  ssen  0 {{vdd}}
Vfup   fup   0 0
Vfdn   fdn   0 0
Vnup   nup   0 0
Vndn   ndn   0 0

* ---------------------------------------------------------------- register codes
* Each code is a voltage whose binary digits drive the bits from the rails,
* so that one DC sweep steps OFS through every code from the last point's
* solution. OCODE runs up to 255 and back to 0 in steps of 15, because a
* jump from 255 to 0 between VS points sent ngspice into gmin stepping,
* which once met a singular matrix. The return pass checks the rising one.
* A walk over the trim codes in one sweep failed to converge where a code
* switched its slices at ff, so each trim code has its own sweep, from the
* top of VS, because a cold start with VS at 0.05 V, the pair's B side off,
* failed to converge too. The nudge sweeps also start at the top, because
* a start at VCTRL = 0.10 V met a singular matrix on NZS on one seed.
Vtcode tcode 0 {SWEEP_TRIM}
Vocode ocode 0 {OFS_MID}
{trims}
{offsets}

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xpump  vip 0 vbn vbp vs pulse ssen t3 t2 t1 t0 fup fdn nup ndn o7 o6 o5 o4 o3 o2 o1 o0 vctrl c1top vref pump

* ---------------------------------------------------------------- held outputs
* VCTRL and C1's top plate are held near lock, and the sources read the currents
Vctl   vctrl 0 {vctrl:.4f}
Vc1    c1top 0 {vctrl:.4f}
{nodeset_lines(nodeset) if nodeset else ""}
.control
{sweeps}
alter vtcode dc = {SWEEP_TRIM}
dc vocode 0 {ofs_points() - 1} 1 vvs {g_low} {g_high} {g_step}
wrdata ofs.dat i(vctl)
alter vtcode dc = 0
alter vpulse dc = 0
alter vfup dc = {vdd}
dc vc1 {c_low} {c_high} {c_step}
wrdata fup.dat i(vc1)
alter vfup dc = 0
alter vfdn dc = {vdd}
dc vc1 {c_low} {c_high} {c_step}
wrdata fdn.dat -i(vc1)
alter vfdn dc = 0
alter vssen dc = 0
alter vpulse dc = {vdd}
dc vctl {n_high} {n_low} {-n_step}
wrdata nudge_idle.dat i(vctl)
alter vnup dc = {vdd}
dc vctl {n_high} {n_low} {-n_step}
wrdata nudge_up.dat i(vctl)
alter vnup dc = 0
alter vndn dc = {vdd}
dc vctl {n_high} {n_low} {-n_step}
wrdata nudge_down.dat -i(vctl)
.endc
.end
"""


def sweep_points(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def read_sweep(path):
    """Two-column wrdata of one DC sweep: (swept value, vector)."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as fault:
        raise DetectorError(f"{path}: {fault}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 3:
        raise DetectorError(f"{path}: not a two-column sweep")
    if not np.all(np.isfinite(data)):
        raise DetectorError(f"{path}: NaN or infinite values")
    return data[:, 0], data[:, 1]


def read_blocks(path, inner, blocks):
    """A nested DC sweep's wrdata as BLOCKS rows, one for each outer value, of the INNER points."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as fault:
        raise DetectorError(f"{path}: {fault}") from None
    inner = np.asarray(inner, float)
    if data.ndim != 2 or data.shape != (inner.size * blocks, 2):
        raise DetectorError(f"{path}: not {blocks} sweeps of {inner.size} points in two columns")
    if not np.all(np.isfinite(data)):
        raise DetectorError(f"{path}: NaN or infinite values")
    swept = data[:, 0].reshape(blocks, inner.size)
    if not np.allclose(swept, inner, rtol=0, atol=1e-6):
        raise DetectorError(f"{path}: the swept values are not the expected points")
    return data[:, 1].reshape(blocks, inner.size)


def ofs_points():
    """Points of the OFS sweep at one VS: every code rising, then back to 0 in steps of OFS_RETURN."""
    return OFS_CODES + (OFS_CODES - 1) // OFS_RETURN


def both_passes(passes):
    """The OFS sweep's currents at codes 0 to 255, one row a VS point, from its rising pass.

    The return pass must agree with it to a quarter of a step at its codes,
    plus ngspice's relative tolerance of 1e-3 twice over, or the sweep did
    not converge."""
    passes = np.asarray(passes, float)
    if passes.ndim != 2 or passes.shape[1] != ofs_points():
        raise DetectorError(f"the OFS sweep holds {passes.shape[-1]} points a VS, not {ofs_points()}")
    rising = passes[:, :OFS_CODES]
    codes = OFS_CODES - 1 - OFS_RETURN * np.arange(1, ofs_points() - OFS_CODES + 1)
    steps = np.median(np.abs(np.diff(rising, axis=1)), axis=1)
    apart = np.abs(rising[:, codes] - passes[:, OFS_CODES:])
    allowed = steps[:, None] / 4 + 2e-3 * np.abs(rising[:, codes])
    if np.any(apart > allowed):
        row, column = np.unravel_index(np.argmax(apart / allowed), apart.shape)
        raise DetectorError(f"the OFS sweep's rising and return passes differ by {apart[row, column] * 1e9:.3f} nA "
                            f"at OFS {codes[column]} and its VS point {row}, over the "
                            f"{allowed[row, column] * 1e9:.3f} nA allowed")
    return rising


def ofs_balances(vs, currents):
    """The VS at which each row of CURRENTS (one a code, over the points VS) crosses zero.

    Every row must cross exactly once. The crossing is read from the cubic
    through the bracketing points and their outer neighbours, so that the
    steps between adjacent codes do not carry the grid's chord error."""
    vs, currents = np.asarray(vs, float), np.asarray(currents, float)
    if currents.ndim != 2 or currents.shape[1] != vs.size or vs.size < 3:
        raise DetectorError("the trim's currents are not one row of VS points a code")
    balances = []
    for code, row in enumerate(currents):
        crossing = np.nonzero(row[:-1] * row[1:] < 0)[0]
        zeros = np.nonzero(row == 0)[0]
        if crossing.size + zeros.size != 1:
            raise DetectorError(f"at OFS {code} the pump's output current crosses zero "
                                f"{crossing.size + zeros.size} times over VS {vs[0]:.3f} to {vs[-1]:.3f} V, not once")
        if zeros.size:
            balances.append(float(vs[zeros[0]]))
            continue
        k = int(crossing[0])
        linear = vs[k] - row[k] * (vs[k + 1] - vs[k]) / (row[k + 1] - row[k])
        first = min(max(k - 1, 0), vs.size - 4) if vs.size >= 4 else 0
        near = list(range(first, min(first + 4, vs.size)))
        roots = np.roots(np.polyfit(vs[near], row[near], len(near) - 1))
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= vs[k]) & (roots <= vs[k + 1])]
        balances.append(float(roots[0]) if roots.size == 1 else float(linear))
    return np.asarray(balances)


def trim_figures(balances):
    """Step, reach and largest step (mV) of the balance trim, and the codes from which it rises."""
    balances = np.asarray(balances, float)
    if balances.shape != (OFS_CODES,) or not np.all(np.isfinite(balances)):
        raise DetectorError(f"the trim needs {OFS_CODES} finite balances, one a code")
    falls = (balances[:-1] - balances[1:]) * 1e3
    return {"step_mv": float((balances[0] - balances[-1]) * 1e3 / (OFS_CODES - 1)),
            "down_mv": float((balances[OFS_MID] - balances[-1]) * 1e3),
            "up_mv": float((balances[0] - balances[OFS_MID]) * 1e3),
            "largest_step_mv": float(falls.max()),
            "rising_codes": [int(code) for code in np.nonzero(falls <= 0)[0]]}


def check_monotonic(trim):
    """Raise unless the balance falls at every code step of TRIM, as trim_figures gives it."""
    if trim["rising_codes"]:
        first = trim["rising_codes"][0]
        raise DetectorError(f"the balance trim is not monotonic: the balance rises from OFS {first} to {first + 1} "
                            f"({len(trim['rising_codes'])} code steps in all)")


def transconductance(vs, current):
    """gm (S, magnitude) and the VS at which the output current crosses zero."""
    vs, current = np.asarray(vs, float), np.asarray(current, float)
    sign = np.nonzero(np.diff(np.sign(current)) != 0)[0]
    if sign.size != 1:
        raise DetectorError(f"the pump's output current crosses zero {sign.size} times over VS, not once")
    k = sign[0]
    balance = vs[k] - current[k] * (vs[k + 1] - vs[k]) / (current[k + 1] - current[k])
    near = np.abs(vs - balance) <= 0.02
    if np.count_nonzero(near) < 3:
        raise DetectorError("too few points near the pump's balance")
    slope, _ = np.polyfit(vs[near], current[near], 1)
    return float(abs(slope)), float(balance)


def pump_currents(header, netlist, folder, vctrl, vdd, monotonic=True):
    """The pump's DC figures at VCTRL. With MONOTONIC a balance trim that rises anywhere raises."""
    folder = prepare(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    start = operating_point(run_op(header, netlist, folder, vctrl, vdd))
    run_seeded(lambda nodeset: pump_deck(header, netlist, vctrl, vdd, nodeset), start, folder, "pump_dc")
    vs = sweep_points(*VS_SWEEP)
    gm, balance, curves = [], [], []
    for code in range(16):
        current = read_blocks(folder / f"gm_{code:02d}.dat", vs[::-1], 1)[0]
        value, centre = transconductance(vs, current[::-1])
        gm.append(value)
        balance.append(centre)
        curves.append(current[::-1])
    grid = sweep_points(*OFS_GRID)
    passes = read_blocks(folder / "ofs.dat", np.arange(ofs_points()), grid.size)
    ofs_balance = ofs_balances(grid, both_passes(passes).T)
    trim = trim_figures(ofs_balance)
    if monotonic:
        check_monotonic(trim)
    c1, fup = read_sweep(folder / "fup.dat")
    c1_down, fdn = read_sweep(folder / "fdn.dat")
    if not np.allclose(c1, c1_down):
        raise DetectorError("the FUP and FDN sweeps do not share their points")
    # the helpers must source and sink over the control range; at the rails
    # they fade, and a residue of leakage the wrong way is read as zero
    inside = (c1 >= HELPER_RANGE[0]) & (c1 <= HELPER_RANGE[1])
    if not np.any(inside) or np.any(fup[inside] <= 0) or np.any(fdn[inside] <= 0):
        raise DetectorError("a helper current runs the wrong way inside the control range")

    # the nudge sweeps run down from the top of VCTRL
    nudge_v, idle = (values[::-1] for values in read_sweep(folder / "nudge_idle.dat"))
    up_v, up = (values[::-1] for values in read_sweep(folder / "nudge_up.dat"))
    down_v, down = (values[::-1] for values in read_sweep(folder / "nudge_down.dat"))
    up, down = nudge_currents(nudge_v, idle, up_v, up, down_v, down)
    pump = PumpCurrents(gm_s=gm, balance_v=balance, c1_v=c1.tolist(), fup_a=np.clip(fup, 0, None).tolist(),
                        fdn_a=np.clip(fdn, 0, None).tolist(), nudge_v=nudge_v.tolist(), nudge_up_a=up.tolist(),
                        nudge_down_a=down.tolist(), nudge_idle_a=idle.tolist(), ofs_step_mv=trim["step_mv"],
                        ofs_down_mv=trim["down_mv"], ofs_up_mv=trim["up_mv"],
                        ofs_largest_step_mv=trim["largest_step_mv"], ofs_rising_codes=trim["rising_codes"],
                        dc_vs_v=vs.tolist(), dc_current_a=curves[SWEEP_TRIM].tolist(),
                        ofs_balance_v=ofs_balance.tolist())
    pump.check_nudge()
    pump.check_dc()
    return pump


def nudge_currents(vctrl, idle, up_vctrl, up, down_vctrl, down):
    """The NUP and NDN currents over the compliance range, checked against the idle current.

    Each must run the right way at every point of NUDGE_RANGE, and the idle
    current with both low must stay under NUDGE_IDLE of the smaller of the
    two there. Returns the two curves over the whole sweep."""
    vctrl, idle, up, down = (np.asarray(values, float) for values in (vctrl, idle, up, down))
    if not (np.allclose(vctrl, up_vctrl) and np.allclose(vctrl, down_vctrl)):
        raise DetectorError("the nudge sweeps do not share their points")
    inside = (vctrl >= NUDGE_RANGE[0] - 1e-9) & (vctrl <= NUDGE_RANGE[1] + 1e-9)
    if not np.any(inside):
        raise DetectorError(f"the nudge sweep misses {NUDGE_RANGE[0]} to {NUDGE_RANGE[1]} V")
    if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise DetectorError("a nudge current runs the wrong way inside the compliance range")
    least = min(up[inside].min(), down[inside].min())
    worst = float(np.max(np.abs(idle[inside])))
    if worst > NUDGE_IDLE * least:
        raise DetectorError(f"with NUP and NDN low the nudge still puts {worst * 1e9:.2f} nA into VCTRL, "
                            f"over {NUDGE_IDLE:.0%} of its {least * 1e6:.3f} uA")
    return np.clip(up, 0, None), np.clip(down, 0, None)


# ---------------------------------------------------------------- pump over mismatch seeds
DRIFT_TEMPS = (0, 100)


def drift_deck(header, netlist, vctrl, nodeset=None):
    """VS sweeps of the pump at TRIM 8 and OFS 128 at both ends of DRIFT_TEMPS, with VREF."""
    low, high, step = VS_SWEEP
    bits = " ".join("vip" if bit else "0" for bit in trim_bits(SWEEP_TRIM))
    offsets = " ".join("vip" if (OFS_MID >> bit) & 1 else "0" for bit in range(7, -1, -1))
    sweeps = []
    # A later .options temp loses to the header's .temp, but the control
    # language's option command sets it between analyses.
    for temp in DRIFT_TEMPS:
        sweeps += [f"option temp={temp}", f"dc vvs {high} {low} {-step}",
                   f"wrdata drift_{temp}.dat i(vctl) v(vref)"]
    body = "\n".join(sweeps)
    return f"""luazi-clock pump balance against temperature
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies and controls
Vip    vip   0 {{vdd}}
Vvs    vs    0 {vctrl:.4f}
Vpulse pulse 0 {{vdd}}
Vssen  ssen  0 {{vdd}}

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xpump  vip 0 vbn vbp vs pulse ssen {bits} 0 0 0 0 {offsets} vctrl c1top vref pump
Vctl   vctrl 0 {vctrl:.4f}
Vc1    c1top 0 {vctrl:.4f}
{nodeset_lines(nodeset) if nodeset else ""}
.control
{body}
.endc
.end
"""


def balance_offsets(folder):
    """The balance less VREF (mV) at each of DRIFT_TEMPS, from drift_deck's records."""
    vs = sweep_points(*VS_SWEEP)
    found = []
    for temp in DRIFT_TEMPS:
        path = Path(folder) / f"drift_{temp}.dat"
        try:
            data = np.loadtxt(path)
        except (OSError, ValueError) as fault:
            raise DetectorError(f"{path}: {fault}") from None
        if data.ndim != 2 or data.shape != (vs.size, 4) or not np.all(np.isfinite(data)):
            raise DetectorError(f"{path}: not one sweep of {vs.size} points of current and VREF")
        if not np.allclose(data[::-1, 0], vs, rtol=0, atol=1e-6):
            raise DetectorError(f"{path}: the swept values are not the expected points")
        _, balance = transconductance(vs, data[::-1, 1])
        found.append((balance - float(np.median(data[:, 3]))) * 1e3)
    return found


def balance_drift(header, netlist, folder, vctrl, nodeset=None):
    """The balance's move relative to VREF (mV) from the first to the last of DRIFT_TEMPS."""
    folder = prepare(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    run_seeded(lambda start: drift_deck(header, netlist, vctrl, start), nodeset, folder, "pump_drift")
    cold, hot = balance_offsets(folder)
    return hot - cold


def seed_figures(offsets_mv, gm_s, trims, drifts_mv):
    """Figures of the pump over its mismatch seeds, one entry a seed in each list.

    TRIMS are trim_figures' dictionaries. The range margin is the least reach
    of any seed from code 128 to either end, less |mean| + 3 sigma of the
    seeds' offsets."""
    offsets, gm, drifts = (np.asarray(values, float) for values in (offsets_mv, gm_s, drifts_mv))
    count = offsets.size
    if count < 3 or gm.size != count or drifts.size != count or len(trims) != count:
        raise DetectorError(f"the seed figures need three seeds or more and one entry a seed in every list "
                            f"({offsets.size} offsets, {gm.size} gm, {len(trims)} trims, {drifts.size} drifts)")
    if not all(np.all(np.isfinite(values)) for values in (offsets, gm, drifts)) or np.any(gm <= 0):
        raise DetectorError("a seed's offset, gm or drift is missing, NaN or not positive")
    try:
        steps = np.asarray([trim["step_mv"] for trim in trims], float)
        largest = np.asarray([trim["largest_step_mv"] for trim in trims], float)
        reach = np.asarray([min(trim["up_mv"], trim["down_mv"]) for trim in trims], float)
        monotonic = sum(1 for trim in trims if not trim["rising_codes"])
    except (KeyError, TypeError) as fault:
        raise DetectorError(f"a seed's trim figures are incomplete: {fault}") from None
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    worst = int(np.argmax(np.abs(drifts)))
    return {"pump_offset_mean_mv": mean,
            "pump_offset_sigma_mv": sigma,
            "gm_sigma_pct": float(gm.std(ddof=1) / gm.mean() * 100),
            "ofs_step_mv": float(steps.mean()),
            "ofs_largest_step_mv": float(largest.max()),
            "ofs_monotonic_seeds": monotonic,
            "ofs_reach_mv": float(reach.min()),
            "ofs_range_margin_mv": float(reach.min() - (abs(mean) + 3 * sigma)),
            "drift_mean_mv": float(drifts.mean()),
            "drift_worst_mv": float(drifts[worst])}
