# ----------------------------------------------------------------------
# loop.py  whole-transistor lock run: presets, deck, figures
# ----------------------------------------------------------------------

import dataclasses
import math
import numbers
import os
import re
from pathlib import Path

import numpy as np

from . import measure, ngspice, trim

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- plan
REFERENCE_HZ  = 250e6
NDIV          = 24
NDIV_RANGE    = (20, 28)
TARGET_HZ     = NDIV * REFERENCE_HZ
STEPS         = (3e-12, 2e-12)
# At 2 ps a whole-deck lock run of LOCK_TIME is 225,000 points, about 45
# minutes, so a corner whose deck needs that step gets the settling and
# tenfold runs in its place. LOCK_TIME and SETTLE_TIME rest on the 1.0 us
# runs of design notes section 6.7. The time-outs guard against a hung run only.
WHOLE_STEP    = 3e-12
LOCK_TIME     = 450e-9
SETTLE_TIME   = 350e-9
LOCK_TIMEOUT  = 80 * 60
WHOLE_TIME    = 1.0e-6
WHOLE_TIMEOUT = 180 * 60
OPEN_TIME     = 14e-9
OPEN_FROM     = 6e-9
# The loop settles with the ring's rising crossing 13 to 24 ps before the
# sampling instant (the slope network's delay), so a first instant 22 ps
# ahead of the crossing starts 36 to 44 ps off lock.
START_OFFSET  = 22e-12
SETTLE_CYCLES = 50
COUNT_WINDOW  = 32
KV_NOMINAL    = 2.8e9
# The pump's balance trim OFS7..OFS0 at mid-code, no added offset
OFS_MID       = 128
OFS_BITS      = 8
FREQ_TOLERANCE = 0.5e6

# ---------------------------------------------------------------- tenfold run
TENFOLD_CYCLES = 10
TENFOLD_OFFSET = 5e-12
# C1 and C2 of circuits/filter.sp before the corner's capacitor scale
C1_F           = 100e-12
C2_F           = 2e-12

# ---------------------------------------------------------------- behavioural ring
TAP_GAIN      = 1.5
PHASE_CAP     = 1e-12
AMPLITUDE_HZ  = 1e9
PHASE_KICK    = {"x": 1.0, "y": 0.0, "x8": 1.0, "y8": 0.0}

SIGNALS = ["v(xpll.osc_s)", "v(xpll.sck)", "v(xpll.pulse)", "v(clkout)", "i(vip)"]
FILTER_SIGNALS = ["v(xpll.c1top)", "v(xpll.vctrl)"]


@dataclasses.dataclass
class Preset:
    band: int
    trim: int
    vctrl: float
    delay: float = 4e-9
    step: float = STEPS[0]


def use_ndiv(ndiv):
    """Aim the presets, the open-loop search and the lock runs at N times the reference."""
    global NDIV, TARGET_HZ
    if isinstance(ndiv, bool) or not isinstance(ndiv, numbers.Integral) or \
            not NDIV_RANGE[0] <= ndiv <= NDIV_RANGE[1]:
        raise ValueError(f"N = {ndiv!r} lies outside {NDIV_RANGE[0]} to {NDIV_RANGE[1]}")
    NDIV, TARGET_HZ = int(ndiv), int(ndiv) * REFERENCE_HZ


