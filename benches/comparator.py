#!/usr/bin/env python3
# ----------------------------------------------------------------------
# comparator.py  comparator offset, kick and decision time
# ----------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import comparator, detector, jitter, measure, ngspice, spur  # noqa: E402

# ---------------------------------------------------------------- plan
PERIOD       = comparator.PERIOD
FIRST        = 2e-9
STEP         = 3e-12
VCTRL        = 0.33
SETTLE       = 4
READ_AFTER   = 0.15e-9
SEEDS        = range(1, 11)
SEED_CORNER  = "ss"
# Threshold search: the first staircase spans the range, each later one
# fills the turn that the held inputs so far leave with evenly spaced levels.
SEARCH       = ((-8e-3, 8e-3), (7, 9))
SEED_SEARCH  = ((-36e-3, 36e-3), (13, 11, 5))
# OSC_S levels about VREF of the run that maps the applied level to the held
# input, either side of the held input's zero, and the cycles held at each
MAP_LEVELS   = (-0.16, -0.06)
MAP_CYCLES   = 4
# The input switch shares VS with CI's last value, which shrinks an input
# that alternates each cycle by about a quarter, so OSC_S steps by 0.9 mV
# either side for a held input near 0.5 mV or more.
SMALL_INPUT  = 0.9e-3
BLOCK        = 2
BLOCKS       = 3
IDLE_CYCLES  = 2
BEAT_SLIP    = 10e-12
BEAT_CYCLES  = 15
OSC_HZ       = 6.0e9
TIMEOUT_S    = 900
PREAMP_NODES = ("st", "dv", "dr", "pa", "pb", "vc")
SIGNALS      = ["v(sck)", "v(vs)", "v(vref)", "v(comp)", "v(pulse)"]


# ---------------------------------------------------------------- stimulus
def stair(levels, vref):
    """OSC_S held at VREF plus each level for one reference cycle, changing in the hold phase before it."""
    points = [f"0 {vref + levels[0]:.6f}"]
    for k, level in enumerate(levels[1:], start=1):
        change = FIRST + (k - 0.75) * PERIOD
        points.append(f"{change:.6e} {vref + levels[k - 1]:.6f} {change + 20e-12:.6e} {vref + level:.6f}")
    return "PWL(" + " ".join(points) + ")"


def held_source(levels, vref):
    return f"Vosc   oscd 0 {stair(levels, vref)}\nRosc   oscd osc_s 1k"


def preamp_point(header, netlist, folder, vref):
    """The comparator's own nodes at DC with VS and VREF at VREF, in the track phase."""
    text = ngspice.run(f"""luazi-clock comparator at DC
.include "{header}"
.include "{netlist}"
Vip    vip  0 {{vdd}}
Vref   vref 0 {vref:.6f}
Vvs    vs   0 {vref:.6f}
Xcomp  vip 0 vs vref vip vip vip comp comparator
.control
op
print {" ".join(f"v(xcomp.{node})" for node in PREAMP_NODES)}
.endc
.end
""", folder, "preamp_dc", timeout=TIMEOUT_S)
    point = {}
    for node in PREAMP_NODES:
        found = re.findall(rf"(?im)^\s*v\(xcomp\.{node}\)\s*=\s*(\S+)", text)
        if not found:
            raise comparator.ComparatorError(f"the DC run in {folder} printed no v(xcomp.{node})")
        point[node] = float(found[-1])
    return point


