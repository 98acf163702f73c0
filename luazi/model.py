# ----------------------------------------------------------------------
# model.py  two-timescale behavioural model of luazi-clock
# ----------------------------------------------------------------------

import bisect
import dataclasses
import json
import math
import numbers
import os
import re
from pathlib import Path

import control
import numpy as np
from scipy import interpolate, optimize, signal

from . import detector, measure, ngspice, osc, trim as trim_rule

# ---------------------------------------------------------------- plan
REFERENCE_HZ   = 250e6
PERIOD         = 1 / REFERENCE_HZ
DIVIDE         = 8
WINDOW_CYCLES  = 32
COUNT_TIME     = WINDOW_CYCLES * PERIOD / DIVIDE
TRIM_WINDOWS   = 8
TUNING_SETTLE_CYCLES = 20
COMPLIANCE_V   = (0.15, 0.50)
NDIV_RANGE     = (20, 28)
DYNAMICS_NDIV  = (20, 24, 28)
DETECTOR_NDIV  = 24
DETECTOR_VCTRL = (0.15, 0.50)
R_FILTER       = 2e3
C1_FILTER      = 100e-12
C2_FILTER      = 2e-12
LOWPASS_STEP_V = 0.03
LOWPASS_SOURCE = 100.0
LOWPASS_FLOOR  = 0.1e-12
HOLD_START_V   = 0.10
HOLD_TIME      = 800e-9
CENTRAL_S      = 40e-12
PADE_ORDER     = 4
TIMEOUT_S      = 900

# ---------------------------------------------------------------- comparator and balance trim
# The trim's step and reach come from the fit's own pump record.
OFS_CENTRE     = 128
OFS_TOP        = 255
SAMPLE_NOISE_S = 1e-12
COMPARATOR_NOISE_V = 1e-3

# The fit carries no VREF. The plant places it this far below the held
# sample at the fitted pump's zero charge, the systematic offset of the
# first loop's pump, and pump_offset_v moves the pump's balance from there.
PUMP_OFFSET_V  = 7e-3

LADDER_TAPS = {"vm": (0, 0), "vl": (0, 1), "vh": (1, 0)}
TAP_OF_HSEL = {0: "vm", 1: "vl", 2: "vh", 3: "vm"}


class ModelError(ngspice.SimulationError):
    pass


def interp_scalar(x, xp, fp):
    """np.interp for one float on Python lists, ends held, by the same formula.

    The plant reads its tables some thirty times a reference period, where
    np.interp's own overhead on a scalar is most of the plant's time."""
    if x <= xp[0]:
        return fp[0]
    if x >= xp[-1]:
        return fp[-1]
    j = bisect.bisect_right(xp, x) - 1
    return (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]) * (x - xp[j]) + fp[j]


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _code(trim):
    if isinstance(trim, bool) or not isinstance(trim, numbers.Integral) or not 0 <= trim <= 15:
        raise ModelError(f"trim code {trim!r} is not an integer from 0 to 15")
    return int(trim)


def corner_environment():
    """Corner name, supply and passive scales handed to a command bench."""
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
        if key not in os.environ:
            raise ModelError(f"{key} is not set; run this through signoff")
        values[key] = os.environ[key]
    try:
        vdd, rscale, cscale = (float(values[k]) for k in ("SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"))
    except ValueError:
        raise ModelError(f"a corner value is not a number: {values}") from None
    return values["SIGNOFF_CORNER"], vdd, rscale, cscale


# ---------------------------------------------------------------- fitted corner

