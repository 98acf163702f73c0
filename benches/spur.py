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

from luazi import detector, jitter, loop, measure, model, ngspice, presets, servo, spur, trim  # noqa: E402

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


def spur_run(header, netlist, folder, preset, first, kv, name="spur", ofs=loop.OFS_MID):
    """The whole deck from the C1 preset, its first sampling instant START_PHASE from the ring's crossing, at OFS."""
    delay = preset.delay + first - START_PHASE
    started = dataclasses.replace(preset, delay=delay)
    stop = delay + (SETTLE_CYCLES + WINDOW_CYCLES + 0.5) / loop.REFERENCE_HZ + 0.5e-9
    out = f"{name}.dat"
    ngspice.run(loop.deck(header, netlist, started, ssen=1, cen=0, stop=stop, ring_kick=presets.RING_KICK, out=out,
                          signals=SIGNALS, ofs=ofs), folder, name, stop_time=stop, timeout=RUN_TIMEOUT)
    figures = spur_figures(Path(folder) / out, ngspice.corner_vdd(), kv, after=delay)
    (Path(folder) / out).unlink()
    return figures


@dataclasses.dataclass
class Servo:
    """What every seed's balance search shares: the nominal die's placement and figures at the corner."""
    trim: int
    vctrl: float
    vm: float
    vref: float
    centre_s: float
    slope_v_per_s: float
    start: int
    step_guess_v: float


@dataclasses.dataclass
class SeedResult:
    seed: int
    devices: int
    die: servo.DieResult
    lock_v: float
    slope_v_per_s: float
    gm_s: list
    spur: SpurFigures = None
    vctrl: float = None
    f_nominal: float = None
    notes: list = dataclasses.field(default_factory=list)


def draw_seed(netlist, folder, seed):
    """The seed's own folder, its drawn netlist and its delvtrand rows, written beside it."""
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    text, rows = spur.mismatch_netlist(Path(netlist).read_text(), seed)
    drawn = (folder / "cells.spice").resolve()
    drawn.write_text(text)
    np.savetxt(folder / "delvtrand.csv", [[row[2], row[3]] for row in rows], fmt="%.6g", delimiter=",",
               header="nfin,delvtrand_v", comments="")
    return folder, drawn, rows


def seed_run(header, netlist, folder, shared, spur_preset, kv, seed):
    """One mismatch draw: its own netlist, its balance code, its pump's gm and slope, then with SPUR_PRESET its
    own C1 preset and the spur run at its code."""
    notes = []
    folder, drawn, rows = draw_seed(netlist, folder, seed)

    # A seed's VREF starts at the nominal die's level and settles in the
    # deck's first cycles, because the pump's DC operating point is singular
    # on some seeds; each held sample is read against VREF at its instant.
    vdd, vref = ngspice.corner_vdd(), shared.vref
    die = servo.balance_die(header, drawn, folder / "servo", shared.centre_s, shared.slope_v_per_s, shared.trim,
                            shared.vctrl, vref, vdd, start=shared.start, step_guess_v=shared.step_guess_v, log=notes)
    lock, slope = servo.slope_at_lock(header, drawn, folder / "servo", die, shared.trim, shared.vctrl, vref, vdd)
    gm = servo.pump_gm(header, drawn, folder / "pump", shared.vm, vdd, die.code)
    result = SeedResult(seed=seed, devices=len(rows), die=die, lock_v=lock, slope_v_per_s=slope, gm_s=gm, notes=notes)
    notes.append(f"seed {seed}: OFS {die.code}{' (railed)' if die.railed else ''} after {len(die.probes)} probes, "
                 f"threshold {die.window.threshold_v * 1e3:.3f} mV, lock point {lock * 1e3:.3f} mV")
    if spur_preset is None:
        return result

    vctrl, frequency, first, found = loop.find_lock_point(header, drawn, folder, spur_preset, kv, presets.RING_KICK,
                                                          notes, name=f"seed{seed:02d}_open")
    preset = dataclasses.replace(spur_preset, vctrl=vctrl)
    result.spur = spur_run(header, drawn, folder, preset, first, kv, ofs=die.code)
    result.vctrl, result.f_nominal = vctrl, found[0][1]
    return result