def deck(header, netlist, osc_source, out, stop, vref, point, enable="vip", enable_source=""):
    """Refbuf, sampler, pump at mid-code OFS and comparator, OSC_S from OSC_SOURCE, C1 holding VCTRL.

    The sampler's shorted dummy can leave the operating point singular, and
    the pump's does at ff, so the run starts from uic, with VG and the
    preamp's nodes at their DC levels because VG settles through RG over
    several ns. The pump's own VREF still takes about four cycles to settle."""
    preamp = " ".join(f"v(xcomp.{node})={value:.5f}" for node, value in point.items())
    return f"""luazi-clock comparator bench
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------- supplies
Vip    vip    0 {{vdd}}
Vbench vbench 0 {{vdd}}

* ---------------------------------------------------------------- reference
* 30 ps edges and one kit inverter. The source's rising edge is REF's falling
* edge, the sampling instant, from FIRST on.
Vsrc   src 0 PULSE(0 {{vdd}} {FIRST - 15e-12:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})
Xdrv   0 vbench src ref INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- sampled input
{osc_source}
{enable_source}
* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xrefb  vip 0 ref sck sckb pulse refo refbuf
Xsamp  vip 0 osc_s sck sckb vs sampler
Xpump  vip 0 vbn vbp vs pulse vip vip 0 0 0 0 0 0 0 vip 0 0 0 0 0 0 0 vctrl c1top vref pump
Xcomp  vip 0 vs vref sck sckb {enable} comp comparator
Xload  0 vbench refo refq INVx1_ASAP7_75t_R
Xcmpld 0 vbench comp compq INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- filter as the pump's load
Rz     vctrl c1top {{2k*rscale}}
C1     c1top 0     {{100p*cscale}}
C2     vctrl 0     {{2p*cscale}}
.ic v(c1top)={VCTRL} v(vctrl)={VCTRL} v(vref)={vref:.5f} v(xcomp.vg)={vref:.5f}
+ {preamp}
""" + ngspice.transient(STEP, stop, SIGNALS, out)


def simulate(header, netlist, folder, name, source, cycles, vref, point, **enable):
    stop = FIRST + cycles * PERIOD
    ngspice.run(deck(header, netlist, source, f"{name}.dat", stop, vref, point, **enable), folder, name,
                stop_time=stop, timeout=TIMEOUT_S)
    record = measure.read_wrdata(Path(folder) / f"{name}.dat", SIGNALS)
    (Path(folder) / f"{name}.dat").unlink()
    return record


def cycle_starts(t, data, vdd, count):
    """The first COUNT sampling instants from FIRST on."""
    instants = comparator.strobes(t, data["v(sck)"], vdd)
    instants = instants[instants > FIRST - PERIOD / 4]
    if instants.size < count:
        raise comparator.ComparatorError(f"SCK fell {instants.size} times, short of {count}")
    return instants[:count]


# ---------------------------------------------------------------- threshold
def staircase(header, netlist, folder, name, vref, steps, vdd, point):
    """Held input (mV of VS less VREF) and decision of each step; the first step is held SETTLE more cycles."""
    steps = [steps[0]] * SETTLE + list(steps)
    t, data = simulate(header, netlist, folder, name, held_source(steps, vref), len(steps) + 0.5, vref, point)
    instants = cycle_starts(t, data, vdd, len(steps))[SETTLE:]
    inputs = comparator.held_inputs(t, data["v(vs)"], data["v(vref)"], instants, READ_AFTER) * 1e3
    return inputs, comparator.decisions(t, data["v(comp)"], instants, vdd)


def input_map(header, netlist, folder, vref, vdd, point):
    """(gain, intercept in mV) of the held input against OSC_S's level less VREF, from the last two cycles at
    each of MAP_LEVELS."""
    levels = [level for level in MAP_LEVELS for _ in range(MAP_CYCLES)]
    inputs, _ = staircase(header, netlist, folder, "input_map", vref, levels, vdd, point)
    kept = [k for k in range(len(levels)) if k % MAP_CYCLES >= MAP_CYCLES - 2]
    return comparator.input_map(np.asarray(levels)[kept] * 1e3, np.asarray(inputs)[kept])