@dataclasses.dataclass
class CornerFit:
    corner: str
    vdd: float
    rscale: float
    cscale: float
    detector: dict
    pump: dict
    ladder_v: dict
    hold_tau_s: float
    tuning: dict
    lowpass_s: float
    logic_delay_s: float
    logic_switch_s: float

    # -------------------------------------------- storage
    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            raw = json.loads(Path(path).read_text())
        except (OSError, ValueError) as fault:
            raise ModelError(f"{path}: {fault}") from None
        if not isinstance(raw, dict):
            raise ModelError(f"{path}: not a fitted corner")
        names = {field.name for field in dataclasses.fields(cls)}
        if set(raw) != names:
            raise ModelError(f"{path}: fields {sorted(set(raw) ^ names)} missing or unknown")
        fit = cls(**raw)
        fit.check()
        return fit

    def check(self):
        for name in ("vdd", "rscale", "cscale", "hold_tau_s", "lowpass_s", "logic_delay_s", "logic_switch_s"):
            if _finite(name, getattr(self, name)) < 0:
                raise ModelError(f"{name} is negative")
        for tap in LADDER_TAPS:
            _finite(f"ladder tap {tap}", self.ladder_v.get(tap))
        try:
            char = self.characteristic()
            if not (char.charge_slope > 0 and char.sampled_slope > 0):
                raise ModelError("the detector's slopes at its zero-charge offset are not positive")
            pump = self.pump_currents()
            if len(pump.gm_s) != 16 or min(pump.gm_s) <= 0:
                raise ModelError("the pump needs a positive gm at each of the 16 trim codes")
            pump.check_nudge()
            bands = self.tuning["vm_hz"]
            curves = self.tuning["curves"]
        except (TypeError, KeyError, ValueError, detector.DetectorError) as fault:
            raise ModelError(f"a fitted block is incomplete or garbled: {fault}") from None
        if sorted(int(b) for b in bands) != sorted(set(int(b) for b in bands)) or len(bands) < 2:
            raise ModelError("the band table needs at least two distinct bands")
        for band, value in bands.items():
            if not 0 <= int(band) <= 15 or _finite(f"band {band}", value) <= 0:
                raise ModelError(f"band {band} at VM has no valid frequency")
        if self.tuning["shape_band"] not in curves:
            raise ModelError("the tuning shape band has no curve")
        for band, points in curves.items():
            if not points or any(len(point) != 2 for point in points):
                raise ModelError(f"band {band}'s curve is not a list of (vctrl, frequency)")
            for v, f in points:
                _finite(f"band {band}'s VCTRL", v)
                _finite(f"band {band}'s frequency", f)
        self._tables()

    # -------------------------------------------- blocks
    def characteristic(self):
        return detector.Characteristic(**self.detector)

    def pump_currents(self):
        return detector.PumpCurrents(**self.pump)

    @property
    def r_ohm(self):
        return R_FILTER * self.rscale

    @property
    def c1_f(self):
        return C1_FILTER * self.cscale

    @property
    def c2_f(self):
        return C2_FILTER * self.cscale

    def tap(self, hsel):
        return self.ladder_v[TAP_OF_HSEL[hsel]]

    # -------------------------------------------- ring tuning
    # f(band, v) = f_VM(band) (1 + k(band) (r(v) - 1)), with r the shape band's
    # curve normalised at VM and k each band's relative tuning, read where its
    # own second point was measured. Unmeasured bands at VM take the period
    # of band_period. The shape band is measured from the pump's low
    # compliance end to VDD, and r is held at its end values beyond the
    # measured points, never extended.
    def _tables(self):
        if getattr(self, "_cache", None) is not None:
            return self._cache
        vm = self.ladder_v["vm"]
        bands = sorted((int(b), float(f)) for b, f in self.tuning["vm_hz"].items())
        band_axis = np.array([b for b, _ in bands], float)
        period_axis = np.array([1 / f for _, f in bands])

        shape = sorted((float(v), float(f)) for v, f in self.tuning["curves"][self.tuning["shape_band"]])
        shape_v = np.array([v for v, _ in shape])
        shape_f = np.array([f for _, f in shape])
        if shape_v.size < 2 or np.any(np.diff(shape_v) <= 0) or np.any(np.diff(shape_f) <= 0):
            raise ModelError("the shape band's frequency does not rise with VCTRL")
        f_vm = float(np.interp(vm, shape_v, shape_f))
        spline = interpolate.PchipInterpolator(shape_v, shape_f / f_vm, extrapolate=False)

        # r(v) on a fine grid over the measured span; np.interp holds the ends
        grid = np.linspace(shape_v[0], shape_v[-1], 4001)
        ratio = spline(grid)

        relative = {}
        for band, points in self.tuning["curves"].items():
            own_vm = float(self.tuning["vm_hz"].get(band, 0.0))
            for v, f in points:
                shift = float(np.interp(v, grid, ratio)) - 1
                if abs(v - vm) > 0.02 and own_vm > 0 and abs(shift) > 1e-6:
                    relative[int(band)] = (f / own_vm - 1) / shift
                    break
        if not relative:
            raise ModelError("no band has a second tuning point")
        k_axis = np.array(sorted(relative), float)
        k_value = np.array([relative[int(b)] for b in k_axis])

        self._vm_table = {int(b): 1 / p for b, p in zip(band_axis, period_axis)}
        self._cache = (band_axis, period_axis, grid, ratio, k_axis, k_value)
        return self._cache

    def tuning_span(self):
        """Lowest and highest VCTRL of the shape band's measured points."""
        _, _, grid, *_ = self._tables()
        return float(grid[0]), float(grid[-1])

    def vm_frequency(self, band):
        self._tables()
        # The plant asks for this several times a reference period, and the
        # band's period interpolator is the costliest part, so each code's
        # value is kept once worked out.
        known = self.__dict__.setdefault("_vm_by_band", {})
        if band not in known:
            known[band] = 1 / band_period(self._vm_table, band)
        return known[band]

    def relative_gain(self, band):
        *_, k_axis, k_value = self._tables()
        known = self.__dict__.setdefault("_gain_by_band", {})
        if band not in known:
            known[band] = float(np.interp(band, k_axis, k_value))
        return known[band]

    def frequency(self, band, vctrl, kv_scale=1.0):
        if getattr(self, "_ratio_lists", None) is None:
            _, _, grid, ratio, _, _ = self._tables()
            self._ratio_lists = (grid.tolist(), ratio.tolist())
        r = interp_scalar(float(vctrl), *self._ratio_lists)
        return max(0.0, self.vm_frequency(band) * (1 + kv_scale * self.relative_gain(band) * (r - 1)))

    def kv(self, band, vctrl, kv_scale=1.0, span=1e-3):
        _, _, grid, ratio, _, _ = self._tables()
        slope = (np.interp(vctrl + span, grid, ratio) - np.interp(vctrl - span, grid, ratio)) / (2 * span)
        return self.vm_frequency(band) * kv_scale * self.relative_gain(band) * float(slope)

    # -------------------------------------------- detector
    def charge(self, error_s, oscillator_hz, trim, balance_v=0.0):
        """Pump charge of one reference cycle at a timing error, with saturation and wrap.

        Within CENTRAL_S of the zero-charge offset the measured curve is read in
        time; beyond it the rest of the oscillator period is stretched onto the
        rest of the measured period, so the curve wraps at the ring's own period.

        BALANCE_V moves the pump's balance in VS from the fit's, up positive.
        The pump is a transconductor on the held sample, so it then acts on
        VS - BALANCE_V at every phase, and the charge changes by
        tau (I(VS - BALANCE_V) - I(VS)), with I the pump's DC curve and tau
        the charge slope over S times the DC gm."""
        offset, charge, measured, _, ratio = self._detector_tables()
        position = self._measured_offset(error_s, oscillator_hz)
        q = float(np.interp(position, offset, charge, period=measured))
        if balance_v:
            vs_points, current_points, tau = self._balance_tables()
            held = float(np.interp(position, offset, self._held_cache, period=measured))
            q += tau * (interp_scalar(held - balance_v, vs_points, current_points)
                        - interp_scalar(held, vs_points, current_points))
        return q * ratio[_code(trim)]

    def _balance_tables(self):
        """The pump's DC curve as lists, and the time that turns its current into the characteristic's charge."""
        if getattr(self, "_balance_cache", None) is None:
            pump = self.pump_currents()
            try:
                pump.check_dc()
            except detector.DetectorError as fault:
                raise ModelError(str(fault)) from None
            char = self.characteristic()
            tau = char.charge_slope / (char.sampled_slope * pump.gm_s[detector.SWEEP_TRIM])
            self._balance_cache = ([float(v) for v in pump.dc_vs_v], [float(i) for i in pump.dc_current_a], tau)
        return self._balance_cache

    def held(self, error_s, oscillator_hz):
        """Held sample VS (V) at a timing error, read on the same mapping as the charge."""
        offset, _, measured, _, _ = self._detector_tables()
        return float(np.interp(self._measured_offset(error_s, oscillator_hz), offset,
                               self._held_cache, period=measured))

    def _measured_offset(self, error_s, oscillator_hz):
        _, _, measured, zero, _ = self._detector_tables()
        if not oscillator_hz > 0:
            raise ModelError(f"no detector reading for an oscillator at {oscillator_hz!r} Hz")
        period = 1 / oscillator_hz
        central = min(CENTRAL_S, 0.45 * period, 0.45 * measured)
        d = (error_s - zero + period / 2) % period - period / 2
        if abs(d) > central:
            d = math.copysign(central + (abs(d) - central) * (measured / 2 - central) / (period / 2 - central), d)
        return zero + d

    def _detector_tables(self):
        if getattr(self, "_detector_cache", None) is None:
            char = self.characteristic()
            offset, charge, held = char.arrays()
            self._held_cache = held
            pump = self.pump_currents()
            self._detector_cache = (offset, charge, 1 / char.oscillator_hz, char.zero_offset_s,
                                    [pump.gm_ratio(code, char.trim) for code in range(16)])
            self._helper_cache = tuple(np.asarray(values, float).tolist()
                                       for values in (pump.c1_v, pump.fup_a, pump.fdn_a))
        return self._detector_cache

    def helper(self, c1_v):
        """FUP and FDN magnitudes (A) at C1's top-plate voltage."""
        self._detector_tables()
        c1, up, down = self._helper_cache
        c1_v = float(c1_v)
        return interp_scalar(c1_v, c1, up), interp_scalar(c1_v, c1, down)

    def charge_slope(self, trim):
        """dQ/d(error) at the zero-charge offset and TRIM, C/s."""
        char = self.characteristic()
        return char.charge_slope * self.pump_currents().gm_ratio(_code(trim), char.trim)


# ---------------------------------------------------------------- block benches

def _run(deck, folder, name, stop=None):
    try:
        return ngspice.run(deck, folder, name, stop_time=stop, timeout=TIMEOUT_S)
    except ngspice.StepFailure:
        raise
    except ngspice.SimulationError as fault:
        raise ModelError(str(fault)) from None


def _run_smaller(make_deck, step, folder, name, stop):
    """Run MAKE_DECK(step), halving the step up to twice after 'timestep too small'."""
    for attempt in range(3):
        try:
            return _run(make_deck(step), folder, name, stop)
        except ngspice.StepFailure:
            if attempt == 2:
                raise
            step /= 2


def ladder_taps(header, netlist, folder, vdd):
    """VL, VM and VH at C1's top plate with HOLD high."""
    lines = [f"""luazi-clock hold ladder taps
.include "{header}"
.include "{netlist}"
Vip    vip   0 {{vdd}}
Vhold  hold  0 {{vdd}}
Vh1    hsel1 0 0
Vh0    hsel0 0 0
Xf     vip 0 vctrl c1top hold hsel1 hsel0 filter
.control"""]
    for h1, h0 in LADDER_TAPS.values():
        lines += [f"alter vh1 dc = {vdd * h1}", f"alter vh0 dc = {vdd * h0}", "op", "print v(c1top)"]
    lines += [".endc", ".end"]
    text = _run("\n".join(lines) + "\n", folder, "ladder_taps")
    values = [float(v) for v in re.findall(r"(?m)^v\(c1top\)\s*=\s*(\S+)", text)]
    if len(values) != len(LADDER_TAPS):
        raise ModelError(f"ladder_taps printed {len(values)} tap voltages, {len(LADDER_TAPS)} expected")
    taps = dict(zip(LADDER_TAPS, values))
    if not taps["vl"] < taps["vm"] < taps["vh"]:
        raise ModelError(f"the ladder taps are out of order: {taps}")
    return taps


def exponential_tau(time, value, final, high=0.5, low=0.05):
    """Time constant of a settling VALUE, from its deviation between HIGH and LOW of the first."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    deviation = np.abs(value - final)
    if deviation.size < 3 or deviation[0] <= 0:
        raise ModelError("no settling to fit")
    start = deviation[0]
    window = (deviation <= high * start) & (deviation >= low * start)
    if np.count_nonzero(window) < 3:
        raise ModelError("the record does not settle through the fitting window")
    slope, _ = np.polyfit(time[window], np.log(deviation[window]), 1)
    if slope >= 0:
        raise ModelError("the deviation does not decay")
    return float(-1 / slope)


def hold_settling(header, netlist, folder, vm, vdd):
    """Time constant of C1 settling onto VM through the ladder, started HOLD_START_V above it."""
    start = vm + HOLD_START_V
    deck = f"""luazi-clock hold ladder settling