def worker_count(environment=os.environ, seeds=SEEDS):
    """Processes for the seed runs, from the environment, 1 when unset."""
    text = environment.get(WORKERS, "1").strip()
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{WORKERS} must be a whole number of 1 or more, not {text!r}")
    return min(int(text), len(seeds))


def seed_runs(header, netlist, folder, shared, spur_preset, kv, workers, seeds=SEEDS):
    """Every seed's result in seed order, run in WORKERS processes."""
    if workers == 1:
        return [seed_run(header, netlist, folder, shared, spur_preset, kv, seed) for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(seed_run, header, netlist, folder, shared, spur_preset, kv, seed) for seed in seeds]
        return [job.result() for job in jobs]


# ---------------------------------------------------------------- nominal die
def nominal_servo(header, netlist, folder, trim_code, vctrl, vm, step_guess, notes):
    """Placement, window and balance search on the nominal die, which every seed starts from.

    STEP_GUESS (V a code) is the trim's mean step from the fit's pump DC
    deck; the seeds take the nominal die's own pulsed step where its search
    gives one."""
    vdd = ngspice.corner_vdd()
    detector.prepare(folder / "servo")
    vref = jitter.pump_reference(header, netlist, folder / "servo")
    centre, slope = servo.placement(header, netlist, folder / "servo", trim_code, vctrl, vref, vdd)
    die = servo.balance_die(header, netlist, folder / "servo", centre, slope, trim_code, vctrl, vref, vdd,
                            step_guess_v=step_guess, log=notes)
    # The fit's characteristic is the nominal die's at mid-code, so its own
    # slope is read at that code's lock point.
    window = die.window
    fit_slope = servo.slope_run(header, netlist, folder / "servo", "slope", servo.lock_shift(window, window.balance_v),
                                window.code, trim_code, vctrl, vref, vdd)
    probes = dict(die.probes)
    codes = sorted(probes)
    step = step_guess
    if not die.railed and codes[-1] - codes[0] >= servo.SPAN_CODES:
        measured = (probes[codes[0]] - probes[codes[-1]]) / (codes[-1] - codes[0])
        step = measured if measured > 0 else step_guess
    shared = Servo(trim=trim_code, vctrl=vctrl, vm=vm, vref=vref, centre_s=window.shift_at(window.threshold_v),
                   slope_v_per_s=window.slope_v_per_s, start=servo.OFS_MID if die.railed else die.code,
                   step_guess_v=step)
    return shared, die, fit_slope


def seed_loops(fit, picks, result, gm_nominal, slope_nominal):
    """Each N's loop for one seed, its charge slope scaled by its gm at the N's trim and its sampled slope."""
    loops = {}
    for ndiv, (_, code, _, _) in picks.items():
        scale = servo.charge_scale(result.gm_s[code], gm_nominal[code], result.slope_v_per_s, slope_nominal)
        loops[ndiv] = model.dynamics(fit, ndiv, charge_scale=scale) | {"scale": scale}
    return loops