def bits(value, width=4):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, preset, *, ssen, cen, stop, ring_kick, out, signals=SIGNALS, model=None, initial=None,
         ofs=OFS_MID):
    """The whole PLL with a reference driver and the logic's clock loads.

    CEN 1 strobes the comparator every cycle, as in PHASE_LOCK; CEN 0 leaves
    it idle, as in integer LOCKED between servo blocks. OFS is the pump's
    balance trim code.
    With MODEL (a RingModel) the ring's core and the prescaler's divider are
    behavioural, and every other device is the transistor deck's own.
    INITIAL gives more starting voltages, by node under the pll instance."""
    rail = {0: "0", 1: "vip"}
    top, core = ("pll", "") if model is None else ("pll_model", model.netlist(netlist))
    band = " ".join(rail[bit] for bit in bits(preset.band))
    trim = " ".join(rail[bit] for bit in bits(preset.trim))
    balance = " ".join(rail[bit] for bit in bits(ofs, OFS_BITS))
    kick = " ".join(f"v(xpll.xring.{node})={value}" for node, value in ring_kick.items())
    kick += "".join(f" v(xpll.{node})={value:.6f}" for node, value in (initial or {}).items())
    return f"""luazi-clock lock run
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/pll.sp"
{core}
* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges from the source, then a kit inverter as the real driver
Vsrc src 0 PULSE(0 {{vdd}} {preset.delay:.6e} 30p 30p {0.5 / REFERENCE_HZ - 30e-12:.6e} {1 / REFERENCE_HZ:.6e})
Xdrv 0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- loop
Xpll vip 0 ref vip {band} {trim} 0 0 0 0 0 {rail[ssen]} 0 0 {balance} {rail[cen]} clkout pre refo comp {top}

* ---------------------------------------------------------------- logic clock loads
* PRE and REFO each drive the root buffer of a clock tree in the logic. A kit
* flip-flop here cost 45% of every time point for the same input load.
Xpreload 0 vbench pre  preroot BUFx2_ASAP7_75t_R
Xrefload 0 vbench refo refroot BUFx2_ASAP7_75t_R
* COMP drives one flip-flop's D input in the logic
Xcmpload 0 vbench comp compq INVx1_ASAP7_75t_R

* The operating point of a ring has no oscillation and does not converge
* here, so the run starts from these nodes with every other node at 0 V.
.ic v(xpll.c1top)={preset.vctrl:.6f} v(xpll.vctrl)={preset.vctrl:.6f} {kick}
""" + ngspice.transient(preset.step, stop, signals, out)


def waveforms(path):
    time, data = measure.read_wrdata(path, SIGNALS)
    return time, data


def free_running(time, osc, sck, vdd, delay, name):
    """Frequency of OSC_S after OPEN_FROM, and the phase error at the first sampling instant after DELAY."""
    rises = measure.crossings(time, osc, vdd / 2, "rise")
    kept = rises[rises > OPEN_FROM]
    if len(kept) < 20:
        raise ngspice.SimulationError(f"{name}: the ring gave {len(kept)} rising edges after {OPEN_FROM:.3g} s")
    frequency = (len(kept) - 1) / (kept[-1] - kept[0])

    # A uic start can toggle SCK once before the reference arrives, so the
    # first sampling instant is the first falling edge after the delay.
    samples = measure.crossings(time, sck, vdd / 2, "fall")
    samples = samples[samples > delay]
    if not len(samples):
        raise ngspice.SimulationError(f"{name}: SCK never fell after {delay:.3g} s")
    first = measure.phase_errors(samples[:1], rises)[0]
    return frequency, first


def open_loop(header, netlist, folder, preset, ring_kick, name, model=None):
    """Frequency of the free-running ring inside the whole deck, pump disabled, C1 held at the preset."""
    out = f"{name}.dat"
    # Nothing reads the comparator while the pump is off, and its idle strobe
    # leaves the gate load on SCK as it is, so the sampling instant is the lock run's.
    ngspice.run(deck(header, netlist, preset, ssen=0, cen=0, stop=OPEN_TIME, ring_kick=ring_kick, out=out,
                     model=model),
                folder, name, stop_time=OPEN_TIME)
    time, data = waveforms(Path(folder) / out)
    vdd = ngspice.corner_vdd()
    frequency, first = free_running(time, data["v(xpll.osc_s)"], data["v(xpll.sck)"], vdd, preset.delay, name)
    (Path(folder) / out).unlink()
    return frequency, first