.include "{header}"
.include "{netlist}"
Vip    vip   0 {{vdd}}
Vhold  hold  0 PWL(0 0 1n 0 1.03n {{vdd}})
Xf     vip 0 vctrl c1top hold 0 0 filter
.ic v(c1top)={start:.4f} v(vctrl)={start:.4f}
.options method=trap
.control
tran 1n {HOLD_TIME:.3e} 0 2n
wrdata hold.dat v(c1top)
let last_time = time[length(time)-1]
print last_time
.endc
.end
"""
    _run(deck, folder, "hold", HOLD_TIME)
    time, data = measure.read_wrdata(Path(folder) / "hold.dat", ["v(c1top)"])
    keep = time >= 2e-9
    return exponential_tau(time[keep], data["v(c1top)"][keep], vm)


def lag_from_edges(edges, step_time, settle):
    """Equivalent delay of a frequency step: where the lines fitted before and after it cross, less STEP_TIME."""
    edges = np.asarray(edges, float)
    before = edges[edges < step_time]
    after = edges[edges > step_time + settle]
    if before.size < 4 or after.size < 4:
        raise ModelError("too few edges on one side of the control step")
    k_before = np.arange(before.size)
    k_after = np.arange(after.size) + np.searchsorted(edges, after[0])
    k_before = k_before + np.searchsorted(edges, before[0])
    p0, a0 = np.polyfit(k_before, before, 1)
    p1, a1 = np.polyfit(k_after, after, 1)
    if abs(p0 - p1) < 1e-4 * p0:
        raise ModelError("the control step did not move the frequency")
    crossing = (a1 - a0) / (p0 - p1)
    return float(a0 + p0 * crossing - step_time)


def control_lowpass(header, netlist, folder, band, vm, vdd, f_guess):
    """The ring's modulation lag for a VCTRL step through LOWPASS_SOURCE, as a first-order time constant."""
    bits = " ".join("vip" if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))
    step_time, stop = 4e-9, 9e-9
    high = vm + LOWPASS_STEP_V
    deck = lambda step: f"""luazi-clock ring control step
.include "{header}"
.include "{netlist}"
Vip    vip   0 {{vdd}}
Vsrc   vsrc  0 PWL(0 {vm:.4f} {step_time - 10e-12:.4e} {vm:.4f} {step_time + 10e-12:.4e} {high:.4f})
Rsrc   vsrc  vctrl {LOWPASS_SOURCE:g}
Xring  vip 0 vctrl {bits} vip osc_s osc_d osc_o ring
Xpre   vip 0 osc_d pre prescaler
Xsamp  vip 0 osc_s vip 0 vs sampler
Xobuf  vip 0 osc_o clkout outbuf
Xcnt   0 vip pre cnt_d cnt_d DFFHQNx1_ASAP7_75t_R
.ic v(xring.tap1)={vdd:.4f}
.options method=trap
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e} uic
wrdata step.dat v(osc_d)
let last_time = time[length(time)-1]
print last_time
.endc
.end
"""
    _run_smaller(deck, 1 / (50 * f_guess * 1.1), folder, "lowpass", stop)
    time, data = measure.read_wrdata(Path(folder) / "step.dat", ["v(osc_d)"])
    edges = measure.crossings(time, data["v(osc_d)"], vdd / 2, "rise")
    edges = edges[edges > 1.5e-9]
    lag = lag_from_edges(edges, step_time, 2e-9)
    return max(lag, LOWPASS_FLOOR), lag


def switching_edge(time, value, start, low, high, rising):
    """Propagation delay and first-order time constant of one edge from START.

    The 50% and 90% points of the swing fix x(t) = 1 - exp(-(t - Td)/tau)."""
    span = high - low
    if span <= 0:
        raise ModelError("no swing to time")
    kind = "rise" if rising else "fall"
    half = measure.crossings(time, value, low + 0.5 * span, kind)
    near = measure.crossings(time, value, low + (0.9 if rising else 0.1) * span, kind)
    half, near = half[half > start], near[near > start]
    if not half.size or not near.size:
        raise ModelError("the edge does not reach its 50% and 90% points")
    tau = (near[0] - half[0]) / math.log(5)
    delay = half[0] - start - tau * math.log(2)
    return delay, tau


def logic_edge(header, netlist, folder, vm, vdd):
    """Delay and switching time constant from a kit flip-flop's clock edge to the FUP current into C1."""
    stop, edge, late = 8e-9, 15e-12, 3e-9
    # The run starts from 0 V, so the bias has 3 ns to start. Captures at 3.5,
    # 5.0 and 6.5 ns take D = 1, 0, 1, so QN (FUP) rises at the second.
    times = [late + t for t in (0.5e-9, 1.25e-9, 2.0e-9, 2.75e-9, 3.5e-9)]
    levels = [("{vdd}", 0), (0, "{vdd}")] * 2 + [("{vdd}", 0)]
    clock = "PWL(0 {vdd} " + " ".join(f"{t - edge:.4e} {a} {t + edge:.4e} {b}"
                                        for t, (a, b) in zip(times, levels)) + ")"
    data_in = (f"PWL(0 0 {late + 1.0e-9 - edge:.4e} 0 {late + 1.0e-9 + edge:.4e} {{vdd}} "
               f"{late + 2.75e-9 - edge:.4e} {{vdd}} {late + 2.75e-9 + edge:.4e} 0)")
    deck = lambda step: f"""luazi-clock logic edge into the helper current
.include "{header}"
.include "{netlist}"
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}
* the source's falling edge is the flip-flop's rising clock, as REFO through a kit inverter
Vclk   csrc 0 {clock}
Xclk   0 vbench csrc clk INVx1_ASAP7_75t_R
Vdat   dsrc 0 {data_in}
Xdat   0 vbench dsrc d INVx1_ASAP7_75t_R
Xff    0 vbench clk d qn DFFHQNx1_ASAP7_75t_R
Xbias  vip 0 vip vbn vbp bias
Xpump  vip 0 vbn vbp vs 0 0 0 0 0 0 qn 0 0 0 vip 0 0 0 0 0 0 0 vctrl c1top vref pump
Vvs    vs     0 {vm:.4f}
Vctl   vctrl  0 {vm:.4f}
Vc1    c1top  0 {vm:.4f}
.options method=trap
.control
tran {step:.3e} {stop:.3e} 0 {step:.3e} uic
wrdata edge.dat v(clk) i(vc1)
let last_time = time[length(time)-1]
print last_time
.endc
.end
"""
    _run_smaller(deck, 3e-12, folder, "logic_edge", stop)
    time, data = measure.read_wrdata(Path(folder) / "edge.dat", ["v(clk)", "i(vc1)"])
    current = data["i(vc1)"]
    clocks = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    clocks = clocks[clocks > late]
    if clocks.size != 3:
        raise ModelError(f"the flip-flop's clock gave {clocks.size} rising edges after {late:g} s, 3 expected")
    low = float(np.median(current[(time > late + 1.5e-9) & (time < late + 1.9e-9)]))
    on = float(np.median(current[(time > late + 3.0e-9) & (time < late + 3.4e-9)]))
    off = float(np.median(current[(time > late + 4.6e-9) & (time < late + 4.9e-9)]))
    if not on > 10 * max(abs(low), abs(off), 1e-9):
        raise ModelError(f"the helper current did not switch: {low:.3g}, {on:.3g}, {off:.3g} A")
    rise = switching_edge(time, current, clocks[1], low, on, True)
    fall = switching_edge(time, current, clocks[2], off, on, False)
    return (rise[0] + fall[0]) / 2, (rise[1] + fall[1]) / 2


# ---------------------------------------------------------------- tuning points