def threshold(header, netlist, folder, vref, vdd, point, search, mapping, centre_mv=0.0):
    """Threshold (mV of held VS less VREF), the turn's width (mV) and the input map at the end (gain,
    intercept in mV).

    The first staircase spans SEARCH about CENTRE_MV of held input, through
    MAPPING. Each later one rises through the turn that the held inputs so
    far leave, mapped back to OSC_S by the map's gain and their median
    intercept. The turn is read on held inputs, not on OSC_S, because a
    cycle after a large step holds an input short of its level by the input
    switch's memory."""
    (low, high), counts = search
    gain, intercept = mapping
    targets = np.linspace(centre_mv + low * 1e3, centre_mv + high * 1e3, counts[0])
    levels = list(comparator.applied_for(targets, gain, intercept) * 1e-3)
    applied, held, decided = [], [], []
    for run, count in enumerate(counts):
        if run:
            intercept = float(np.median(np.asarray(held) - gain * np.asarray(applied) * 1e3))
            below, above = comparator.bracket(held, decided)
            targets = comparator.fill((below, above), count)
            levels = list(comparator.applied_for(targets, gain, intercept) * 1e-3)
        inputs, found = staircase(header, netlist, folder, f"threshold{run}", vref, levels, vdd, point)
        applied += list(levels)
        held += list(inputs)
        decided += list(found)
    value, width = comparator.threshold_between(held, decided)
    intercept = float(np.median(np.asarray(held) - gain * np.asarray(applied) * 1e3))
    return value, width, (gain, intercept)


