#!/usr/bin/env python3
# ----------------------------------------------------------------------
# comparator.py  comparator offset, kick, decision time and trim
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
PERIOD      = comparator.PERIOD
FIRST       = 2e-9
STEP        = 3e-12
VCTRL       = 0.33
SETTLE      = 4
READ_AFTER  = 0.15e-9
SEEDS       = range(1, 11)
SEED_CORNER = "ss"
MIDDLE      = (-10e-3, 10e-3, 17)
FINE        = (-1.25e-3, 1.25e-3, 11)
SEED_SPAN   = (-9e-3, 9e-3, 13)
CARRY       = (-3e-3, 3e-3, 13)
ENDS        = {0: (-90e-3, -15e-3, 31), 63: (10e-3, 70e-3, 25)}
# The input switch shares VS with CI's last value, which shrinks an input
# that alternates each cycle by about a quarter, so OSC_S alternates by
# 0.9 mV for a held input near 0.5 mV or more.
SMALL_INPUT = 0.9e-3
TIMING_CYCLES = 6
BEAT_SLIP   = 10e-12
BEAT_CYCLES = 17
OSC_HZ      = 6.0e9
TIMEOUT_S   = 900
# The trim's unit capacitor and VG's whole load in circuits/comparator.sp,
# and TP's share of the period, for VG's starting level only
TRIM_UNIT_F = 40e-18
OFS_UNITS   = 64
VG_TOTAL_F  = 7.6e-15
TP_DUTY     = 0.2
# Nodes that couple to VG through the VREF-side input and start at DC
PREAMP_NODES = ("st", "dv", "dr", "pa", "pb", "vc")
SIGNALS     = ["v(sck)", "v(vs)", "v(vref)", "v(comp)", "v(pulse)"]


def stair(levels, vref):
    """OSC_S held at VREF plus each level for one reference cycle, changing in the hold phase before it."""
    points = [f"0 {vref + levels[0]:.6f}"]
    for k, level in enumerate(levels[1:], start=1):
        change = FIRST + (k - 0.75) * PERIOD
        points.append(f"{change:.6e} {vref + levels[k - 1]:.6f} {change + 20e-12:.6e} {vref + level:.6f}")
    return "PWL(" + " ".join(points) + ")"


