# ----------------------------------------------------------------------
# detector.py  sub-sampling detector and pump block benches
# ----------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

import numpy as np

from . import measure, ngspice

# ---------------------------------------------------------------- plan
REFERENCE_HZ  = 250e6
PERIOD        = 1 / REFERENCE_HZ
OSC_HZ        = 6.0e9
SETTLE_CYCLES = 2
DENSE_SHIFTS  = (-12e-12, -52.5e-12, 10)
COARSE_STEP   = 25e-12
SWEEP_TRIM    = 8
EDGE          = 30e-12
FIRST_SAMPLE  = 2e-9
STEPS         = (3e-12, 2e-12, 1.5e-12)
HOLD_READ     = 0.5e-9
SLOPE_SPAN    = 12e-12
TAP_LOAD      = 45e-15
VS_SWEEP      = (0.05, 0.65, 0.005)
C1_SWEEP      = (0.0, 1.0, 0.01)
HELPER_RANGE  = (0.10, 0.55)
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
    """Least-squares slope of VALUES over OFFSET within SPAN of AT, across the period's wrap."""
    offset, values = _periodic(offset, values, period)
    distance = (offset - at + period / 2) % period - period / 2
    near = np.abs(distance) <= span
    if np.count_nonzero(near) < 3:
        raise DetectorError(f"fewer than 3 points within {span * 1e12:g} ps of {at * 1e12:.2f} ps")
    slope, _ = np.polyfit(distance[near], values[near], 1)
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