def band_period(table, band):
    """Ring period at VM of BAND from the measured {band: frequency}.

    A monotone cubic in the band code runs between measured bands, and the
    end segments' slopes carry it beyond them."""
    axis = np.array(sorted(table), float)
    periods = np.array([1 / table[b] for b in sorted(table)])
    if axis.size < 3:
        inside = float(np.interp(band, axis, periods))
    else:
        inside = float(interpolate.PchipInterpolator(axis, periods)(min(max(band, axis[0]), axis[-1])))
    if band < axis[0]:
        return inside + (periods[1] - periods[0]) / (axis[1] - axis[0]) * (band - axis[0])
    if band > axis[-1]:
        return inside + (periods[-1] - periods[-2]) / (axis[-1] - axis[-2]) * (band - axis[-1])
    return inside


def count(frequency, windows=1):
    """Prescaled cycles counted over WINDOWS helper windows, c = f x 128 ns / 8 each."""
    return math.floor(frequency * windows * COUNT_TIME)


def nearest_band(vm_frequency, ndiv, bands=range(16)):
    """The band whose count at VM is nearest 4N, the odd band on a tie.

    The band search ends its binary part on an odd band and keeps it unless
    the neighbour across 4N counts strictly nearer, so a tie keeps the upper
    band when the odd band counts above 4N and the lower one otherwise."""
    target = 4 * ndiv
    return min(bands, key=lambda band: (abs(count(vm_frequency(band)) - target), band % 2 == 0, band))


def across(band, frequency, ndiv):
    """The neighbour on the far side of 4N, the band the band search counts last."""
    neighbour = band - 1 if count(frequency) > 4 * ndiv else band + 1
    return neighbour if 0 <= neighbour <= 15 else None