def preamp_point(header, netlist, folder, vref):
    """The comparator's own nodes at DC with VS and VREF at VREF, in the track phase at OFS 32."""
    bits = " ".join("vip" if bit else "0" for bit in comparator.ofs_bits(comparator.OFS_MID))
    text = ngspice.run(f"""luazi-clock comparator at DC
.include "{header}"
.include "{netlist}"
Vip    vip  0 {{vdd}}
Vref   vref 0 {vref:.6f}
Vvs    vs   0 {vref:.6f}
Xcomp  vip 0 vs vref vip vip {bits} comp comparator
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
            raise comparator.ComparatorError(f"the DC run printed no v(xcomp.{node})")
        point[node] = float(found[-1])
    return point


def deck(header, netlist, osc_source, code, out, stop, vref, vdd, point, quiet=False):
    """Refbuf, sampler, pump and comparator, OSC_S from OSC_SOURCE, C1 holding VCTRL.

    The sampler's shorted dummy can leave the operating point singular, so
    the run starts from uic. The refbuf starts in a track phase, so the trim
    plates start where TP's pulse puts them, and VG starts where the plates'
    mean levels leave it at VREF, because VG settles through RG over 10 ns."""
    bits = comparator.ofs_bits(code)
    names = " ".join("vip" if bit else "0" for bit in bits)
    plates = " ".join(f"v(xcomp.b{5 - k})={0 if bit else vdd:.4f}" for k, bit in enumerate(bits))
    on_tn = sum(TRIM_UNIT_F * 2 ** (5 - k) for k, bit in enumerate(bits) if bit)
    on_tp = TRIM_UNIT_F * OFS_UNITS - on_tn
    vg = vref + (1 - TP_DUTY) * vdd * (on_tp - on_tn) / VG_TOTAL_F
    strobe = "vip" if quiet else "sck"
    preamp = " ".join(f"v(xcomp.{node})={value:.5f}" for node, value in point.items())
    return f"""luazi-clock comparator bench, OFS {code}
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

* ---------------------------------------------------------------- blocks
Xbias  vip 0 vip vbn vbp bias
Xrefb  vip 0 ref sck sckb pulse refo refbuf
Xsamp  vip 0 osc_s sck sckb vs sampler
Xpump  vip 0 vbn vbp vs pulse vip vip 0 0 0 0 0 0 0 vip 0 0 0 0 0 0 0 vctrl c1top vref pump
Xcomp  vip 0 vs vref {strobe} sckb {names} comp comparator
Xload  0 vbench refo refq INVx1_ASAP7_75t_R
Xcmpld 0 vbench comp compq INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- filter as the pump's load
Rz     vctrl c1top {{2k*rscale}}
C1     c1top 0     {{100p*cscale}}
C2     vctrl 0     {{2p*cscale}}
.ic v(c1top)={VCTRL} v(vctrl)={VCTRL} v(vref)={vref:.5f} v(xcomp.vg)={vg:.5f} v(xcomp.tn)=0 v(xcomp.tp)={vdd:.4f}
+ {plates}
+ {preamp}
""" + ngspice.transient(STEP, stop, SIGNALS, out)


def staircase(header, netlist, folder, name, vref, steps, code, vdd, point):
    """Threshold (mV of held VS less VREF), its resolution (mV) and the held input less OSC_S's level (mV).

    The first of STEPS is held for SETTLE more cycles while VG settles."""
    steps = [steps[0]] * SETTLE + list(steps)
    stop = FIRST + len(steps) * PERIOD
    source = f"Vosc   oscd 0 {stair(steps, vref)}\nRosc   oscd osc_s 1k"
    ngspice.run(deck(header, netlist, source, code, f"{name}.dat", stop, vref, vdd, point), folder, name,
                stop_time=stop, timeout=TIMEOUT_S)
    t, data = measure.read_wrdata(Path(folder) / f"{name}.dat", SIGNALS)
    instants = comparator.strobes(t, data["v(sck)"], vdd)
    instants = instants[(instants > FIRST - PERIOD / 4) & (instants + 1.5e-9 < t[-1])][SETTLE:]
    inputs = comparator.held_inputs(t, data["v(vs)"], data["v(vref)"], instants, READ_AFTER) * 1e3
    decided = comparator.decisions(t, data["v(comp)"], instants, vdd)
    (Path(folder) / f"{name}.dat").unlink()
    found, step = comparator.threshold(inputs, decided)
    applied = np.asarray(steps[SETTLE:SETTLE + inputs.size]) * 1e3
    return found, step, float(np.median(inputs - applied))


def levels(span, centre=0.0):
    low, high, count = span
    return [centre + value for value in np.linspace(low, high, count)]


def timing_and_kick(header, netlist, folder, vref, threshold_mv, pedestal_mv, vdd, point):
    """Decision time with a 0.5 mV input of either sign, and the kick against a run with the latch held in reset.

    OSC_S is set PEDESTAL below the level that holds VS at the threshold."""
    signs = [(-1) ** k for k in range(TIMING_CYCLES + SETTLE)]
    inputs = [(threshold_mv - pedestal_mv) * 1e-3 + sign * SMALL_INPUT for sign in signs]
    stop = FIRST + len(inputs) * PERIOD
    source = f"Vosc   oscd 0 {stair(inputs, vref)}\nRosc   oscd osc_s 1k"
    records = {}
    for quiet in (False, True):
        name = "kick_quiet" if quiet else "timing"
        ngspice.run(deck(header, netlist, source, comparator.OFS_MID, f"{name}.dat", stop, vref, vdd, point,
                         quiet=quiet),
                    folder,
                    name, stop_time=stop, timeout=TIMEOUT_S)
        records[quiet] = measure.read_wrdata(Path(folder) / f"{name}.dat", SIGNALS)
        (Path(folder) / f"{name}.dat").unlink()
    t, data = records[False]
    instants = comparator.strobes(t, data["v(sck)"], vdd)
    # The last settling cycle is read too, so that COMP moves in every timed cycle.
    instants = instants[(instants > FIRST - PERIOD / 4) & (instants + PERIOD / 2 < t[-1])][SETTLE - 1:]
    decided = comparator.decisions(t, data["v(comp)"], instants, vdd)
    held = comparator.held_inputs(t, data["v(vs)"], data["v(vref)"], instants, READ_AFTER) * 1e3 - threshold_mv
    if np.any(np.abs(held) < 0.2):
        raise comparator.ComparatorError(f"a held input lies {np.abs(held).min():.3f} mV from the threshold, "
                                         "under 0.2 mV")
    expected = np.asarray([1 if value > 0 else 0 for value in held])
    # A cycle is timed when its decision is right and differs from the one
    # before, so that COMP moves; a wrong decision is counted, not timed.
    wrong = int(np.count_nonzero(decided[1:] != expected[1:]))
    timed = np.nonzero((decided[1:] == expected[1:]) & (decided[1:] != decided[:-1]))[0] + 1
    if timed.size < 3:
        raise comparator.ComparatorError(f"only {timed.size} of {decided.size - 1} cycles decided right and moved "
                                         f"COMP: decisions {list(decided)}, held inputs {np.round(held, 3)} mV")
    decision, pulse_end = comparator.decision_times(t, data["v(comp)"], data["v(pulse)"], instants[timed], vdd)
    slowest, margin = comparator.decision_margin_ps(decision, pulse_end)
    overdrive = float(np.abs(held[timed]).min())
    windows = instants[1:]
    falls = measure.crossings(t, data["v(pulse)"], vdd / 2, "fall")
    ends = np.asarray([falls[(falls > start) & (falls < start + PERIOD / 2)][:1] for start in windows], dtype=object)
    if any(end.size == 0 for end in ends):
        raise comparator.ComparatorError("PULSE did not end in a hold window")
    ends = np.asarray([end[0] for end in ends]) - windows
    quiet_t, quiet = records[True]
    quiet_vs = np.interp(t, quiet_t, quiet["v(vs)"])
    mean, peak = comparator.kick_mv(t, data["v(vs)"], quiet_vs, windows, windows + ends)
    return slowest, margin, mean, peak, overdrive, wrong


def beat_slope(header, netlist, folder, vref, vdd, point):
    """S (mV/ps) from a kit inverter's edges at OSC_S, their phase sliding BEAT_SLIP a reference cycle."""
    cycles = round(OSC_HZ / comparator.REFERENCE_HZ)
    period = (PERIOD + BEAT_SLIP) / cycles
    stop = FIRST + BEAT_CYCLES * PERIOD
    # Each reference period holds 24 oscillator periods and BEAT_SLIP more.
    source = (f"Vosc   oscd 0 PULSE(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})\n"
              f"Xosc   0 vbench oscd osc_s INVx1_ASAP7_75t_R")
    name = "slope"
    ngspice.run(deck(header, netlist, source, comparator.OFS_MID, f"{name}.dat", stop, vref, vdd, point), folder,
                name,
                stop_time=stop, timeout=TIMEOUT_S)
    t, data = measure.read_wrdata(Path(folder) / f"{name}.dat", SIGNALS)
    (Path(folder) / f"{name}.dat").unlink()
    instants = comparator.strobes(t, data["v(sck)"], vdd)
    instants = instants[(instants > FIRST - PERIOD / 4) & (instants + READ_AFTER < t[-1])][SETTLE:]
    # Each instant lies BEAT_SLIP further along the oscillator's wave than the last.
    phases = np.arange(instants.size) * BEAT_SLIP
    held = np.interp(instants + READ_AFTER, t, data["v(vs)"])
    level = float(np.interp(instants[0] + READ_AFTER, t, data["v(vref)"]))
    return comparator.sampled_slope(phases, held, level)


def pump_offset_mv(header, netlist, folder, vref, vdd):
    pump = detector.pump_currents(header, netlist, folder, VCTRL, vdd)
    return (pump.balance_v[8] - vref) * 1e3


def seed_offsets(header, netlist, folder, centre_mv, vdd, notes):
    """Comparator threshold and pump offset (mV) of each mismatch seed."""
    thresholds, pumps = [], []
    for seed in SEEDS:
        place = Path(folder) / f"seed{seed:02d}"
        detector.prepare(place)
        text, rows = spur.mismatch_netlist(Path(netlist).read_text(), seed, blocks=("pump", "comparator"))
        drawn = (place / "cells.spice").resolve()
        drawn.write_text(text)
        vref = jitter.pump_reference(header, drawn, place)
        point = preamp_point(header, drawn, place, vref)
        span = levels(SEED_SPAN, centre_mv * 1e-3)
        try:
            found, _, _ = staircase(header, drawn, place, "offset", vref, span, comparator.OFS_MID, vdd, point)
        except comparator.ComparatorError as missed:
            notes.append(f"seed {seed}: {missed}; widened")
            found, _, _ = staircase(header, drawn, place, "offset_wide", vref,
                                    levels((-24e-3, 24e-3, 25), centre_mv * 1e-3), comparator.OFS_MID, vdd, point)
        thresholds.append(found)
        pumps.append(pump_offset_mv(header, drawn, place, vref, vdd))
        notes.append(f"seed {seed}: threshold {found:.3f} mV, pump offset {pumps[-1]:.3f} mV, {len(rows)} devices")
        (Path(folder) / "comparator_notes.txt").write_text("\n".join(notes) + "\n")
    return np.asarray(thresholds), np.asarray(pumps)


def pump_seed_offsets(header, netlist, folder, vdd):
    """The pump's offset (mV) of each mismatch seed, from DC runs alone."""
    pumps = []
    for seed in SEEDS:
        place = Path(folder) / f"pump_seed{seed:02d}"
        detector.prepare(place)
        text, _ = spur.mismatch_netlist(Path(netlist).read_text(), seed, blocks=("pump", "comparator"))
        drawn = (place / "cells.spice").resolve()
        drawn.write_text(text)
        vref = jitter.pump_reference(header, drawn, place)
        pumps.append(pump_offset_mv(header, drawn, place, vref, vdd))
    return np.asarray(pumps)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", action="store_true",
                        help="also run mismatch seeds 1 to 10 and print the offset spreads and the OFS range margin")
    options = parser.parse_args()
    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    header, netlist = header.resolve(), netlist.resolve()
    folder = detector.prepare(folder)
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    notes = []

    # ---------------------------------------------------------------- nominal part
    vref = jitter.pump_reference(header, netlist, folder)
    point = preamp_point(header, netlist, folder, vref)
    coarse, _, pedestal = staircase(header, netlist, folder, "offset", vref, levels(MIDDLE), comparator.OFS_MID,
                                    vdd, point)
    middle, resolution, pedestal = staircase(header, netlist, folder, "offset_fine", vref,
                                             levels(FINE, (coarse - pedestal) * 1e-3), comparator.OFS_MID, vdd, point)
    by_code = {comparator.OFS_MID: middle}
    for code, span in ENDS.items():
        by_code[code], _, _ = staircase(header, netlist, folder, f"ofs{code:02d}", vref, levels(span), code, vdd,
                                        point)
    # Code 31 against 32 is the largest carry, read finely about the mean step
    mean_step = (by_code[63] - by_code[0]) / 63
    by_code[31], _, _ = staircase(header, netlist, folder, "ofs31", vref,
                                  levels(CARRY, (middle - mean_step - pedestal) * 1e-3), 31, vdd, point)
    trim = comparator.trim_figures(by_code)
    slowest, margin, kick_mean, kick_peak, overdrive, wrong = timing_and_kick(header, netlist, folder, vref, middle, pedestal, vdd,
                                                            point)
    slope = beat_slope(header, netlist, folder, vref, vdd, point)
    pump_mv = pump_offset_mv(header, netlist, folder, vref, vdd)

    # ---------------------------------------------------------------- nominal figures
    # Printed before the seeds, so that a seed run that fails leaves them.
    print(f"vref_v = {vref:.5f}")
    print(f"threshold_mv = {middle:.3f}")
    print(f"threshold_resolution_mv = {resolution:.3f}")
    print(f"pedestal_mv = {pedestal:.3f}")
    print(f"pump_offset_mv = {pump_mv:.3f}")
    print(f"slope_mv_per_ps = {slope:.3f}")
    print(f"kick_mv = {kick_mean:.4f}")
    print(f"kick_peak_mv = {kick_peak:.4f}")
    print(f"kick_ps = {kick_mean / slope:.4f}")
    print(f"kick_peak_ps = {kick_peak / slope:.4f}")
    print(f"decision_ps = {slowest:.1f}")
    print(f"decision_input_mv = {overdrive:.3f}")
    print(f"decision_errors = {wrong}")
    print(f"decision_margin_ps = {margin:.1f}")
    for code, value in sorted(by_code.items()):
        print(f"threshold_ofs{code:02d}_mv = {value:.3f}")
    print(f"ofs_up_mv = {trim['up_mv']:.3f}")
    print(f"ofs_down_mv = {trim['down_mv']:.3f}")
    print(f"ofs_range_mv = {trim['range_mv']:.3f}")
    print(f"ofs_step_mv = {trim['step_mv']:.4f}")
    print(f"ofs_step_ps = {trim['step_mv'] / slope:.4f}")
    print(f"ofs_largest_step_mv = {trim['largest_step_mv']:.4f}")
    sys.stdout.flush()

    # ---------------------------------------------------------------- mismatch seeds
    # The seeds take 20 to 30 CPU-minutes, more than CI's budget leaves, so
    # only make comparator-seeds runs them.
    if not options.seeds:
        finish(started)
        return
    comparator_sigma = pump_sigma = comparator_sys = pump_sys = None
    if corner == SEED_CORNER:
        thresholds, pumps = seed_offsets(header, netlist, folder, middle - pedestal, vdd, notes)
        comparator_sigma, pump_sigma = comparator.sigma(thresholds), comparator.sigma(pumps)
        comparator_sys, pump_sys = float(np.mean(thresholds)), float(np.mean(pumps))
    (Path(folder) / "comparator_notes.txt").write_text("\n".join(notes) + "\n")

    if comparator_sigma is not None:
        print(f"offset_sigma_mv = {comparator_sigma:.3f}")
        print(f"offset_mean_mv = {comparator_sys:.3f}")
        print(f"pump_offset_sigma_mv = {pump_sigma:.3f}")
        print(f"pump_offset_mean_mv = {pump_sys:.3f}")
        need_sigma_c, need_sigma_p = comparator_sigma, pump_sigma
        shift_pump, shift_comp = pump_sys, comparator_sys
    else:
        # Away from the seed corner the pump's spread comes from DC runs of
        # the same seeds, and the comparator's from the analysis's 12 mV over
        # the root of the fin count on its two 40-fin inputs; the systematic
        # offsets are this run's.
        pump_spread = pump_seed_offsets(header, netlist, folder, vdd)
        need_sigma_p = comparator.sigma(pump_spread)
        need_sigma_c = 12 * (2 / 40) ** 0.5
        print(f"pump_offset_sigma_mv = {need_sigma_p:.3f}")
        print(f"offset_sigma_analysis_mv = {need_sigma_c:.3f}")
        shift_pump, shift_comp = pump_mv, middle
    print(f"ofs_range_margin_mv = "
          f"{comparator.range_margin_mv(trim['up_mv'], trim['down_mv'], shift_pump, shift_comp, need_sigma_p, need_sigma_c):.3f}")
    finish(started)


def finish(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime + time.process_time():.0f}")
    print(f"run_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, comparator.ComparatorError, ValueError) as failure:
        print(f"comparator bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