def mismatch(header, netlist, folder, spur_corner, notes):
    """Balance code, gm, slope and loop of every seed, and at SPUR_CORNER their spur runs."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    figures = {}
    fit_run = "model's loop equations, nominal fit at the corner"

    # ---------------------------------------------------------------- nominal fit
    fit = model.fit_corner(header, netlist, folder / "fit")
    fit.save(folder / "fit.json")
    picks = {ndiv: model.pick(fit, ndiv) for ndiv in model.DYNAMICS_NDIV}
    gm_nominal = fit.pump_currents().gm_s
    nominal = {ndiv: model.dynamics(fit, ndiv) for ndiv in model.DYNAMICS_NDIV}
    for ndiv, result in nominal.items():
        figures |= {f"bw_nominal_n{ndiv}_mhz": (result["bw_mhz"], fit_run),
                    f"peaking_nominal_n{ndiv}_db": (result["peaking_db"], fit_run),
                    f"trim_n{ndiv}": (result["trim"], "gain trim rule on the fit's counts")}

    # ---------------------------------------------------------------- spur presets
    spur_preset, kv = None, None
    trim_code = picks[loop.NDIV][1]
    if corner == spur_corner:
        presets_here, kv, preset_figures = lock_presets(header, netlist, folder, notes)
        spur_preset = presets_here.preset
        figures |= preset_figures
        if spur_preset.trim != trim_code:
            notes.append(f"the spur presets' trim {spur_preset.trim} differs from the fit's {trim_code} at "
                         f"N = {loop.NDIV}; the balance search runs at the presets' code")
            trim_code = spur_preset.trim

    # ---------------------------------------------------------------- nominal die
    step_dc = fit.pump_currents().ofs_step_mv
    step_guess = step_dc * 1e-3 if step_dc and step_dc > 0 else None
    shared, die, slope_nominal = nominal_servo(header, netlist, folder, trim_code, nominal[loop.NDIV]["vctrl_v"],
                                               fit.ladder_v["vm"], step_guess, notes)
    servo_run = "balance servo deck, transistors"
    figures |= {"ofs_nominal": (die.code, servo_run), "ofs_nominal_railed": (int(die.railed), servo_run),
                "ofs_nominal_probes": (len(die.probes), servo_run),
                "slope_nominal_mv_per_ps": (slope_nominal * 1e-9, servo_run),
                "threshold_nominal_mv": (die.window.threshold_v * 1e3, servo_run)}

    if step_dc:
        figures["ofs_step_dc_mv"] = (step_dc, "fit's pump DC deck, TRIM 8")
    if shared.step_guess_v:
        figures["ofs_step_guess_mv"] = (shared.step_guess_v * 1e3, "nominal die's probes, or the DC step")

    # ---------------------------------------------------------------- seeds
    results = seed_runs(header, netlist, folder, shared, spur_preset, kv, worker_count())
    loops, railed = {}, []
    for result in results:
        seed, notes_seed = result.seed, result.notes
        notes += notes_seed
        loops[seed] = seed_loops(fit, picks, result, gm_nominal, slope_nominal)
        if result.die.railed:
            railed.append((seed, result.die.code))
        figures |= {f"ofs_seed{seed}": (result.die.code, servo_run),
                    f"ofs_probes_seed{seed}": (len(result.die.probes), servo_run),
                    f"ofs_railed_seed{seed}": (int(result.die.railed), servo_run),
                    f"threshold_seed{seed}_mv": (result.die.window.threshold_v * 1e3, servo_run),
                    f"lock_point_seed{seed}_mv": (result.lock_v * 1e3, servo_run),
                    f"gm_seed{seed}_us": (result.gm_s[trim_code] * 1e6, f"pump DC deck at its OFS, TRIM {trim_code}"),
                    f"slope_seed{seed}_mv_per_ps": (result.slope_v_per_s * 1e-9, servo_run)}
        for ndiv, found in loops[seed].items():
            figures[f"bw_seed{seed}_n{ndiv}_mhz"] = (found["bw_mhz"], fit_run + ", scaled by the seed's gm and slope")
        figures[f"peaking_seed{seed}_db"] = (max(found["peaking_db"] for found in loops[seed].values()), fit_run)
    every = f"seeds {SEEDS[0]} to {SEEDS[-1]} at N = 20, 24 and 28, {fit_run}, scaled by each seed's gm and slope"
    (low, low_seed, low_n), (high, high_seed, high_n), (peak, peak_seed, peak_n) = servo.seed_span(loops)
    figures |= {"bw_min_mhz": (low, every), "bw_min_seed": (low_seed, every), "bw_min_n": (low_n, every),
                "bw_max_mhz": (high, every), "bw_max_seed": (high_seed, every), "bw_max_n": (high_n, every),
                "peaking_db": (peak, every), "peaking_seed": (peak_seed, every), "peaking_n": (peak_n, every),
                "ofs_railed_seeds": (len(railed), servo_run),
                "devices": (results[0].devices, f"FinFETs drawn, delvtrand at {spur.SIGMA_VT * 1e3:g} mV over root nfin")}
    for seed, code in railed:
        notes.append(f"seed {seed}: the balance search railed at OFS {code}, so the trim cannot reach its balance")
        print(f"seed {seed}: the balance search railed at OFS {code}", file=sys.stderr)

    # ---------------------------------------------------------------- spur
    if spur_preset is not None:
        control = []
        for result in results:
            seed, found = result.seed, result.spur
            run = f"seed {seed}, {SPUR_RUN}"
            control.append(found.control_dbc)
            figures |= {f"spur_seed{seed}_dbc": (found.control_dbc, run),
                        f"edge_spur_seed{seed}_dbc": (found.edge_dbc, run),
                        f"duty_seed{seed}_pct": (found.duty_pct, run),
                        f"phase_motion_seed{seed}_ps": (found.motion_ps, run),
                        f"f_shift_seed{seed}_mhz": ((result.f_nominal - loop.TARGET_HZ) / 1e6,
                                                    "open-loop run at the nominal C1"),
                        f"vctrl_seed{seed}_v": (result.vctrl, "open-loop runs, whole transistor deck")}
        worst_duty = max((result.spur.duty_pct for result in results), key=lambda duty: abs(duty - 50))
        every = f"seeds {SEEDS[0]} to {SEEDS[-1]}, {SPUR_RUN}, each at its own OFS"
        figures |= {"ref_spur_3sigma_dbc": (spur.three_sigma_dbc(control), every),
                    "ref_spur_worst_dbc": (max(control), every),
                    "edge_spur_3sigma_dbc": (spur.three_sigma_dbc([r.spur.edge_dbc for r in results]), every),
                    "duty_worst_pct": (worst_duty, every)}
    return figures


# ---------------------------------------------------------------- seeds at mid-code
def plain_seed_run(header, netlist, folder, nominal, kv, seed):
    """One mismatch draw at OFS 128 with the comparator idle: its own C1 preset, then the spur run."""
    notes = []
    folder, drawn, rows = draw_seed(netlist, folder, seed)
    vctrl, frequency, first, found = loop.find_lock_point(header, drawn, folder, nominal, kv, presets.RING_KICK,
                                                          notes, name=f"seed{seed:02d}_open")
    preset = dataclasses.replace(nominal, vctrl=vctrl)
    return spur_run(header, drawn, folder, preset, first, kv), vctrl, found[0][1], len(rows), notes


def plain_seed_runs(header, netlist, folder, nominal, kv, workers, seeds=SEEDS):
    """Every mid-code seed's result in seed order, run in WORKERS processes."""
    if workers == 1:
        return [plain_seed_run(header, netlist, folder, nominal, kv, seed) for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(plain_seed_run, header, netlist, folder, nominal, kv, seed) for seed in seeds]
        return [job.result() for job in jobs]


