#!/usr/bin/env python3
# ----------------------------------------------------------------------
# duty.py  output duty at the stub's end, ring open loop
# ----------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import duty, measure, ngspice  # noqa: E402

TIMEOUT_S = 600


def simulate(header, netlist, folder, name, band, vctrl, vdd, step, stop, preset):
    out = f"{name}.dat"
    text = duty.deck(header, netlist, band, vctrl, vdd, step, stop, out, preset)
    ngspice.run(text, folder, name, stop_time=stop, timeout=TIMEOUT_S)
    time_s, data = measure.read_wrdata(Path(folder) / out, duty.SIGNALS)
    (Path(folder) / out).unlink()
    return time_s, data


def tune(header, netlist, folder, label, start, target, vdd, step, notes):
    """Band and VCTRL within FREQ_TOLERANCE of TARGET, from short runs."""
    band, vctrl = start
    for attempt in range(4):
        time_s, data = simulate(header, netlist, folder, f"freq_{label}_{attempt}", band, vctrl, vdd,
                                step, duty.FREQ_TIME, None)
        frequency = duty.ring_frequency(time_s, data["v(osc_d)"], vdd, duty.FREQ_FROM)
        notes.append(f"{label}: band {band} VCTRL {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz")
        if abs(frequency / target - 1) <= duty.FREQ_TOLERANCE:
            return band, vctrl
        band, vctrl = duty.next_point(band, vctrl, frequency, target)
    raise duty.DutyError(f"{label}: no point within {duty.FREQ_TOLERANCE:.1%} of {target / 1e9:g} GHz")


def measure_target(header, netlist, folder, label, start, target, vdd, step, notes):
    """The duty run at the corner's start point, and where its ring misses TARGET, tuned by short runs and run again.

    The start points hit the target at every corner, so the short runs
    are made only after a miss."""
    band, vctrl = start
    for attempt in range(2):
        name = f"duty_{label}" if attempt == 0 else f"duty_{label}_tuned"
        time_s, data = simulate(header, netlist, folder, name, band, vctrl, vdd, step, duty.RUN_TIME, vdd / 2)
        frequency = duty.ring_frequency(time_s, data["v(osc_d)"], vdd, duty.RUN_TIME - duty.WINDOW)
        notes.append(f"{label}: duty run at band {band} VCTRL {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz")
        if abs(frequency / target - 1) <= duty.FREQ_TOLERANCE:
            break
        if attempt == 1:
            raise duty.DutyError(f"{label}: the duty run ran at {frequency / 1e9:.4f} GHz")
        band, vctrl = tune(header, netlist, folder, label, duty.next_point(band, vctrl, frequency, target),
                           target, vdd, step, notes)
    value, drift = duty.settled_duty(time_s, data["v(clkout)"], vdd)
    trim, ripple = duty.trim_window(time_s, data[f"v({duty.TRIM_NODE})"])
    return {"duty_pct": value, "drift_pct": drift, "f_ghz": frequency / 1e9, "band": band,
            "vctrl_v": vctrl, "trim_v": trim, "trim_ripple_mv": ripple * 1e3,
            "headroom_v": duty.rail_headroom(trim, vdd)}


def main():
    parser = argparse.ArgumentParser(description="output duty at the stub's end")
    parser.add_argument("--seed", type=int, help="mismatch on every outbuf device, this seed")
    parser.add_argument("--ghz", type=float, nargs="+", help="these of 5, 6 and 7 GHz only")
    args = parser.parse_args()

    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    targets = duty.TARGETS_HZ
    if args.ghz:
        targets = [value * 1e9 for value in args.ghz]
        if any(target not in duty.TARGETS_HZ for target in targets):
            raise duty.DutyError(f"--ghz takes 5, 6 or 7, got {args.ghz}")
    if corner not in duty.START_POINTS:
        raise duty.DutyError(f"no start points for corner {corner!r}")

    # ---------------------------------------------------------------- mismatch copy
    if args.seed is not None:
        folder = folder / f"seed{args.seed}"
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "cells_mismatch.spice"
        copy.write_text(duty.mismatched(Path(netlist).read_text(), "outbuf", args.seed))
        netlist = copy

    # ---------------------------------------------------------------- each frequency
    # A corner that stops with 'timestep too small' is redone whole at the
    # next smaller step, because the ring's frequency moves with the step.
    notes, results = [], {}
    for step in duty.STEPS:
        try:
            for target in targets:
                label = f"{target / 1e9:.0f}ghz"
                start = duty.START_POINTS[corner][target]
                results[label] = measure_target(header, netlist, folder, label, start, target, vdd,
                                                step, notes)
            break
        except ngspice.StepFailure as failure:
            notes.append(f"step {step * 1e12:g} ps: {failure}")
            results = {}
    else:
        raise ngspice.SimulationError("every step stopped with 'timestep too small'")
    (folder / "duty_notes.txt").write_text("\n".join(notes) + "\n")

    # ---------------------------------------------------------------- figures
    _, worst_value = duty.worst({label: result["duty_pct"] for label, result in results.items()})
    for label, result in results.items():
        print(f"duty_{label}_pct = {result['duty_pct']:.3f}")
    print(f"worst_pct = {worst_value:.3f}")
    print(f"trim_headroom_mv = {min(result['headroom_v'] for result in results.values()) * 1e3:.1f}")
    for label, result in results.items():
        print(f"f_{label}_ghz = {result['f_ghz']:.4f}")
        print(f"band_{label} = {result['band']}")
        print(f"vctrl_{label}_v = {result['vctrl_v']:.4f}")
        print(f"trim_{label}_v = {result['trim_v']:.4f}")
        print(f"trim_ripple_{label}_mv = {result['trim_ripple_mv']:.2f}")
        print(f"drift_{label}_pct = {abs(result['drift_pct']):.3f}")
    print(f"step_ps = {step * 1e12:g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime + time.process_time():.0f}")
    print(f"run_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, duty.DutyError, ValueError) as failure:
        print(f"duty bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
