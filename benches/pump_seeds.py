#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pump_seeds.py  pump offset, gm and balance trim over mismatch seeds
# ----------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import detector, ngspice, spur  # noqa: E402

# ---------------------------------------------------------------- plan
VCTRL = 0.33
SEEDS = range(1, 11)


def run_seed(header, netlist, folder, seed, vdd):
    """Offset (mV), gm at TRIM 8 (S), trim figures and drift (mV) of one seed's own pump."""
    place = detector.prepare(Path(folder) / f"seed{seed:02d}")
    text, _ = spur.mismatch_netlist(Path(netlist).read_text(), seed, blocks=("pump",))
    drawn = (place / "cells.spice").resolve()
    drawn.write_text(text)
    pump = detector.pump_currents(header, drawn, place, VCTRL, vdd, monotonic=False)
    # VREF is read from the same seed's operating point, which the DC deck
    # starts from, so that no further cold operating point is needed.
    start = detector.operating_point((place / "pump_op.log").read_text())
    vref = start["vref"]
    drift = detector.balance_drift(header, drawn, place, VCTRL, start)
    return (pump.balance_v[detector.SWEEP_TRIM] - vref) * 1e3, pump.gm_s[detector.SWEEP_TRIM], pump.trim(), drift


def main():
    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    header, netlist = header.resolve(), netlist.resolve()
    folder = detector.prepare(folder)
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # ---------------------------------------------------------------- seeds
    # Every seed runs, and any that fails fails the bench once all are tried.
    results, failures, notes = [], [], []
    for seed in SEEDS:
        try:
            offset, gm, trim, drift = run_seed(header, netlist, folder, seed, vdd)
        except (ngspice.SimulationError, ValueError) as failure:
            failures.append(f"seed {seed}: {failure}")
            notes.append(failures[-1])
            continue
        results.append((offset, gm, trim, drift))
        notes.append(f"seed {seed}: offset {offset:.3f} mV, gm {gm * 1e6:.4f} uS, step {trim['step_mv']:.4f} mV, "
                     f"largest {trim['largest_step_mv']:.4f} mV, up {trim['up_mv']:.2f} mV, "
                     f"down {trim['down_mv']:.2f} mV, rising at {trim['rising_codes'] or 'none'}, "
                     f"drift {drift:.3f} mV")
        (folder / "pump_seeds_notes.txt").write_text("\n".join(notes) + "\n")
    (folder / "pump_seeds_notes.txt").write_text("\n".join(notes) + "\n")
    if failures:
        raise ngspice.SimulationError(f"{len(failures)} of {len(SEEDS)} seeds failed at {corner}: "
                                      + "; ".join(failures))

    # ---------------------------------------------------------------- figures
    offsets, gm, trims, drifts = (list(values) for values in zip(*results))
    figures = detector.seed_figures(offsets, gm, trims, drifts)
    for name in ("pump_offset_mean_mv", "pump_offset_sigma_mv", "gm_sigma_pct", "ofs_step_mv",
                 "ofs_largest_step_mv", "ofs_reach_mv", "ofs_range_margin_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"balance_drift_mean_mv = {figures['drift_mean_mv']:.4f}")
    print(f"balance_drift_worst_mv = {figures['drift_worst_mv']:.4f}")
    print(f"ofs_monotonic_seeds = {figures['ofs_monotonic_seeds']}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime + time.process_time():.0f}")
    print(f"run_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"pump_seeds bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