def lock_presets(header, netlist, folder, notes):
    """The corner's presets, the ring's gain at the lock point and their figures."""
    corner = presets.corner_presets(header, netlist, folder, notes)
    preset, band = corner.preset, corner.preset.band
    f_lock = corner.sweep.frequency(band, preset.vctrl, bounds=(1.1 * corner.frequency, corner.frequency / 1.1))
    kv = presets.oscillator_gain(corner.sweep, band, preset.vctrl, f_lock)
    figures = dict(corner.figures) | {"kv_lock_ghz_per_v": (kv / 1e9, presets.OSC_RUN)}
    return corner, kv, figures


def plain_mismatch(header, netlist, folder, notes):
    """The spur and duty over the seeds, each die at OFS 128 with the comparator idle."""
    corner, kv, figures = lock_presets(header, netlist, folder, notes)
    preset = corner.preset
    rows = []
    results = plain_seed_runs(header, netlist, folder, preset, kv, worker_count())
    for seed, (result, vctrl, f_nominal, devices, seed_notes) in zip(SEEDS, results):
        rows.append(result)
        notes += seed_notes
        run = f"seed {seed}, {SPUR_RUN}, OFS 128"
        figures |= {f"spur_seed{seed}_dbc": (result.control_dbc, run),
                    f"edge_spur_seed{seed}_dbc": (result.edge_dbc, run),
                    f"duty_seed{seed}_pct": (result.duty_pct, run),
                    f"phase_motion_seed{seed}_ps": (result.motion_ps, run),
                    f"f_shift_seed{seed}_mhz": ((f_nominal - loop.TARGET_HZ) / 1e6, "open-loop run at the nominal C1"),
                    f"vctrl_seed{seed}_v": (vctrl, "open-loop runs, whole transistor deck")}
    control = [result.control_dbc for result in rows]
    worst_duty = max((result.duty_pct for result in rows), key=lambda duty: abs(duty - 50))
    every = f"seeds {SEEDS[0]} to {SEEDS[-1]}, {SPUR_RUN}, OFS 128"
    figures |= {"ref_spur_3sigma_dbc": (spur.three_sigma_dbc(control), every),
                "ref_spur_worst_dbc": (max(control), every),
                "edge_spur_3sigma_dbc": (spur.three_sigma_dbc([result.edge_dbc for result in rows]), every),
                "duty_worst_pct": (worst_duty, every),
                "devices": (devices, f"FinFETs drawn, delvtrand at {spur.SIGMA_VT * 1e3:g} mV over root nfin")}
    return figures