def find_lock_point(header, netlist, folder, preset, kv, ring_kick, log, model=None, name="open"):
    """Secant search on C1's voltage until the open-loop ring runs within FREQ_TOLERANCE of the target.

    Returns (vctrl, frequency, first, found) with FOUND every (vctrl, frequency, first) run."""
    guesses, found = [preset.vctrl], []
    for attempt in range(5):
        trial = dataclasses.replace(preset, vctrl=guesses[-1])
        frequency, first = open_loop(header, netlist, folder, trial, ring_kick, f"{name}{attempt}", model)
        found.append((trial.vctrl, frequency, first))
        log.append(f"{name} {attempt}: vctrl {trial.vctrl:.5f} V gives {frequency / 1e9:.5f} GHz")
        if abs(frequency - TARGET_HZ) < FREQ_TOLERANCE:
            return trial.vctrl, frequency, first, found
        if len(found) == 1:
            slope = kv
        else:
            (v0, f0, _), (v1, f1, _) = found[-2], found[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else kv
        if slope <= 0:
            raise ngspice.SimulationError("the ring's frequency does not rise with VCTRL")
        guesses.append(trial.vctrl + (TARGET_HZ - frequency) / slope)
    raise ngspice.SimulationError(f"no C1 preset within {FREQ_TOLERANCE / 1e6:g} MHz of {TARGET_HZ / 1e9:g} GHz: {found}")


def trim_code(frequency_vm, frequency_vh, gain_target=trim.GAIN_TARGET):
    """The pump code by the gain trim's rule, from the ring's frequencies at the ladder's VM and VH."""
    return trim.trim_code(*trim.counts(frequency_vm, frequency_vh), gain_target)


def ladder_taps(header, netlist, folder):
    """VL, VM and VH of the hold ladder at the corner, from an operating point of the filter."""
    text = f"""luazi-clock hold ladder
.include "{header}"
.include "{netlist}"
Vip  vip 0 {{vdd}}
Xf   vip 0 vctrl c1top vip 0 0 filter
.control
op
print v(xf.vl) v(xf.vm) v(xf.vh)
.endc
.end
"""
    Path(folder).mkdir(parents=True, exist_ok=True)
    log = ngspice.run(text, folder, "ladder")
    taps = []
    for name in ("vl", "vm", "vh"):
        found = re.search(rf"(?m)^\s*v\(xf\.{name}\)\s*=\s*(\S+)", log)
        if not found:
            raise ngspice.SimulationError(f"the ladder run printed no v(xf.{name}); see {folder}/ladder.log")
        taps.append(float(found.group(1)))
    if not taps[0] < taps[1] < taps[2]:
        raise ngspice.SimulationError(f"ladder taps out of order: {taps}")
    return tuple(taps)


def figures(path, vdd, ndiv=NDIV):
    time, data = waveforms(path)
    rises = measure.crossings(time, data["v(xpll.osc_s)"], vdd / 2, "rise")
    samples = measure.crossings(time, data["v(xpll.sck)"], vdd / 2, "fall")
    samples = samples[(samples > rises[0] + 0.5e-9) & (samples < rises[-1] - 0.5e-9)]
    errors = measure.phase_errors(samples, rises)
    lock = measure.lock_figures(errors, SETTLE_CYCLES)
    cycles, cycles_signed = measure.cycle_error(rises, samples, ndiv, COUNT_WINDOW)
    end = time[-1]
    window = SETTLE_CYCLES / REFERENCE_HZ
    duty = measure.duty(time, data["v(clkout)"], vdd / 2, end - window, end)
    power = measure.power_mw(time, data["i(vip)"], vdd, end - window, end)
    pulse = measure.duty(time, data["v(xpll.pulse)"], vdd / 2, end - window, end) / 100 / REFERENCE_HZ
    values = dict(lock) | {"cycle_error": cycles, "cycle_error_signed": cycles_signed,
                           "power_mw": power, "duty_pct": duty, "pulse_width_ps": pulse * 1e12}
    return values, samples, errors


# ---------------------------------------------------------------- tenfold run
def tenfold_figures(path, vdd, settled, c1, c2, after, ndiv=NDIV, cycles=TENFOLD_CYCLES):
    """Count and correction of a short whole-deck run started in lock a few ps off the settled phase SETTLED (s).

    The correction is right when the charge put on the filter over the cycles
    has the sign of the starting offset: a late ring (positive offset) must
    get positive charge, which raises VCTRL and the ring's frequency."""
    time, data = measure.read_wrdata(path, SIGNALS + FILTER_SIGNALS)
    rises = measure.crossings(time, data["v(xpll.osc_s)"], vdd / 2, "rise")
    samples = measure.crossings(time, data["v(xpll.sck)"], vdd / 2, "fall")
    # A uic start can toggle SCK before the reference arrives, so the count
    # starts at the first sampling instant after the reference's delay.
    samples = samples[samples > after]
    if samples.size < cycles + 1:
        raise ValueError(f"{path}: {samples.size} sampling instants after {after:.4g} s, need {cycles + 1}")
    samples = samples[:cycles + 1]
    counts = measure.cycle_counts(rises, samples)
    errors = measure.phase_errors(samples, rises)
    charge = measure.filter_charge(time, data["v(xpll.c1top)"], data["v(xpll.vctrl)"], c1, c2, samples)
    offset = errors[0] - settled
    total = float(np.sum(charge))
    if offset == 0 or total == 0:
        raise ValueError(f"{path}: no offset or no charge, so the sign of the correction is undecided")
    window = (samples[0], samples[-1])
    pulse = measure.duty(time, data["v(xpll.pulse)"], vdd / 2, *window) / 100 / REFERENCE_HZ
    return {
        "tenfold_cycle_error": int(np.max(np.abs(counts - ndiv))),
        "tenfold_cycle_error_signed": int(np.sum(counts - ndiv)),
        "tenfold_offset_ps": offset * 1e12,
        "tenfold_charge_fc": total * 1e15,
        "tenfold_first_charge_fc": float(charge[0]) * 1e15,
        "correction_sign_ok": int(np.sign(total) == np.sign(offset)),
        "power_mw": measure.power_mw(time, data["i(vip)"], vdd, *window),
        "duty_pct": measure.duty(time, data["v(clkout)"], vdd / 2, *window),
        "pulse_width_ps": pulse * 1e12,
    }


def corner_capacitors():
    """C1 and C2 of the filter at the corner, from the corner's capacitor scale."""
    try:
        scale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
    except ValueError:
        raise ngspice.SimulationError(f"SIGNOFF_CSCALE is not a number: {os.environ['SIGNOFF_CSCALE']!r}") from None
    return C1_F * scale, C2_F * scale


# ---------------------------------------------------------------- behavioural ring
def subckt_lines(text, name):
    """Logical lines of subcircuit NAME in a netlist, continuations joined and comments dropped."""
    lines, inside = [], False
    for raw in text.split("\n"):
        line = raw.split(" $")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:].strip()
            else:
                lines.append(line.strip())
    raise ValueError(f"the netlist holds no complete subcircuit {name}")