def tuning_points(header, netlist, folder, vdd, taps, ndivs=DYNAMICS_NDIV, *, extra_v=(), bands=(), known=None):
    """Ring frequencies at the points the model needs, fewest first.

    Bands 8 and 15 at VM give every band by the period's slope in the band
    code, which picks a band for each N. Each pick is measured with its neighbour across
    4N until the pick stands on measured bands alone. The picks are then
    measured at VH for the gain trim, and the N = 24 pick at VL, at the
    pump's compliance ends and at VDD for the shape. BANDS are measured at
    VM and VH as well, and the shape band at EXTRA_V. KNOWN, a tuning that
    this function returned with the same header and taps, hands in the
    points already measured, which are not run again."""
    vm, vh, vl = taps["vm"], taps["vh"], taps["vl"]
    measured = {}
    if known is not None:
        try:
            for band, points in known["curves"].items():
                for v, f in points:
                    measured[(int(band), float(v))] = float(f)
        except (KeyError, TypeError, ValueError, AttributeError) as fault:
            raise ModelError(f"the known tuning is not one that tuning_points returned: {fault}") from None
    # One sweep for every point, so that each run is seeded from those before
    # it and the first alone needs a probe; frequency only, since the model
    # needs no prescaler check, after TUNING_SETTLE_CYCLES of start-up, since
    # the ring's frequency is still falling after the osc bench's four
    # (design notes, section 5.13).
    sweep = osc.Sweep(header, netlist, folder, vdd, settle=TUNING_SETTLE_CYCLES)

    def measure_points(points):
        for band, v in sorted({point for point in points if point not in measured}, key=lambda p: (-p[0], -p[1])):
            bounds = None
            if v == vm and sum(1 for (_, w) in measured if w == vm) >= 2:
                # sized from the band period's slope, not from a much faster band
                estimate = vm_frequency(band)
                bounds = (estimate * osc.BAND_RATIO, estimate / osc.BAND_RATIO)
            elif v != vm and (band, vm) in measured:
                # VH, VL and VDD lie within a quarter of the band's own VM frequency
                estimate = measured[(band, vm)]
                bounds = (estimate * 1.25, estimate / 1.25)
            measured[(band, v)] = sweep.frequency(band, v, bounds=bounds)

    def vm_frequency(band):
        table = {b: f for (b, v), f in measured.items() if v == vm}
        return 1 / band_period(table, band)

    measure_points([(8, vm), (15, vm)])
    for _ in range(4):
        picks = {n: nearest_band(vm_frequency, n) for n in ndivs}
        needed = []
        for n, band in picks.items():
            needed.append((band, vm))
            neighbour = across(band, vm_frequency(band), n)
            if neighbour is not None:
                needed.append((neighbour, vm))
        if all(point in measured for point in needed):
            break
        measure_points(needed)
    else:
        raise ModelError(f"the band picks did not settle on measured bands: {picks}")

    shape_band = picks[24] if 24 in picks else picks[ndivs[len(ndivs) // 2]]
    measure_points([(band, vh) for band in picks.values()] + [(shape_band, vl)])
    if bands:
        if any(isinstance(b, bool) or not isinstance(b, numbers.Integral) or not 0 <= b <= 15 for b in bands):
            raise ModelError(f"the bands asked for are not codes from 0 to 15: {sorted(bands)}")
        measure_points([(int(band), vm) for band in bands])
        measure_points([(int(band), vh) for band in bands])

    # The shape band also runs at the pump's compliance ends and at VDD,
    # where the ring still speeds up. Below the low end the starving device
    # is off and the ring's frequency holds within 0.4%, so that end is held
    # and not run (design notes, section 5.17).
    measure_points([(shape_band, v) for v in (*COMPLIANCE_V, vdd, *extra_v)])

    curves = {}
    for (band, v), f in sorted(measured.items()):
        curves.setdefault(str(band), []).append([v, f])
    vm_table = {str(b): f for (b, v), f in sorted(measured.items()) if v == vm}
    return {"vm_hz": vm_table, "curves": curves, "shape_band": str(shape_band),
            "picks": {str(n): b for n, b in picks.items()}}


# ---------------------------------------------------------------- fit

def detector_point(tuning, target=DETECTOR_NDIV * REFERENCE_HZ):
    """Band, VCTRL and Kv (Hz/V) of the shape band where its curve meets TARGET, to start the detector sweep.

    The curve is read linearly between its measured points, and beyond
    them along its end segment. The sweep moves VCTRL from there until the
    ring runs at TARGET."""
    try:
        band = str(tuning["shape_band"])
        points = sorted((float(v), float(f)) for v, f in tuning["curves"][band])
    except (KeyError, TypeError, ValueError) as fault:
        raise ModelError(f"the tuning has no shape band's curve: {fault}") from None
    volts = np.array([v for v, _ in points])
    hertz = np.array([f for _, f in points])
    if volts.size < 2 or np.any(np.diff(hertz) <= 0):
        raise ModelError(f"band {band}'s curve does not rise with VCTRL at two points or more")
    if target < hertz[0]:
        k = 0
    elif target > hertz[-1]:
        k = volts.size - 2
    else:
        k = min(int(np.searchsorted(hertz, target)) - 1, volts.size - 2)
        k = max(k, 0)
    vctrl = volts[k] + (target - hertz[k]) * (volts[k + 1] - volts[k]) / (hertz[k + 1] - hertz[k])
    if not DETECTOR_VCTRL[0] <= vctrl <= DETECTOR_VCTRL[1]:
        raise ModelError(f"band {band} reaches {target / 1e9:g} GHz at {vctrl:.3f} V, outside the pump's "
                         f"compliance of {DETECTOR_VCTRL[0]} to {DETECTOR_VCTRL[1]} V")
    kv = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
    return int(band), float(vctrl), float(kv)


def fit_corner(header, netlist, folder, *, taps=None, tuning=None, ring=None, comparator=True):
    """Run every block bench at the corner of the environment and return its CornerFit.

    A bench that has already run the ladder or the ring at this corner hands
    in TAPS ({"vl", "vm", "vh"} in volts) or TUNING (as tuning_points returns
    it) from its own runs, and those benches are not run again. The detector
    samples the ring itself, in band and at VCTRL of RING, (band, volts);
    without it, in the tuning's shape band at the VCTRL where it runs at
    6.0 GHz. COMPARATOR strobes the comparator through the detector sweep,
    as in PHASE_LOCK; without it the comparator is idle, as in integer
    LOCKED."""
    corner, vdd, rscale, cscale = corner_environment()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    folder = detector.prepare(folder)

    if taps is None:
        taps = ladder_taps(header, netlist, folder, vdd)
    elif set(taps) != set(LADDER_TAPS):
        raise ModelError(f"the ladder taps handed in are {sorted(taps)}, not {sorted(LADDER_TAPS)}")
    hold_tau = hold_settling(header, netlist, folder, taps["vm"], vdd)
    pump = detector.pump_currents(header, netlist, folder, taps["vm"], vdd)
    delay, switch = logic_edge(header, netlist, folder, taps["vm"], vdd)
    if tuning is None:
        tuning = tuning_points(header, netlist, folder / "osc", vdd, taps)
    if ring is None:
        band, vctrl, kv = detector_point(tuning)
        char = detector.sweep(header, netlist, folder, vdd, band, vctrl, target_hz=DETECTOR_NDIV * REFERENCE_HZ,
                              kv_hz_per_v=kv, comparator=comparator)
    else:
        char = detector.sweep(header, netlist, folder, vdd, *ring, comparator=comparator)
    band = int(tuning["shape_band"])
    lowpass, _ = control_lowpass(header, netlist, folder, band, taps["vm"], vdd,
                                 float(tuning["vm_hz"][str(band)]))

    fit = CornerFit(corner=corner, vdd=vdd, rscale=rscale, cscale=cscale,
                    detector=dataclasses.asdict(char), pump=dataclasses.asdict(pump),
                    ladder_v=taps, hold_tau_s=hold_tau, tuning=tuning, lowpass_s=lowpass,
                    logic_delay_s=delay, logic_switch_s=switch)
    fit.check()
    return fit


# ---------------------------------------------------------------- balance trim

@dataclasses.dataclass(frozen=True)
class BalanceTrim:
    """The pump's balance trim as its DC deck measured it, in volts at the input.

    down_v is how far code 255 lowers the balance from mid-code, up_v how far
    code 0 raises it. With the balance at every code (balance_v) the fall is
    read from it, else each side is taken as linear in the code."""
    step_v: float
    down_v: float
    up_v: float
    largest_step_v: float
    balance_v: tuple = None

    def lowering_v(self, ofs):
        """Fall of the pump's balance VS at code OFS from its mid-code value, V."""
        if isinstance(ofs, bool) or not isinstance(ofs, numbers.Integral) or not 0 <= ofs <= OFS_TOP:
            raise ModelError(f"OFS {ofs!r} is not an integer from 0 to {OFS_TOP}")
        if self.balance_v is not None:
            return self.balance_v[OFS_CENTRE] - self.balance_v[ofs]
        if ofs >= OFS_CENTRE:
            return (ofs - OFS_CENTRE) / (OFS_TOP - OFS_CENTRE) * self.down_v
        return -(OFS_CENTRE - ofs) / OFS_CENTRE * self.up_v


TRIM_FIELDS = ("ofs_step_mv", "ofs_down_mv", "ofs_up_mv", "ofs_largest_step_mv")


def balance_trim(pump):
    """BalanceTrim from a pump record's ofs_step_mv, ofs_down_mv, ofs_up_mv and ofs_largest_step_mv."""
    missing = [name for name in TRIM_FIELDS if getattr(pump, name, None) is None]
    if missing:
        raise ModelError(f"the pump fit has no balance trim ({', '.join(missing)}); "
                         f"refit the corner with the present pump deck")
    step, down, up, largest = (_finite(name, getattr(pump, name)) * 1e-3 for name in TRIM_FIELDS)
    for name, value in zip(TRIM_FIELDS, (step, down, up, largest)):
        if value <= 0:
            raise ModelError(f"the pump's {name} is {value * 1e3:g} mV, not a positive magnitude")
    if largest < step:
        raise ModelError(f"the pump's largest OFS step of {largest * 1e3:g} mV is under its mean step "
                         f"of {step * 1e3:g} mV")
    table = getattr(pump, "ofs_balance_v", None)
    if table is not None:
        try:
            table = tuple(_finite("an OFS balance", value) for value in table)
        except TypeError:
            raise ModelError("the pump's OFS balances are not a list of numbers") from None
        if len(table) != OFS_TOP + 1:
            raise ModelError(f"the pump holds {len(table)} OFS balances, not {OFS_TOP + 1}")
        if any(later >= earlier for earlier, later in zip(table, table[1:])):
            raise ModelError("the pump's OFS balances do not fall at every code")
    return BalanceTrim(step_v=step, down_v=down, up_v=up, largest_step_v=largest, balance_v=table)


# ---------------------------------------------------------------- beat against the transistors

def beat_charge(fit, beat, ofs=None):
    """The model's mean charge a reference cycle over a transistor beat's own offsets, at OFS (the beat's by default).

    The fit's characteristic was taken at mid-code, so the trim's lowering
    of the balance at OFS, from the fit's own pump record, is the move."""
    ofs = beat.ofs if ofs is None else ofs
    if not beat.offset_s:
        raise ModelError("the beat holds no cycles")
    lowering = balance_trim(fit.pump_currents()).lowering_v(ofs) if ofs != OFS_CENTRE else 0.0
    charges = [fit.charge(_finite("a beat offset", offset), beat.oscillator_hz, beat.trim, balance_v=-lowering)
               for offset in beat.offset_s]
    return float(np.mean(charges))


# ---------------------------------------------------------------- plant

@dataclasses.dataclass(frozen=True)
class Controls:
    en: int
    band: int
    trim: int
    hold: int
    hsel: int
    fup: int
    fdn: int
    ssen: int
    nup: int = 0
    ndn: int = 0
    ofs: int = OFS_CENTRE
    cen: int = 1

    def __post_init__(self):
        limits = {"en": 1, "band": 15, "trim": 15, "hold": 1, "hsel": 3, "fup": 1, "fdn": 1, "ssen": 1,
                  "nup": 1, "ndn": 1, "ofs": OFS_TOP, "cen": 1}
        for name, top in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool):
                value = int(value)
                object.__setattr__(self, name, value)
            if not isinstance(value, numbers.Integral) or not 0 <= value <= top:
                raise ModelError(f"control {name} = {value!r} is not an integer from 0 to {top}")
            object.__setattr__(self, name, int(value))


@dataclasses.dataclass
class State:
    time_s: float
    vctrl_v: float
    c1_v: float
    frequency_hz: float
    phase_error_s: float
    comp: int = 0


class Plant:
    """The phase-domain loop, stepped once a reference period.

    Filter, helper currents, control low-pass and the integral of the ring's
    control voltage are one linear system, x = (V_C1, V_CTRL, V_LP, int V_LP,
    I_UP, I_DN), advanced exactly over each piece of the period between
    events with its zero-order-hold matrices. The ring's phase is the
    integral of its frequency at the low-passed control voltage.

    The sampled timing noise moves the sample that the pump and the
    comparator see, not the phase_error_s that a State reports."""

    def __init__(self, fit, ndiv, *, kv_scale=1.0, detector_scale=1.0, pump_scale=1.0,
                 pump_offset_v=PUMP_OFFSET_V, comparator_offset_v=0.0, sample_noise_s=SAMPLE_NOISE_S,
                 comparator_noise_v=COMPARATOR_NOISE_V, start_vctrl=None, start_phase_s=0.0,
                 frequency_offset_hz=0.0, seed=1):
        if isinstance(ndiv, bool) or not isinstance(ndiv, numbers.Integral) or \
                not NDIV_RANGE[0] <= ndiv <= NDIV_RANGE[1]:
            raise ModelError(f"N = {ndiv!r} lies outside {NDIV_RANGE[0]} to {NDIV_RANGE[1]}")
        fit.check()
        self.fit = fit
        self.ndiv = int(ndiv)
        self.kv_scale = _finite("kv_scale", kv_scale)
        self.detector_scale = _finite("detector_scale", detector_scale)
        self.pump_scale = _finite("pump_scale", pump_scale)
        for name in ("detector_scale", "pump_scale"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} is negative")
        self.pump_offset = _finite("pump_offset_v", pump_offset_v)
        self.comparator_offset = _finite("comparator_offset_v", comparator_offset_v)
        self.sample_noise = _finite("sample_noise_s", sample_noise_s)
        if self.sample_noise < 0:
            raise ModelError("sample_noise_s is negative")
        self.comparator_noise = _finite("comparator_noise_v", comparator_noise_v)
        if self.comparator_noise < 0:
            raise ModelError("comparator_noise_v is negative")
        self.frequency_offset = _finite("frequency_offset_hz", frequency_offset_hz)
        start = fit.ladder_v["vm"] if start_vctrl is None else _finite("start_vctrl", start_vctrl)
        self.start_phase = _finite("start_phase_s", start_phase_s)
        self.rng = np.random.default_rng(seed)

        # The comparator's noise has a generator of its own, so that turning
        # it on leaves the sampled noise of every run as it was.
        self.comparator_rng = np.random.default_rng([seed, 1])

        self.reference_period = PERIOD
        self.x = np.array([start, start, start, 0.0, 0.0, 0.0])
        self.time = 0.0
        self.cycles = None
        self.pre_phase = float(self.rng.uniform(0, DIVIDE))
        self.sampled_s = float("nan")
        self.previous = None
        self._discrete = {}

        char = fit.characteristic()
        if not (0 < char.pulse_s <= PERIOD / 2 and 0 <= char.pulse_delay_s < PERIOD):
            raise ModelError(f"a pulse of {char.pulse_s!r} s from {char.pulse_delay_s!r} s after the sample "
                             f"does not fit the second half period")
        end = min(PERIOD, PERIOD / 2 + char.pulse_delay_s + char.pulse_s)
        self.pulse = (end - char.pulse_s, end)
        self.delay = fit.logic_delay_s
        self.switch = fit.logic_delay_s + fit.logic_switch_s * math.log(2)

        pump = fit.pump_currents()
        self.nudge_table = tuple(np.asarray(values, float) for values in
                                 (pump.nudge_v, pump.nudge_up_a, pump.nudge_down_a))

        # comparator reference, PUMP_OFFSET_V under the fitted pump's balance
        self.slope = char.sampled_slope
        self.balance_v = fit.held(char.zero_offset_s, char.oscillator_hz)
        self.vref = self.balance_v - PUMP_OFFSET_V
        self.comp = 0
        self._trim = None

    # -------------------------------------------- linear part
    def _matrices(self, hold):
        fit = self.fit
        r, c1, c2 = fit.r_ohm, fit.c1_f, fit.c2_f
        lowpass, switching = fit.lowpass_s, max(fit.logic_switch_s, 1e-15)
        hold_g = hold / (fit.hold_tau_s / (c1 + c2)) if fit.hold_tau_s > 0 else 0.0
        a = np.zeros((6, 6))
        a[0, 0], a[0, 1], a[0, 4], a[0, 5] = -1 / (r * c1) - hold_g / c1, 1 / (r * c1), 1 / c1, -1 / c1
        a[1, 0], a[1, 1] = 1 / (r * c2), -1 / (r * c2)
        a[2, 1], a[2, 2] = 1 / lowpass, -1 / lowpass
        a[3, 2] = 1.0
        a[4, 4] = a[5, 5] = -1 / switching
        # inputs: pump current, FUP and FDN target currents, ladder tap voltage
        b = np.zeros((6, 4))
        b[1, 0] = 1 / c2
        b[4, 1] = b[5, 2] = 1 / switching
        b[0, 3] = hold_g / c1
        return a, b

    def _advance(self, duration, hold, inputs):
        key = (round(duration * 1e15), hold)
        if key not in self._discrete:
            a, b = self._matrices(hold)
            ad, bd, *_ = signal.cont2discrete((a, b, np.eye(6), np.zeros((6, 4))), duration, method="zoh")
            self._discrete[key] = (ad, bd)
        ad, bd = self._discrete[key]
        self.x = ad @ self.x + bd @ np.asarray(inputs, float)

    # -------------------------------------------- ring
    def _frequency(self, band, vctrl):
        return self.fit.frequency(band, vctrl, self.kv_scale) + self.frequency_offset

    def disturb(self, phase_s=0.0, frequency_hz=0.0, pump_offset_v=0.0):
        """A step of the ring's timing (positive: later), of its frequency and of the pump's offset."""
        phase_s, frequency_hz = _finite("phase_s", phase_s), _finite("frequency_hz", frequency_hz)
        pump_offset_v = _finite("pump_offset_v", pump_offset_v)
        self.pump_offset += pump_offset_v
        if self.cycles is not None and self.previous is not None:
            self.cycles -= phase_s * max(self._frequency(self.previous.band, self.x[2]), 0.0)
        elif phase_s:
            self.start_phase += phase_s
        self.frequency_offset += frequency_hz

    # -------------------------------------------- one period
    def step(self, controls):
        if not isinstance(controls, Controls):
            raise ModelError(f"step takes Controls, got {type(controls).__name__}")
        before = self.previous or controls
        fit = self.fit
        if self.cycles is None:
            # the first sampling instant sees the start phase error
            f = self._frequency(controls.band, self.x[2]) if controls.en else 0.0
            self.cycles = -self.start_phase * f - f * PERIOD / 2

        sample = PERIOD / 2
        marks = sorted({0.0, self.delay, self.switch, sample, *self.pulse, PERIOD})
        marks = [t for t in marks if 0.0 <= t <= PERIOD]
        edges, error, pump_current, comp = [], float("nan"), 0.0, 0

        for start, stop in zip(marks[:-1], marks[1:]):
            now = controls if start >= self.switch else before
            target = controls if start >= self.delay else before
            if start == sample:
                error = self._sample(now)
                sampled = error + self.sample_noise * float(self.rng.standard_normal())
                self.sampled_s = sampled
                if now.cen:
                    self.comp = self.compare(now, sampled)
                comp = self.comp
                pump_current = (self._pump_charge(now, sampled) + self.nudge_charge(now)) \
                    / (self.pulse[1] - self.pulse[0])
            pumping = self.pulse[0] <= start < self.pulse[1]
            up, down = fit.helper(self.x[0])
            bias = target.en
            inputs = (pump_current if pumping else 0.0, up * target.fup * bias, down * target.fdn * bias,
                      fit.tap(now.hsel))

            integral = self.x[3]
            self._advance(stop - start, now.hold, inputs)
            mean_vctrl = (self.x[3] - integral) / (stop - start)
            frequency = max(self._frequency(now.band, mean_vctrl), 0.0) if now.en else 0.0
            turned = frequency * (stop - start)
            edges += self._pre_edges(self.cycles, turned, start, stop)
            self.cycles += turned

        self.time += PERIOD
        self.previous = controls
        self.x[3] = 0.0
        frequency = max(self._frequency(controls.band, self.x[2]), 0.0) if controls.en else 0.0
        state = State(time_s=self.time, vctrl_v=float(self.x[1]), c1_v=float(self.x[0]),
                      frequency_hz=frequency, phase_error_s=error, comp=comp)
        return np.array(edges), state

    def _sample(self, now):
        """Timing error of the ring's nearest rising crossing at the sampling instant, late positive."""
        if not now.en:
            return float("nan")
        frequency = self._frequency(now.band, self.x[2])
        if frequency <= 0:
            return float("nan")
        fraction = self.cycles - math.floor(self.cycles + 0.5)
        return -fraction / frequency

    def ofs_trim(self):
        """The balance trim of the fit's pump record, read when a code off mid-code first needs it."""
        if self._trim is None:
            self._trim = balance_trim(self.fit.pump_currents())
        return self._trim

    def balance_shift_v(self, ofs):
        """The pump's balance at code OFS less the fitted pump's, V; mid-code takes no trim record."""
        lowering = self.ofs_trim().lowering_v(ofs) if ofs != OFS_CENTRE else 0.0
        return self.pump_offset - PUMP_OFFSET_V - lowering

    def _pump_charge(self, now, error):
        if not (now.en and now.ssen) or not math.isfinite(error) or self.detector_scale == 0:
            return 0.0
        frequency = self._frequency(now.band, self.x[2])
        scale = self.detector_scale * self.pump_scale
        return scale * self.fit.charge(error, frequency, now.trim, balance_v=self.balance_shift_v(now.ofs))

    def threshold_v(self):
        """Comparator threshold, VREF plus the comparator's own offset."""
        return self.vref + self.comparator_offset

    def held_v(self, now, error):
        """VS that the comparator sees. A dead sampler leaves it where the pump's balance sits
        at mid-code, and the trim, which moves only the pump, cannot reach it."""
        if self.detector_scale == 0:
            return self.balance_v + self.pump_offset - PUMP_OFFSET_V
        return self.fit.held(error, self._frequency(now.band, self.x[2]))

    def compare(self, now, error):
        """Comparator decision, 1 when VS and the comparator's own noise lie above the threshold."""
        if not now.en or (self.detector_scale != 0 and not math.isfinite(error)):
            return 0
        noise = self.comparator_noise * float(self.comparator_rng.standard_normal()) \
            if self.comparator_noise else 0.0
        return int(self.held_v(now, error) + noise > self.threshold_v())

    def balance_residual_v(self, ofs):
        """The pump's balance at code OFS less the comparator's threshold, V; the servo nulls it."""
        lowering = self.ofs_trim().lowering_v(ofs) if ofs != OFS_CENTRE else 0.0
        return self.pump_offset - lowering - self.comparator_offset

    def nudge_charge(self, now):
        """Charge of NUP (into VCTRL) or NDN (out of it) over one PULSE at the present VCTRL, C."""
        if not now.en or now.nup == now.ndn == 0:
            return 0.0
        vctrl, up, down = self.nudge_table
        current = now.nup * np.interp(self.x[1], vctrl, up) - now.ndn * np.interp(self.x[1], vctrl, down)
        return float(current) * (self.pulse[1] - self.pulse[0])

    def _pre_edges(self, cycles, turned, start, stop):
        if turned <= 0:
            return []
        first = math.floor((cycles - self.pre_phase) / DIVIDE) + 1
        last = math.floor((cycles + turned - self.pre_phase) / DIVIDE)
        times = []
        for k in range(first, last + 1):
            position = k * DIVIDE + self.pre_phase
            if position <= cycles:
                continue
            times.append(start + (position - cycles) / turned * (stop - start))
        return [t for t in times if start <= t < stop]


# ---------------------------------------------------------------- loop figures

def lock_vctrl(fit, band, ndiv, kv_scale=1.0):
    """VCTRL at which the band runs at N times the reference."""
    target = ndiv * REFERENCE_HZ
    low, high = 0.0, fit.vdd
    g = lambda v: fit.frequency(band, v, kv_scale) - target
    if g(low) * g(high) > 0:
        raise ModelError(f"band {band} does not reach {target / 1e9:g} GHz between 0 V and VDD")
    return float(optimize.brentq(g, low, high, xtol=1e-7))


def trim_counts(fit, ndiv):
    """Band by the band search's count at VM, and the gain trim's 8-window counts at VM and VH."""
    band = nearest_band(lambda b: fit.frequency(b, fit.ladder_v["vm"]), ndiv)
    c_mid = count(fit.frequency(band, fit.ladder_v["vm"]), TRIM_WINDOWS)
    c_high = count(fit.frequency(band, fit.ladder_v["vh"]), TRIM_WINDOWS)
    return band, c_mid, c_high


def pick(fit, ndiv, gain_target=trim_rule.GAIN_TARGET):
    """Band and trim code as the helper would pick them, or TrimError where the rule fails."""
    band, c_mid, c_high = trim_counts(fit, ndiv)
    return band, trim_rule.trim_code(c_mid, c_high, gain_target), c_mid, c_high


def open_loop(kd, period, r, c1, c2, kv_over_f0, lowpass, pade_order=PADE_ORDER):
    """L(s) = (Kd/T) Z(s) (Kv/f0)/s / (1 + s tau_lp) exp(-s T/2), Kd the charge per second of timing error."""
    impedance = control.tf([r * c1, 1], [r * c1 * c2, c1 + c2, 0])
    ring = control.tf([kv_over_f0], [1, 0])
    lag = control.tf([1], [lowpass, 1])
    numerator, denominator = control.pade(period / 2, pade_order)
    return (kd / period) * impedance * ring * lag * control.tf(numerator, denominator)


def closed_loop_figures(loop, points=4000):
    """Closed-loop -3 dB bandwidth (Hz) and jitter peaking (dB) of H = L / (1 + L)."""
    closed = control.feedback(loop, 1)
    if np.any(np.real(control.poles(closed)) >= 0):
        raise ModelError("the closed loop is unstable")
    level = abs(complex(closed(0j))) / math.sqrt(2)
    magnitude = lambda f: abs(complex(closed(2j * math.pi * f)))
    grid = np.logspace(3, 11, points)
    response = np.array([magnitude(f) for f in grid])
    below = np.nonzero(response < level)[0]
    if not below.size or below[0] == 0:
        raise ModelError("the closed loop has no -3 dB point between 1 kHz and 100 GHz")
    k = below[0]
    bandwidth = optimize.brentq(lambda f: magnitude(f) - level, grid[k - 1], grid[k], xtol=1.0)
    peaking = 20 * math.log10(max(float(response.max()) / (level * math.sqrt(2)), 1.0))
    return float(bandwidth), peaking


def dynamics(fit, ndiv, gain_target=trim_rule.GAIN_TARGET, trim=None, charge_scale=1.0):
    """Band, trim, lock point and the small-signal loop at N.

    TRIM of None takes the gain trim's code and raises TrimError where the
    rule fails; a given TRIM is used as it stands. CHARGE_SCALE multiplies
    the detector's charge slope, for a die whose pump and sampled slope
    differ from the fit's."""
    if not (math.isfinite(_finite("charge scale", charge_scale)) and charge_scale > 0):
        raise ModelError(f"the charge scale must be positive, got {charge_scale!r}")
    band, c_mid, c_high = trim_counts(fit, ndiv)
    unclamped = trim_rule.unclamped(c_mid, c_high, gain_target)
    code = trim_rule.trim_code(c_mid, c_high, gain_target) if trim is None else trim
    vctrl = lock_vctrl(fit, band, ndiv)
    kv = fit.kv(band, vctrl)
    bandwidth, peaking = loop_figures(fit, ndiv, code, kv, charge_scale)
    return {"band": band, "trim": code, "trim_unclamped": unclamped, "c_mid": c_mid, "c_high": c_high,
            "vctrl_v": vctrl, "kv_hz_per_v": kv, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking}


def loop_figures(fit, ndiv, code, kv, charge_scale=1.0):
    """Closed-loop bandwidth (Hz) and peaking (dB) of FIT's loop at N, TRIM CODE and ring gain KV (Hz/V)."""
    loop = open_loop(fit.charge_slope(code) * charge_scale, PERIOD, fit.r_ohm, fit.c1_f, fit.c2_f,
                     kv / (ndiv * REFERENCE_HZ), fit.lowpass_s)
    return closed_loop_figures(loop)


def worst_peaking(results):
    """(N, dB) of the largest peaking, the first N on a tie."""
    if not results:
        raise ModelError("no loop figures to pick the worst from")
    return max(results.items(), key=lambda item: (item[1]["peaking_db"], -item[0]))


def bandwidth_span(results):
    """Least and greatest bandwidth over the N of RESULTS, MHz."""
    if not results:
        raise ModelError("no loop figures to pick the bandwidth from")
    values = [result["bw_mhz"] for result in results.values()]
    return min(values), max(values)


def loop_parameters(fit, trim, ndiv=24):
    """The jitter estimate's loop, from the fit at N = 24 and TRIM."""
    from . import jitter

    char = fit.characteristic()
    band = nearest_band(lambda b: fit.frequency(b, fit.ladder_v["vm"]), ndiv)
    vctrl = lock_vctrl(fit, band, ndiv)
    slope = char.sampled_slope
    gm = fit.charge_slope(trim) / (slope * char.pulse_s)
    return jitter.LoopParameters(slope_v_per_s=slope, gm_s=gm, pulse_s=char.pulse_s, reference_hz=REFERENCE_HZ,
                                 r_ohm=fit.r_ohm, c1_f=fit.c1_f, c2_f=fit.c2_f,
                                 kv_hz_per_v=fit.kv(band, vctrl), f0_hz=ndiv * REFERENCE_HZ)


# ---------------------------------------------------------------- temperature move
# Band and TRIM are picked once, at START, and held in LOCKED, so when the
# die's temperature moves the loop holds N x 250 MHz by moving VCTRL along
# the same band, where the ring's gain is not the one trimmed.

TEMPERATURE_ENDS = (0.0, 100.0)
MOVE_NDIV        = tuple(range(NDIV_RANGE[0], NDIV_RANGE[1] + 1))
# A held band's lock point moves past the ladder's taps, so the shape band
# is measured between them and the compliance ends and beyond the upper end.
MOVE_EXTRA_V     = (0.20, 0.45, 0.55, 0.60)

_TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)


