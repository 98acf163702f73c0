#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spur.py  reference spur in lock, nominal and over mismatch seeds
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, measure, ngspice, presets, spur  # noqa: E402

# The loop settles with the ring's rising crossing 27 to 38 ps before the
# sampling instant, so the run starts there; the residual phase step and the
# pump reference's start-up (a few tens of ns) die in the settling cycles.
START_PHASE     = -33e-12
SETTLE_CYCLES   = 8
WINDOW_CYCLES   = 4
RUN_TIMEOUT     = 20 * 60
SEEDS           = tuple(range(1, 11))

# Seeds run side by side in this many processes. CI sets it and lowers
# signoff's own job count to match, so that no more than nproc run at once.
WORKERS = "LUAZI_WORKERS"

SIGNALS = loop.SIGNALS + loop.FILTER_SIGNALS
SPUR_RUN = "spur run, whole transistor deck started in lock"


@dataclasses.dataclass
class SpurFigures:
    control_dbc: float
    edge_dbc: float
    ripple_v: float
    phase_ps: float
    motion_ps: float
    duty_pct: float


def spur_figures(path, vdd, kv, after):
    """Spur by the control ripple and by the output's edges, over the last WINDOW_CYCLES reference cycles."""
    time, data = measure.read_wrdata(path, SIGNALS)
    rises = measure.crossings(time, data["v(xpll.osc_s)"], vdd / 2, "rise")
    samples = measure.crossings(time, data["v(xpll.sck)"], vdd / 2, "fall")
    samples = samples[samples > after]
    if samples.size < SETTLE_CYCLES + WINDOW_CYCLES + 1:
        raise ngspice.SimulationError(f"{path}: {samples.size} sampling instants, "
                                      f"need {SETTLE_CYCLES + WINDOW_CYCLES + 1}")
    window = samples[SETTLE_CYCLES:SETTLE_CYCLES + WINDOW_CYCLES + 1]
    start, stop = window[0], window[-1]
    errors = measure.phase_errors(window, rises)
    ripple = spur.ripple_amplitude(time, data["v(xpll.vctrl)"], start, stop)
    edges = measure.crossings(time, data["v(clkout)"], vdd / 2, "rise")
    return SpurFigures(control_dbc=spur.control_spur_dbc(ripple, kv),
                       edge_dbc=spur.edge_spur_dbc(edges, start, stop),
                       ripple_v=ripple,
                       phase_ps=float(np.mean(errors)) * 1e12,
                       motion_ps=float(np.ptp(errors)) * 1e12,
                       duty_pct=measure.duty(time, data["v(clkout)"], vdd / 2, start, stop))


def spur_run(header, netlist, folder, preset, first, kv, name="spur"):
    """The whole deck from the C1 preset, its first sampling instant START_PHASE from the ring's crossing."""
    delay = preset.delay + first - START_PHASE
    started = dataclasses.replace(preset, delay=delay)
    stop = delay + (SETTLE_CYCLES + WINDOW_CYCLES + 0.5) / loop.REFERENCE_HZ + 0.5e-9
    out = f"{name}.dat"
    ngspice.run(loop.deck(header, netlist, started, ssen=1, cen=0, stop=stop, ring_kick=presets.RING_KICK, out=out,
                          signals=SIGNALS), folder, name, stop_time=stop, timeout=RUN_TIMEOUT)
    figures = spur_figures(Path(folder) / out, ngspice.corner_vdd(), kv, after=delay)
    (Path(folder) / out).unlink()
    return figures


def seed_run(header, netlist, folder, nominal, kv, seed):
    """One mismatch draw: its own netlist, its own C1 preset, then the spur run."""
    notes = []
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    text, rows = spur.mismatch_netlist(Path(netlist).read_text(), seed)
    drawn = (folder / "cells.spice").resolve()
    drawn.write_text(text)
    np.savetxt(folder / "delvtrand.csv", [[row[2], row[3]] for row in rows], fmt="%.6g", delimiter=",",
               header="nfin,delvtrand_v", comments="")
    vctrl, frequency, first, found = loop.find_lock_point(header, drawn, folder, nominal, kv, presets.RING_KICK,
                                                          notes, name=f"seed{seed:02d}_open")
    preset = dataclasses.replace(nominal, vctrl=vctrl)
    return spur_run(header, drawn, folder, preset, first, kv), vctrl, found[0][1], len(rows), notes