def kept_devices(text):
    """Real devices of the ring and prescaler that the behavioural core keeps.

    These are the isolation inverters and the prescaler's output inverter as
    drivers, and as loads the gates that VCTRL and OSC_D drive, with their
    channels tied to the bulk."""
    kept = []
    outputs = {"OSC_S", "OSC_D", "OSC_O", "PRE"}
    for cell, loaded in (("ring", "VCTRL"), ("prescaler", "OSC_D")):
        for line in subckt_lines(text, cell):
            words = line.split()
            kind = words[0][0].upper()
            if kind == "N" and len(words) >= 6:
                drain, gate, source, bulk = (word.upper() for word in words[1:5])
                if drain in outputs:
                    kept.append(" ".join([f"{words[0]}_{cell}"] + words[1:]))
                elif gate == loaded:
                    kept.append(" ".join([f"{words[0]}_{cell}_load", bulk, gate, bulk, bulk] + words[5:]))
            elif kind == "C" and {word.upper() for word in words[1:3]} & outputs:
                kept.append(" ".join([f"{words[0]}_{cell}"] + words[1:]))
    drivers = {line.split()[1].upper() for line in kept if line[0].upper() == "N"}
    if not outputs <= drivers:
        raise ValueError(f"the netlist's ring and prescaler drive only {sorted(drivers & outputs)}")
    return kept