def header_temperature(header):
    """The temperature (degrees C) that the corner's header sets with its one .temp line."""
    try:
        text = Path(header).read_text()
    except OSError as fault:
        raise ModelError(f"{header}: {fault}") from None
    found = [match.group(1) for line in text.splitlines() if (match := _TEMP_LINE.match(line))]
    if len(found) != 1:
        raise ModelError(f"{header} sets .temp {len(found)} times, not once")
    try:
        return _finite(".temp", float(found[0]))
    except ValueError:
        raise ModelError(f"{header}: .temp {found[0]!r} is not a number") from None


def header_at(header, folder, temp):
    """A copy of the corner's header in FOLDER with its .temp line set to TEMP."""
    header_temperature(header)
    lines = Path(header).read_text().splitlines(keepends=True)
    text = "".join(f".temp {temp:g}\n" if _TEMP_LINE.match(line) else line for line in lines)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temp:g}C.spice"
    path.write_text(text)
    return path


def end_fits(header, netlist, folder, ends=TEMPERATURE_ENDS):
    """{temperature: CornerFit} at each temperature end, at the corner's process and supply.

    Every N from 20 to 28 is picked at each end, and each end also measures
    at VM and VH the bands that the other ends pick, so that a band held
    from another temperature stands on its own points. The comparator is
    idle through the detector sweep, as in integer LOCKED."""
    _, vdd, _, _ = corner_environment()
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    places, headers, taps, tunings = {}, {}, {}, {}
    for temp in ends:
        places[temp] = detector.prepare(folder / f"{temp:g}C")
        headers[temp] = header_at(header, places[temp], temp).resolve()
        taps[temp] = ladder_taps(headers[temp], netlist, places[temp], vdd)
        tunings[temp] = tuning_points(headers[temp], netlist, places[temp] / "osc", vdd, taps[temp], MOVE_NDIV,
                                      extra_v=MOVE_EXTRA_V)
    for temp in ends:
        others = sorted({int(b) for t in ends if t != temp for b in tunings[t]["picks"].values()})
        tunings[temp] = tuning_points(headers[temp], netlist, places[temp] / "osc", vdd, taps[temp], MOVE_NDIV,
                                      extra_v=MOVE_EXTRA_V, bands=others, known=tunings[temp])
    return {temp: fit_corner(headers[temp], netlist, places[temp], taps=taps[temp], tuning=tunings[temp],
                             comparator=False)
            for temp in ends}