def reference_pwl(shifts, vdd_text="{vdd}"):
    """A 30 ps edge source whose rising edges, one a reference cycle, are moved by SHIFTS."""
    points = ["0 0"]
    for k, shift in enumerate(shifts):
        rise = FIRST_SAMPLE + k * PERIOD + shift
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd_text}")
        points.append(f"{rise + PERIOD / 2 - EDGE / 2:.6e} {vdd_text} {rise + PERIOD / 2 + EDGE / 2:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def sweep_shifts(oscillator_hz=OSC_HZ):
    """Settling cycles at no shift, then shifts once around the oscillator period.

    The zero-charge offset lies near a shift of -36 ps at tt, and the dense
    points give the slope there over the corners' spread of gate delays."""
    period = 1 / oscillator_hz
    start, stop, count = DENSE_SHIFTS
    dense = list(np.linspace(start, stop, count))
    coarse = list(np.arange(stop - COARSE_STEP, -period + COARSE_STEP / 2, -COARSE_STEP))
    return [0.0] * SETTLE_CYCLES + [0.0] + dense + coarse


def sweep_deck(header, netlist, shifts, trim, vctrl, stop, out, step=STEPS[0]):
    trim = " ".join("vip" if bit else "0" for bit in trim_bits(trim))
    half = 0.5 / OSC_HZ
    return f"""luazi-clock detector sweep, trim {trim}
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

* ---------------------------------------------------------------- oscillator edge
* 6.0 GHz into a taper, then a 128-fin stage with a tap's load and the ring's
* own 128-fin isolation inverter, so OSC_S has the ring's edge
Vosc   osrc 0 PULSE(0 {{vdd}} 0 {EDGE:.3e} {EDGE:.3e} {half - EDGE:.6e} {1 / OSC_HZ:.6e})
Xosc   0 vbench osrc o1 INVx1_ASAP7_75t_R
NP2    o2    o1  vbench vbench pmos_rvt l=20n nfin=8
NN2    o2    o1  0      0      nmos_rvt l=20n nfin=8
NP3    o3    o2  vbench vbench pmos_rvt l=20n nfin=32
NN3    o3    o2  0      0      nmos_rvt l=20n nfin=32
NP4    tap   o3  vbench vbench pmos_rvt l=20n nfin=128
NN4    tap   o3  0      0      nmos_rvt l=20n nfin=128
Ctap   tap   0   {{{TAP_LOAD:.3e}*cscale}}
NPN    next  tap vbench vbench pmos_rvt l=20n nfin=128
NNN    next  tap 0      0      nmos_rvt l=20n nfin=128
NPS    osc_s tap vip    vip    pmos_rvt l=20n nfin=128
NNS    osc_s tap 0      0      nmos_rvt l=20n nfin=128
Cws    osc_s 0   {{cwire}}

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xrefb  vip 0 ref sck sckb pulse refo refbuf
Xsamp  vip 0 osc_s sck sckb vs sampler
Xpump  vip 0 vbn vbp vs pulse vip {trim} 0 0 vp c1top pump
Xload  0 vbench refo refq INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- filter as the pump's load
* C1 holds VCTRL within a few mV, and the zero-volt source reads the charge
Vsense vp    vctrl 0
Rz     vctrl c1top {{2k*rscale}}
C1     c1top 0     {{100p*cscale}}
C2     vctrl 0     {{2p*cscale}}

* The sampler's shorted dummy leaves a singular node in the operating point,
* so the run starts from these nodes with every other node at 0 V and the
* first cycles let the bias start.
.ic v(c1top)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(vp)={vctrl:.5f}
""" + ngspice.transient(step, stop, SIGNALS, out)


def sweep(header, netlist, folder, vdd, vctrl, trim=SWEEP_TRIM):
    """Run the sweep at one trim code and return its Characteristic."""
    folder = prepare(folder)
    shifts = sweep_shifts()
    stop = FIRST_SAMPLE + len(shifts) * PERIOD + 0.1e-9
    name = f"detector_t{trim:02d}"
    out = f"{name}.dat"
    # ASAP7's 128-fin inverters can stop a run with 'timestep too small' at
    # one step and pass at a smaller one, so the sweep is redone smaller.
    for step in STEPS:
        try:
            ngspice.run(sweep_deck(Path(header).resolve(), Path(netlist).resolve(), shifts, trim, vctrl, stop, out,
                                   step), folder, name, stop_time=stop, timeout=TIMEOUT_S)
            break
        except ngspice.StepFailure:
            if step == STEPS[-1]:
                raise
    try:
        time, data = measure.read_wrdata(folder / out, SIGNALS)
        # From every node at 0 V, SCK can cross VDD/2 and back within the first
        # ps at some corners, long before the reference's first edge.
        _, offsets, charges, held, width, delay = cycle_figures(time, data, vdd, OSC_HZ,
                                                                after=FIRST_SAMPLE - PERIOD / 4)
    except ValueError as fault:
        raise DetectorError(f"{name}: {fault}") from None
    (folder / out).unlink()

    offsets, charges, held = (values[SETTLE_CYCLES:] for values in (offsets, charges, held))
    if offsets.size != len(shifts) - SETTLE_CYCLES:
        raise DetectorError(f"{name}: {offsets.size} cycles read, {len(shifts) - SETTLE_CYCLES} expected")
    return Characteristic(offset_s=offsets.tolist(), charge_c=charges.tolist(), held_v=held.tolist(),
                          trim=trim, oscillator_hz=OSC_HZ, pulse_s=width, pulse_delay_s=delay)


# ---------------------------------------------------------------- pump at DC

@dataclasses.dataclass
class PumpCurrents:
    """The pump's transconductance at every trim code and its helper currents into C1's top plate."""
    gm_s: list
    balance_v: list
    c1_v: list
    fup_a: list
    fdn_a: list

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


def pump_deck(header, netlist, vctrl, vdd):
    low, high, step = VS_SWEEP
    c_low, c_high, c_step = C1_SWEEP
    c_high = min(c_high, vdd)
    lines = [f"""luazi-clock pump at DC
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies and controls
Vip    vip   0 {{vdd}}
Vvs    vs    0 {vctrl:.4f}
Vpulse pulse 0 {{vdd}}
Vssen  ssen  0 {{vdd}}
Vt3    t3    0 0
Vt2    t2    0 0
Vt1    t1    0 0
Vt0    t0    0 0
Vfup   fup   0 0
Vfdn   fdn   0 0

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xpump  vip 0 vbn vbp vs pulse ssen t3 t2 t1 t0 fup fdn vctrl c1top pump

* ---------------------------------------------------------------- held outputs
* VCTRL and C1's top plate are held near lock, and the sources read the currents
Vctl   vctrl 0 {vctrl:.4f}
Vc1    c1top 0 {vctrl:.4f}
.control"""]
    for code in range(16):
        for name, bit in zip(("vt3", "vt2", "vt1", "vt0"), trim_bits(code)):
            lines.append(f"alter {name} dc = {vdd if bit else 0}")
        lines += [f"dc vvs {low} {high} {step}", f"wrdata gm_{code:02d}.dat i(vctl)"]
    lines += ["alter vt3 dc = 0", "alter vt2 dc = 0", "alter vt1 dc = 0", "alter vt0 dc = 0",
              "alter vpulse dc = 0",
              f"alter vfup dc = {vdd}", f"dc vc1 {c_low} {c_high} {c_step}", "wrdata fup.dat i(vc1)",
              "alter vfup dc = 0", f"alter vfdn dc = {vdd}", f"dc vc1 {c_low} {c_high} {c_step}",
              "wrdata fdn.dat -i(vc1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def pump_currents(header, netlist, folder, vctrl, vdd):
    folder = prepare(folder)
    ngspice.run(pump_deck(Path(header).resolve(), Path(netlist).resolve(), vctrl, vdd), folder, "pump_dc",
                timeout=TIMEOUT_S)
    gm, balance = [], []
    for code in range(16):
        vs, current = read_sweep(folder / f"gm_{code:02d}.dat")
        value, centre = transconductance(vs, current)
        gm.append(value)
        balance.append(centre)
    c1, fup = read_sweep(folder / "fup.dat")
    c1_down, fdn = read_sweep(folder / "fdn.dat")
    if not np.allclose(c1, c1_down):
        raise DetectorError("the FUP and FDN sweeps do not share their points")
    # the helpers must source and sink over the control range; at the rails
    # they fade, and a residue of leakage the wrong way is read as zero
    inside = (c1 >= HELPER_RANGE[0]) & (c1 <= HELPER_RANGE[1])
    if not np.any(inside) or np.any(fup[inside] <= 0) or np.any(fdn[inside] <= 0):
        raise DetectorError("a helper current runs the wrong way inside the control range")
    return PumpCurrents(gm_s=gm, balance_v=balance, c1_v=c1.tolist(), fup_a=np.clip(fup, 0, None).tolist(),
                        fdn_a=np.clip(fdn, 0, None).tolist())