# ---------------------------------------------------------------- decision time, kick and idle
def block_levels(threshold_mv, mapping):
    """OSC_S levels: SETTLE cycles below the threshold, BLOCKS blocks of BLOCK cycles alternately above and below, then IDLE_CYCLES of the next sign.

    SMALL_INPUT is a step of held input, so OSC_S steps by it over the map's
    gain."""
    gain, intercept = mapping
    centre = float(comparator.applied_for(threshold_mv, gain, intercept)) * 1e-3
    signs = [-1] * SETTLE + [1 if (k // BLOCK) % 2 == 0 else -1 for k in range(BLOCK * BLOCKS)]
    signs += [-signs[-1]] * IDLE_CYCLES
    return [centre + sign * SMALL_INPUT / gain for sign in signs]


def timing_and_kick(header, netlist, folder, vref, threshold_mv, mapping, vdd, point):
    """Decision time, the kick on VS and the idle check, each against a reference run with CEN low.

    Blocks of equal inputs alternate in sign. The first cycle of a block
    moves COMP and is timed; in the rest CI shares VS with a sample of the
    same level, so the kick after a decision is not mixed with the input
    switch's memory of the last sample. CEN comes through a kit inverter and
    falls in the track phase after the last block, and the last IDLE_CYCLES
    must then take no decision and leave VS as the reference run does."""
    steps = block_levels(threshold_mv, mapping)
    source = held_source(steps, vref)
    cycles = len(steps)
    active = SETTLE + BLOCK * BLOCKS
    fall = FIRST + (active - 1) * PERIOD + 0.6 * PERIOD
    enable_source = (f"Vcen   cend 0 PWL(0 0 {fall:.6e} 0 {fall + 30e-12:.6e} {{vdd}})\n"
                     f"Xcen   0 vbench cend cen INVx1_ASAP7_75t_R\n")
    t, data = simulate(header, netlist, folder, "timing", source, cycles + 0.5, vref, point,
                       enable="cen", enable_source=enable_source)
    quiet_t, quiet = simulate(header, netlist, folder, "kick_reference", source, cycles + 0.5, vref, point,
                              enable="0")
    starts = cycle_starts(t, data, vdd, cycles)
    instants = starts[SETTLE - 1:active]
    decided = comparator.decisions(t, data["v(comp)"], instants, vdd)
    held = comparator.held_inputs(t, data["v(vs)"], data["v(vref)"], instants, READ_AFTER) * 1e3 - threshold_mv
    if np.any(np.abs(held) < 0.2):
        raise comparator.ComparatorError(f"a held input lies {np.abs(held).min():.3f} mV from the threshold, "
                                         f"under 0.2 mV: held inputs {np.round(held, 3)} mV")
    expected = (held > 0).astype(int)
    wrong = int(np.count_nonzero(decided[1:] != expected[1:]))
    timed = np.nonzero((decided[1:] == expected[1:]) & (decided[1:] != decided[:-1]))[0] + 1
    if timed.size < 3:
        raise comparator.ComparatorError(f"only {timed.size} of {decided.size - 1} cycles decided right and moved "
                                         f"COMP: decisions {list(decided)}, held inputs {np.round(held, 3)} mV")
    moments, pulse_end = comparator.decision_times(t, data["v(comp)"], data["v(pulse)"], instants[timed], vdd)
    slowest, margin = comparator.decision_margin_ps(moments, pulse_end)
    overdrive = float(np.abs(held[timed]).min())

    # kick over each hold window
    quiet_vs = np.interp(t, quiet_t, quiet["v(vs)"])
    windows = instants[1:]
    means = comparator.window_means(t, data["v(vs)"], quiet_vs, windows,
                                    comparator.pulse_ends(t, data["v(pulse)"], windows, vdd))
    steady = np.asarray([k % BLOCK != 0 for k in range(windows.size)])
    kick = comparator.kick_split(means[steady], decided[1:][steady])
    kick["step_mv"] = float(np.max(np.abs(means[~steady])))

    # idle cycles and the reference run take no decision
    idle = starts[active:]
    idle_means = comparator.window_means(t, data["v(vs)"], quiet_vs, idle,
                                         comparator.pulse_ends(t, data["v(pulse)"], idle, vdd))
    kick["idle_mv"] = float(np.max(np.abs(idle_means)))
    kick["idle_edges"] = comparator.comp_edges(t, data["v(comp)"], fall, vdd)
    quiet_starts = cycle_starts(quiet_t, quiet, vdd, cycles)
    kick["reference_edges"] = comparator.comp_edges(quiet_t, quiet["v(comp)"], quiet_starts[SETTLE - 1], vdd)
    return slowest, margin, overdrive, wrong, kick


# ---------------------------------------------------------------- sampled slope
def beat_slope(header, netlist, folder, vref, vdd, point):
    """S (mV/ps) from a kit inverter's edges at OSC_S, their phase sliding BEAT_SLIP a reference cycle.

    The slope network's pull-up draws about 50 uA from OSC_S while it is
    low, so the stand-in for the isolation inverter is the kit's
    thirteen-drive inverter. A one-drive inverter could not pull OSC_S down
    against it and read S as 0.41 mV/ps at tt."""
    cycles = round(OSC_HZ / comparator.REFERENCE_HZ)
    period = (PERIOD + BEAT_SLIP) / cycles
    # Each reference period holds 24 oscillator periods and BEAT_SLIP more.
    source = (f"Vosc   oscd 0 PULSE(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})\n"
              f"Xosc   0 vbench oscd osc_s INVx13_ASAP7_75t_R")
    t, data = simulate(header, netlist, folder, "slope", source, BEAT_CYCLES, vref, point)
    instants = comparator.strobes(t, data["v(sck)"], vdd)
    instants = instants[(instants > FIRST - PERIOD / 4) & (instants + READ_AFTER < t[-1])][SETTLE:]
    # Each instant lies BEAT_SLIP further along the oscillator's wave than the last.
    phases = np.arange(instants.size) * BEAT_SLIP
    held = np.interp(instants + READ_AFTER, t, data["v(vs)"])
    level = float(np.interp(instants[0] + READ_AFTER, t, data["v(vref)"]))
    return comparator.sampled_slope(phases, held, level)


# ---------------------------------------------------------------- mismatch seeds
def seed_thresholds(header, netlist, folder, centre_mv, mapping, vdd, notes):
    """The comparator's threshold (mV) for each mismatch seed, with mismatch on the comparator alone.

    The threshold is read as VS less VREF at the comparator's own pins, so
    the pump's and the sampler's mismatch, which move VS and VREF
    themselves, do not enter it."""
    found = []
    for seed in SEEDS:
        place = detector.prepare(Path(folder) / f"seed{seed:02d}")
        text, rows = spur.mismatch_netlist(Path(netlist).read_text(), seed, blocks=("comparator",))
        drawn = (place / "cells.spice").resolve()
        drawn.write_text(text)
        try:
            vref = jitter.pump_reference(header, drawn, place)
            point = preamp_point(header, drawn, place, vref)
            value, resolution, _ = threshold(header, drawn, place, vref, vdd, point, SEED_SEARCH, mapping, centre_mv)
        except (ngspice.SimulationError, comparator.ComparatorError, ValueError) as failure:
            raise comparator.ComparatorError(f"seed {seed}: {failure}") from None
        found.append(value)
        notes.append(f"seed {seed}: threshold {value:.3f} mV to {resolution:.3f} mV, {len(rows)} devices drawn")
        (Path(folder) / "comparator_notes.txt").write_text("\n".join(notes) + "\n")
    return np.asarray(found)


def main():
    parser = argparse.ArgumentParser(description="Comparator bench")
    parser.add_argument("--seeds", action="store_true",
                        help="run mismatch seeds 1 to 10 at the slow corner and print the offset spread")
    options = parser.parse_args()
    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    header, netlist = header.resolve(), netlist.resolve()
    folder = detector.prepare(folder)
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # ---------------------------------------------------------------- mismatch seeds
    # The seeds take about 25 CPU-minutes, more than CI's budget leaves, so
    # only make comparator-seeds runs them, and only at the slow corner.
    if options.seeds:
        if corner != SEED_CORNER:
            raise comparator.ComparatorError(f"the seeds run at {SEED_CORNER}, not at {corner or 'no corner'}")
        notes = []
        vref = jitter.pump_reference(header, netlist, folder)
        point = preamp_point(header, netlist, folder, vref)
        mapping = input_map(header, netlist, folder, vref, vdd, point)
        middle, _, mapping = threshold(header, netlist, folder, vref, vdd, point, SEARCH, mapping)
        print(f"threshold_mv = {middle:.3f}")
        values = seed_thresholds(header, netlist, folder, middle, mapping, vdd, notes)
        for seed, value in zip(SEEDS, values):
            print(f"threshold_seed{seed:02d}_mv = {value:.3f}")
        print(f"offset_sigma_mv = {comparator.sigma(values):.3f}")
        print(f"offset_mean_mv = {float(np.mean(values)):.3f}")
        finish(started)
        return

    # ---------------------------------------------------------------- nominal runs
    vref = jitter.pump_reference(header, netlist, folder)
    point = preamp_point(header, netlist, folder, vref)
    mapping = input_map(header, netlist, folder, vref, vdd, point)
    middle, resolution, mapping = threshold(header, netlist, folder, vref, vdd, point, SEARCH, mapping)
    slowest, margin, overdrive, wrong, kick = timing_and_kick(header, netlist, folder, vref, middle, mapping, vdd,
                                                              point)
    slope = beat_slope(header, netlist, folder, vref, vdd, point)

    # ---------------------------------------------------------------- figures
    print(f"vref_v = {vref:.5f}")
    print(f"threshold_mv = {middle:.3f}")
    print(f"threshold_resolution_mv = {resolution:.3f}")
    print(f"input_gain = {mapping[0]:.4f}")
    print(f"pedestal_mv = {mapping[1]:.3f}")
    print(f"slope_mv_per_ps = {slope:.3f}")
    print(f"decision_ps = {slowest:.1f}")
    print(f"decision_input_mv = {overdrive:.3f}")
    print(f"decision_errors = {wrong}")
    print(f"decision_margin_ps = {margin:.1f}")
    print(f"kick_mv = {kick['mean_mv']:.4f}")
    print(f"kick_ps = {kick['mean_mv'] / slope:.4f}")
    print(f"kick_decision_mv = {kick['decision_mv']:.4f}")
    print(f"kick_decision_ps = {kick['decision_mv'] / slope:.4f}")
    print(f"kick_high_mv = {kick['high_mv']:.4f}")
    print(f"kick_low_mv = {kick['low_mv']:.4f}")
    print(f"kick_step_mv = {kick['step_mv']:.4f}")
    print(f"reference_comp_edges = {kick['reference_edges']}")
    print(f"idle_comp_edges = {kick['idle_edges']}")
    print(f"idle_kick_mv = {kick['idle_mv']:.4f}")
    finish(started)
    if kick["reference_edges"] or kick["idle_edges"]:
        raise comparator.ComparatorError("COMP moved with CEN low")


def finish(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime + time.process_time():.0f}")
    print(f"run_seconds = {time.time() - started:.0f}")
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, comparator.ComparatorError, ValueError) as failure:
        print(f"comparator bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