def temperature_move(calibrated, running, ndiv, gain_target=trim_rule.GAIN_TARGET):
    """The loop at RUNNING's temperature with the band and TRIM picked at CALIBRATED's.

    The band and code are the helper's rule on CALIBRATED's counts, the
    nearest legal code where the rule fails there (trim_failed). The lock
    point, the ring's gain there, the detector, pump and low-pass are
    RUNNING's. Where the held band no longer reaches N x 250 MHz the loop
    cannot hold lock on it: reached is False and the bandwidth is 0."""
    band, c_mid, c_high = trim_counts(calibrated, ndiv)
    try:
        code, trim_failed = trim_rule.trim_code(c_mid, c_high, gain_target), False
    except trim_rule.TrimError:
        code, trim_failed = trim_rule.nearest_code(c_mid, c_high, gain_target), True
    result = {"band": band, "trim": code, "trim_failed": trim_failed, "reached": True,
              "vctrl_cal_v": lock_vctrl(calibrated, band, ndiv)}
    try:
        vctrl = lock_vctrl(running, band, ndiv)
    except ModelError:
        return result | {"reached": False, "vctrl_v": math.nan, "kv_hz_per_v": 0.0, "bw_mhz": 0.0,
                         "peaking_db": math.nan}
    kv = running.kv(band, vctrl)
    if kv <= 0:
        return result | {"reached": False, "vctrl_v": vctrl, "kv_hz_per_v": kv, "bw_mhz": 0.0,
                         "peaking_db": math.nan}
    bandwidth, peaking = loop_figures(running, ndiv, code, kv)
    return result | {"vctrl_v": vctrl, "kv_hz_per_v": kv, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking}