# ---------------------------------------------------------------- bench
def main():
    parser = argparse.ArgumentParser(description="reference spur of luazi-clock in lock at the corner of the environment")
    parser.add_argument("--mismatch", action="store_true",
                        help=f"spur and duty over the fixed seeds {SEEDS[0]} to {SEEDS[-1]} at the spur corner, OFS 128")
    parser.add_argument("--servo", action="store_true",
                        help="with --mismatch, each seed's OFS by the servo's search, then its gm, slope and bandwidth "
                             "at every corner and its spur at its own OFS at the spur corner")
    parser.add_argument("--spur-corner", default="ss",
                        help="the corner at which the mismatch seeds also run the spur (default ss)")
    args = parser.parse_args()
    header, netlist, folder = ngspice.environment_header()
    notes = []

    # The servo's search and the bandwidth over the seeds take about 40
    # CPU-minutes a corner more than CI's budget leaves, so only make
    # mismatch-seeds runs them; CI's bench runs the spur seeds at mid-code.
    if args.mismatch and args.servo:
        figures = mismatch(header, netlist, folder, args.spur_corner, notes)
    elif args.mismatch and os.environ.get("SIGNOFF_CORNER", "") == args.spur_corner:
        figures = plain_mismatch(header, netlist, folder, notes)
    elif args.mismatch:
        notes.append("no spur runs away from the spur corner, and the bandwidth over the seeds needs --servo")
        figures = {}
    else:
        corner, kv, figures = lock_presets(header, netlist, folder, notes)
        result = spur_run(header, netlist, folder, corner.preset, corner.first, kv)
        figures |= {"ref_spur_dbc": (result.control_dbc, SPUR_RUN), "edge_spur_dbc": (result.edge_dbc, SPUR_RUN),
                    "ripple_uv": (result.ripple_v * 1e6, SPUR_RUN), "phase_ps": (result.phase_ps, SPUR_RUN),
                    "phase_motion_ps": (result.motion_ps, SPUR_RUN), "duty_pct": (result.duty_pct, SPUR_RUN)}

    (folder / "presets.txt").write_text("\n".join(notes) + "\n")
    presets.print_figures(figures)


if __name__ == "__main__":
    presets.run_bench(main, "spur")
