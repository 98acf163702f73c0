# ----------------------------------------------------------------------
# loop.py  whole-transistor lock run: presets, deck, figures
# ----------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import measure, ngspice, trim

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- plan
REFERENCE_HZ  = 250e6
NDIV          = 24
TARGET_HZ     = NDIV * REFERENCE_HZ
STEPS         = (3e-12, 2e-12, 1.5e-12)
LOCK_TIME     = 1.0e-6
LOCK_TIMEOUT  = 100 * 60
OPEN_TIME     = 30e-9
OPEN_FROM     = 10e-9
# The loop settles with the ring's rising crossing 27 to 38 ps before the
# sampling instant (the slope network's delay and the pump's offset), so a
# first instant 10 ps ahead of the crossing starts about 40 ps off lock.
START_OFFSET  = 10e-12
SETTLE_CYCLES = 50
COUNT_WINDOW  = 32
KV_NOMINAL    = 2.8e9
FREQ_TOLERANCE = 0.5e6

SIGNALS = ["v(xpll.osc_s)", "v(xpll.sck)", "v(xpll.pulse)", "v(clkout)", "i(vip)"]


@dataclasses.dataclass
class Preset:
    band: int
    trim: int
    vctrl: float
    delay: float = 4e-9
    step: float = STEPS[0]


def bits(value, width=4):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, preset, *, ssen, stop, ring_kick, out):
    """The whole PLL with a reference driver and the logic's clock loads."""
    rail = {0: "0", 1: "vip"}
    band = " ".join(rail[bit] for bit in bits(preset.band))
    trim = " ".join(rail[bit] for bit in bits(preset.trim))
    kick = " ".join(f"v(xpll.xring.{node})={value}" for node, value in ring_kick.items())
    return f"""luazi-clock lock run
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/pll.sp"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges from the source, then a kit inverter as the real driver
Vsrc src 0 PULSE(0 {{vdd}} {preset.delay:.6e} 30p 30p {0.5 / REFERENCE_HZ - 30e-12:.6e} {1 / REFERENCE_HZ:.6e})
Xdrv 0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- loop
Xpll vip 0 ref vip {band} {trim} 0 0 0 0 0 {rail[ssen]} clkout pre refo pll

* ---------------------------------------------------------------- logic clock loads
Xpreload 0 vbench pre  0 prequiet DFFHQNx1_ASAP7_75t_R
Xrefload 0 vbench refo 0 refquiet DFFHQNx1_ASAP7_75t_R

* The operating point of a ring has no oscillation and does not converge
* here, so the run starts from these nodes with every other node at 0 V.
.ic v(xpll.c1top)={preset.vctrl:.6f} v(xpll.vctrl)={preset.vctrl:.6f} {kick}
""" + ngspice.transient(preset.step, stop, SIGNALS, out)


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


def open_loop(header, netlist, folder, preset, ring_kick, name):
    """Frequency of the free-running ring inside the whole deck, pump disabled, C1 held at the preset."""
    out = f"{name}.dat"
    ngspice.run(deck(header, netlist, preset, ssen=0, stop=OPEN_TIME, ring_kick=ring_kick, out=out),
                folder, name, stop_time=OPEN_TIME)
    time, data = waveforms(Path(folder) / out)
    vdd = ngspice.corner_vdd()
    frequency, first = free_running(time, data["v(xpll.osc_s)"], data["v(xpll.sck)"], vdd, preset.delay, name)
    (Path(folder) / out).unlink()
    return frequency, first


def find_lock_point(header, netlist, folder, preset, kv, ring_kick, log):
    """Secant search on C1's voltage until the open-loop ring runs within FREQ_TOLERANCE of the target."""
    guesses, found = [preset.vctrl], []
    for attempt in range(5):
        trial = dataclasses.replace(preset, vctrl=guesses[-1])
        frequency, first = open_loop(header, netlist, folder, trial, ring_kick, f"open{attempt}")
        found.append((trial.vctrl, frequency, first))
        log.append(f"open loop {attempt}: vctrl {trial.vctrl:.5f} V gives {frequency / 1e9:.5f} GHz")
        if abs(frequency - TARGET_HZ) < FREQ_TOLERANCE:
            return trial.vctrl, frequency, first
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