def temperature_moves(fits, ndivs=MOVE_NDIV, gain_target=trim_rule.GAIN_TARGET):
    """{(calibrated, running, N): temperature_move} for every ordered pair of distinct ends in FITS."""
    if len(fits) < 2:
        raise ModelError("a temperature move needs fits at two temperatures")
    return {(cal, run, n): temperature_move(fits[cal], fits[run], n, gain_target)
            for cal in fits for run in fits if cal != run for n in ndivs}


def move_span(moves):
    """(least bandwidth, greatest bandwidth, greatest peaking) over MOVES, and the key of each.

    A move whose band no longer reaches the rate counts as 0 MHz and has no
    peaking; where no move has a peaking the peaking is NaN."""
    if not moves:
        raise ModelError("no temperature moves to pick the worst from")
    low = min(moves, key=lambda k: (moves[k]["bw_mhz"], k))
    high = max(moves, key=lambda k: (moves[k]["bw_mhz"], tuple(-x for x in k)))
    peaked = [k for k in moves if math.isfinite(moves[k]["peaking_db"])]
    worst = max(peaked, key=lambda k: (moves[k]["peaking_db"], tuple(-x for x in k))) if peaked else None
    return {"bw_min": (moves[low]["bw_mhz"], low), "bw_max": (moves[high]["bw_mhz"], high),
            "peaking": (moves[worst]["peaking_db"], worst) if worst else (math.nan, None)}


def phase_trajectory(fit, ndiv, band, trim, c1_v, start_phase_s, cycles, *, vctrl_v=None, seed=1):
    """Phase error of each reference cycle of the stepped loop from presets, pump on and helper idle.

    C1_V of None starts C1 at the model's own lock voltage for the band, which
    is the fair start where the transistor run was preset to lock open loop.
    The sampled noise is left out, as the transistor run has none."""
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, got {cycles!r}")
    if c1_v is None:
        c1_v = lock_vctrl(fit, band, ndiv)
    plant = Plant(fit, ndiv, start_vctrl=c1_v, start_phase_s=start_phase_s, sample_noise_s=0.0, seed=seed)
    if vctrl_v is not None:
        plant.x[1] = plant.x[2] = _finite("vctrl_v", vctrl_v)
    controls = Controls(en=1, band=band, trim=trim, hold=0, hsel=0, fup=0, fdn=0, ssen=1)
    return np.array([plant.step(controls)[1].phase_error_s for _ in range(cycles)])


# ---------------------------------------------------------------- agreement with the transistors

def agreement(transistors_s, model_s, settle=50):
    """How far the model's phase-error trajectory lies from the transistors', cycle by cycle.

    Both are signed errors (s) at the same sampling instants from the same
    start, compared over the shorter run. The transistors' settled value is
    the mean of their own last SETTLE cycles. model_error_pct is the rms of
    the difference against the rms of the transistors' error about that
    settled value, the model_agreement row's figure. model_error_max_pct, the
    largest difference against the transistors' step (first error less the
    settled value), is printed beside it and judged by no row."""
    try:
        tx = np.asarray(transistors_s, dtype=float)
        md = np.asarray(model_s, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a trajectory is not a list of numbers") from None
    for name, value in (("transistors", tx), ("model", md)):
        if value.ndim != 1 or value.size == 0:
            raise ModelError(f"the {name}' trajectory is not a list of errors")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"the {name}' trajectory holds a value that is not finite")
    if isinstance(settle, bool) or not isinstance(settle, numbers.Integral) or settle < 1:
        raise ModelError(f"settle must be a positive count, got {settle!r}")
    count = min(tx.size, md.size)
    if count < settle + 1:
        raise ModelError(f"the trajectories share {count} cycles, fewer than {settle + 1}")
    tx, md = tx[:count], md[:count]

    settled = float(np.mean(tx[-settle:]))
    step = abs(tx[0] - settled)
    spread = float(np.sqrt(np.mean((tx - settled) ** 2)))
    if step < 1e-15 or spread < 1e-15:
        raise ModelError("the transistors' trajectory has no step to compare against")
    difference = md - tx
    model_settled = float(np.mean(md[-settle:]))
    return {"model_error_pct": float(np.sqrt(np.mean(difference ** 2))) / spread * 100,
            "model_error_max_pct": float(np.max(np.abs(difference))) / step * 100,
            "transistor_spread_ps": spread * 1e12,
            "model_settled_ps": model_settled * 1e12,
            "settled_difference_ps": (model_settled - settled) * 1e12,
            "compared_cycles": count}