def worker_count(environment=os.environ, seeds=SEEDS):
    """Processes for the seed runs, from the environment, 1 when unset."""
    text = environment.get(WORKERS, "1").strip()
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{WORKERS} must be a whole number of 1 or more, not {text!r}")
    return min(int(text), len(seeds))


def seed_runs(header, netlist, folder, nominal, kv, workers, seeds=SEEDS):
    """Every seed's result in seed order, run in WORKERS processes."""
    if workers == 1:
        return [seed_run(header, netlist, folder, nominal, kv, seed) for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(seed_run, header, netlist, folder, nominal, kv, seed) for seed in seeds]
        return [job.result() for job in jobs]


# ---------------------------------------------------------------- bench
def main():
    parser = argparse.ArgumentParser(description="reference spur of luazi-clock in lock at the corner of the environment")
    parser.add_argument("--mismatch", action="store_true", help=f"over the fixed seeds {SEEDS[0]} to {SEEDS[-1]}")
    args = parser.parse_args()
    header, netlist, folder = ngspice.environment_header()
    notes = []

    corner = presets.corner_presets(header, netlist, folder, notes)
    preset, band = corner.preset, corner.preset.band
    f_lock = corner.sweep.frequency(band, preset.vctrl, bounds=(1.1 * corner.frequency, corner.frequency / 1.1))
    kv = presets.oscillator_gain(corner.sweep, band, preset.vctrl, f_lock)
    figures = dict(corner.figures)
    figures["kv_lock_ghz_per_v"] = (kv / 1e9, presets.OSC_RUN)

    if not args.mismatch:
        result = spur_run(header, netlist, folder, preset, corner.first, kv)
        figures |= {"ref_spur_dbc": (result.control_dbc, SPUR_RUN), "edge_spur_dbc": (result.edge_dbc, SPUR_RUN),
                    "ripple_uv": (result.ripple_v * 1e6, SPUR_RUN), "phase_ps": (result.phase_ps, SPUR_RUN),
                    "phase_motion_ps": (result.motion_ps, SPUR_RUN), "duty_pct": (result.duty_pct, SPUR_RUN)}
    else:
        rows = []
        results = seed_runs(header, netlist, folder, preset, kv, worker_count())
        for seed, (result, vctrl, f_nominal, devices, seed_notes) in zip(SEEDS, results):
            rows.append((seed, result, vctrl, f_nominal))
            notes += seed_notes
            run = f"seed {seed}, {SPUR_RUN}"
            figures |= {f"spur_seed{seed}_dbc": (result.control_dbc, run),
                        f"edge_spur_seed{seed}_dbc": (result.edge_dbc, run),
                        f"duty_seed{seed}_pct": (result.duty_pct, run),
                        f"phase_motion_seed{seed}_ps": (result.motion_ps, run),
                        f"f_shift_seed{seed}_mhz": ((f_nominal - loop.TARGET_HZ) / 1e6, "open-loop run at the nominal C1"),
                        f"vctrl_seed{seed}_v": (vctrl, "open-loop runs, whole transistor deck")}
        control = [result.control_dbc for _, result, _, _ in rows]
        worst_duty = max((result.duty_pct for _, result, _, _ in rows), key=lambda duty: abs(duty - 50))
        every = f"seeds {SEEDS[0]} to {SEEDS[-1]}, {SPUR_RUN}"
        figures |= {"ref_spur_3sigma_dbc": (spur.three_sigma_dbc(control), every),
                    "ref_spur_worst_dbc": (max(control), every),
                    "edge_spur_3sigma_dbc": (spur.three_sigma_dbc([r.edge_dbc for _, r, _, _ in rows]), every),
                    "duty_worst_pct": (worst_duty, every),
                    "devices": (devices, f"FinFETs drawn, delvtrand at {spur.SIGMA_VT * 1e3:g} mV over root nfin")}

    (folder / "presets.txt").write_text("\n".join(notes) + "\n")
    presets.print_figures(figures)


if __name__ == "__main__":
    presets.run_bench(main, "spur")