@dataclasses.dataclass
class RingModel:
    """Ring core and divide-by-8 as a phase on the unit circle, tuned linearly about a lock point."""
    frequency: float
    vctrl: float
    gain: float
    step: float
    tap_gain: float = TAP_GAIN

    def __post_init__(self):
        for name in ("frequency", "gain", "step"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"ring model {name} must be positive, got {value!r}")

    def radians(self, divide=1):
        """Angular frequency over DIVIDE as a B-source expression of VCTRL.

        The trapezoidal rule turns a rotation of w h a step into 2 atan(w h / 2),
        so w is raised by that factor at the lock point to run at FREQUENCY."""
        ideal = math.pi * self.frequency * self.step / divide
        warp = math.tan(ideal) / ideal
        return (f"{2 * math.pi * warp / divide:.9g}*({self.frequency:.9g}+{self.gain:.9g}"
                f"*(v(VCTRL,VSS)-{self.vctrl:.9g}))")

    def netlist_core(self):
        """The phase pairs and the B-source taps, in the nodes of the ring_model subcircuit."""
        amplitude, cap = f"{AMPLITUDE_HZ:.6g}", f"{PHASE_CAP:.6g}"

        def pair(x, y, divide):
            w = self.radians(divide)
            radius = f"(1-v({x},VSS)*v({x},VSS)-v({y},VSS)*v({y},VSS))"
            return [
                f"C{x.upper()} {x} VSS {cap}",
                f"C{y.upper()} {y} VSS {cap}",
                f"B{x.upper()} VSS {x} I={cap}*(-{w}*v({y},VSS)+{amplitude}*{radius}*v({x},VSS))",
                f"B{y.upper()} VSS {y} I={cap}*({w}*v({x},VSS)+{amplitude}*{radius}*v({y},VSS))",
            ]

        gain, divided, half = f"{self.tap_gain:.6g}", f"{8 * self.tap_gain:.6g}", "0.5*v(VDD,VSS)"
        return "\n".join(pair("x", "y", 1) + pair("x8", "y8", 8) + [
            f"BT1 TAP1 VSS V={half}*(1+tanh({gain}*v(y,VSS)))",
            f"BT2 TAP2 VSS V={half}*(1+tanh({gain}*(0.866025404*v(x,VSS)-0.5*v(y,VSS))))",
            f"BT3 TAP3 VSS V={half}*(1+tanh({gain}*(-0.866025404*v(x,VSS)-0.5*v(y,VSS))))",
            f"BQ3 Q3 VSS V={half}*(1+tanh({divided}*v(y8,VSS)))",
        ])

    def netlist(self, netlist_path):
        """The ring_model subcircuit and a top level pll_model that uses it in place of ring and prescaler."""
        kept = "\n".join(kept_devices(Path(netlist_path).read_text()))
        top = re.sub(r"(?im)^(\s*\.subckt\s+)pll\b", r"\1pll_model", pll_text())
        top = re.sub(r"(?im)^(\s*\.ends\s+)pll\b", r"\1pll_model", top)
        top = re.sub(r"(?im)^Xring\b.*\n(\+.*\n)*", "Xring VDD VSS VCTRL EN OSC_S OSC_D OSC_O PRE ring_model\n", top)
        top = re.sub(r"(?im)^Xpre\b.*\n(\+.*\n)*", "", top)
        if "ring_model" not in top or re.search(r"(?im)^Xpre\b", top):
            raise ValueError("circuits/pll.sp no longer has the Xring and Xpre lines the behavioural deck replaces")
        return f"""
* ---------------------------------------------------------------- behavioural ring and prescaler
* {self.frequency / 1e9:.6f} GHz at VCTRL {self.vctrl:.6f} V, {self.gain / 1e9:.4f} GHz/V
.subckt ring_model VDD VSS VCTRL EN OSC_S OSC_D OSC_O PRE
{self.netlist_core()}
{kept}
.ends ring_model
{top}"""


def pll_text():
    return (ROOT / "circuits" / "pll.sp").read_text()
