#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py  lock runs of the transistor PLL
# ----------------------------------------------------------------------

import argparse
import dataclasses
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import jitter, loop, model, ngspice, osc, presets  # noqa: E402
from luazi.presets import OSC_RUN, RING_KICK, oscillator_gain  # noqa: E402

WHOLE_RUN   = "lock run, whole transistor deck"
SETTLE_RUN  = "settling run, behavioural ring and prescaler, every other block transistors"
TENFOLD_RUN = "tenfold run, whole transistor deck started in lock"
MODEL_RUN   = "model from the same presets and start, its blocks fitted by this bench on transistors"

# The model's ring curve keeps points at least this far apart in VCTRL, so
# that two runs a few mV apart cannot turn the curve's slope over.
CURVE_SPACING = 0.01

# A band's frequency at the compliance ends and at VDD lies within these
# ratios of its frequency at VM.
END_SPAN = (0.75, 1.35)


# ---------------------------------------------------------------- runs
def lock_run(header, netlist, folder, preset, first, *, length, timeout, ring_kick, model=None, name="lock"):
    # Moving the reference later by (first - offset) puts the first sampling
    # instant START_OFFSET ahead of the ring's rising crossing. The ring runs
    # free of the reference until the pump first acts, so the shift is exact.
    delay = preset.delay + first - loop.START_OFFSET
    preset = dataclasses.replace(preset, delay=delay)
    out = f"{name}.dat"
    before = children_cpu_s()
    ngspice.run(loop.deck(header, netlist, preset, ssen=1, cen=1, stop=length, ring_kick=ring_kick, out=out, model=model),
                folder, name, stop_time=length, timeout=timeout)
    values, samples, errors = loop.figures(folder / out, ngspice.corner_vdd(), ndiv=loop.NDIV)
    values["run_cpu_minutes"] = (children_cpu_s() - before) / 60
    (folder / out).unlink()
    return values, samples, errors


def children_cpu_s():
    """CPU seconds of every finished ngspice run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tenfold_run(header, netlist, folder, preset, first, settled):
    """Ten reference cycles of the whole deck from the open-loop preset, TENFOLD_OFFSET late of the settled phase.

    The pump's VREF starts at its operating point. From 0 V it took about
    five cycles to settle and turned the first cycles' charge against the
    offset (design notes, section 6.16)."""
    delay = preset.delay + first - (settled + loop.TENFOLD_OFFSET)
    preset = dataclasses.replace(preset, delay=delay)
    stop = delay + (loop.TENFOLD_CYCLES + 1) / loop.REFERENCE_HZ + 0.5e-9
    signals = loop.SIGNALS + loop.FILTER_SIGNALS
    vref = jitter.pump_reference(header, netlist, folder)
    ngspice.run(loop.deck(header, netlist, preset, ssen=1, cen=0, stop=stop, ring_kick=RING_KICK, out="tenfold.dat",
                          signals=signals, initial={"vref": vref}), folder, "tenfold", stop_time=stop,
                timeout=loop.LOCK_TIMEOUT)
    c1, c2 = loop.corner_capacitors()
    values = loop.tenfold_figures(folder / "tenfold.dat", ngspice.corner_vdd(), settled, c1, c2, after=delay,
                                  ndiv=loop.NDIV)
    (folder / "tenfold.dat").unlink()
    return values


def bench_tuning(sweep, band, taps, ends=()):
    """The model's ring tuning from this bench's own oscillator runs.

    BAND's curve is every point the bench ran on it, thinned to CURVE_SPACING
    around the ladder's VM, with runs added at ENDS; the neighbouring band at
    VM gives the band table its second entry."""
    vm = taps["vm"]
    own = {v: f for (b, v), (f, _) in sweep.results.items() if b == band}
    if vm not in own:
        raise ValueError(f"band {band} was not run at the ladder's VM of {vm:.4f} V")

    # The model holds a curve at its measured ends and never extends it, so
    # the curve must span the lock point.
    for v in ends:
        own[v] = sweep.frequency(band, v, bounds=(END_SPAN[1] * own[vm], END_SPAN[0] * own[vm]))
    kept = {vm: own[vm]}
    for v in sorted(own, key=lambda v: abs(v - vm)):
        if all(abs(v - k) >= CURVE_SPACING for k in kept):
            kept[v] = own[v]
    if len(kept) < 2:
        raise ValueError(f"band {band} has no run {CURVE_SPACING * 1e3:g} mV or more from VM")
    neighbour = band + 1 if band < 15 else band - 1
    estimate = own[vm] * osc.CODE_RATIO ** (neighbour - band)
    f_neighbour = sweep.frequency(neighbour, vm, bounds=(estimate * osc.BAND_RATIO, estimate / osc.BAND_RATIO))
    return {"vm_hz": {str(band): own[vm], str(neighbour): f_neighbour},
            "curves": {str(band): [[v, kept[v]] for v in sorted(kept)], str(neighbour): [[vm, f_neighbour]]},
            "shape_band": str(band), "picks": {str(loop.NDIV): band}}


def lock_ends(preset):
    """Where the model's curve of the run's band is run besides the presets' points.

    Two runs either side of the C1 preset give the curve's slope at the lock
    point, which the PCHIP interpolation between VL and VH would otherwise
    put about a fifth low at tt. The step response keeps VCTRL well inside
    them, so the compliance ends and VDD are not run: without them the
    settling run's comparison at ff moved by 0.001 points."""
    return (preset.vctrl - presets.KV_SPAN, preset.vctrl + presets.KV_SPAN)


def model_agreement(header, netlist, folder, sweep, taps, preset, errors):
    """The model fitted by this bench's block runs, stepped from the presets and the first phase error."""
    # The lock run strobes the comparator, as in PHASE_LOCK, so the sweep does too.
    fit = model.fit_corner(header, netlist, folder / "model", taps=taps, tuning=bench_tuning(sweep, preset.band, taps, ends=lock_ends(preset)),
                           ring=(preset.band, preset.vctrl), comparator=True)
    fit.save(folder / "fit.json")
    predicted = model.phase_trajectory(fit, loop.NDIV, preset.band, preset.trim, None, float(errors[0]), errors.size)
    np.savetxt(folder / "model_phase.csv", np.column_stack([np.arange(errors.size), errors * 1e12, predicted * 1e12]),
               fmt="%.6f", delimiter=",", header="cycle,transistors_ps,model_ps", comments="")
    return model.agreement(errors, predicted, loop.SETTLE_CYCLES)


def save_phase(folder, name, samples, errors):
    np.savetxt(folder / name, np.column_stack([samples * 1e9, errors * 1e12]),
               fmt="%.6f", delimiter=",", header="time_ns,phase_error_ps", comments="")


# ---------------------------------------------------------------- bench
def main():
    parser = argparse.ArgumentParser(description="lock runs of luazi-clock at the corner of the environment")
    parser.add_argument("--whole", action="store_true",
                        help=f"one {loop.WHOLE_TIME * 1e6:g} us whole-deck lock run at the corner's working step")
    parser.add_argument("--ndiv", type=int, default=loop.NDIV,
                        help=f"division ratio N, {loop.NDIV_RANGE[0]} to {loop.NDIV_RANGE[1]} (default {loop.NDIV})")
    args = parser.parse_args()
    loop.use_ndiv(args.ndiv)
    header, netlist, folder = ngspice.environment_header()
    notes, figures = [], {"ndiv": (loop.NDIV, "bench setting")}

    # ---------------------------------------------------------------- presets
    corner = presets.corner_presets(header, netlist, folder, notes)
    sweep, preset, frequency, first = corner.sweep, corner.preset, corner.frequency, corner.first
    band = preset.band
    figures |= corner.figures

    if args.whole or preset.step >= loop.WHOLE_STEP:
        # ---------------------------------------------------------------- whole-deck lock run
        length, timeout = (loop.WHOLE_TIME, loop.WHOLE_TIMEOUT) if args.whole else (loop.LOCK_TIME, loop.LOCK_TIMEOUT)
        values, samples, errors = lock_run(header, netlist, folder, preset, first, length=length,
                                           timeout=timeout, ring_kick=RING_KICK)
        save_phase(folder, "phase_error.csv", samples, errors)
        run = WHOLE_RUN
        for name in ("phase_error_ps", "start_error_ps", "start_error_signed_ps", "cycle_error",
                     "cycle_error_signed", "power_mw", "duty_pct", "pulse_width_ps"):
            figures[name] = (values[name], run)
        figures["settled_phase_ps"] = (values["settled_mean_ps"], run)
        figures["lock_time_ns"] = (length * 1e9, run)
        figures["lock_run_cpu_minutes"] = (values["run_cpu_minutes"], run)
        tenfold_names = ("tenfold_cycle_error", "tenfold_cycle_error_signed", "tenfold_offset_ps",
                         "tenfold_charge_fc", "tenfold_first_charge_fc", "correction_sign_ok")
    else:
        # ---------------------------------------------------------------- settling run
        f_lock = sweep.frequency(band, preset.vctrl, bounds=(1.1 * frequency, frequency / 1.1))
        kv_lock = oscillator_gain(sweep, band, preset.vctrl, f_lock)
        # The behavioural deck starts at the whole deck's working step: at ff
        # every coarser step has already stopped with 'timestep too small'.
        for step in [step for step in loop.STEPS if step <= preset.step]:
            model = loop.RingModel(frequency=frequency, vctrl=preset.vctrl, gain=kv_lock, step=step)
            trial = dataclasses.replace(preset, step=step)
            try:
                vlock, _, model_first, _ = loop.find_lock_point(header, netlist, folder, trial, kv_lock,
                                                                loop.PHASE_KICK, notes, model, "model_open")
                model_preset = dataclasses.replace(trial, vctrl=vlock)
                break
            except ngspice.StepFailure as failure:
                notes.append(f"behavioural deck at {step * 1e12:g} ps: {failure}")
        else:
            raise ngspice.SimulationError("the behavioural deck stopped at every step: " + "; ".join(notes))
        values, samples, errors = lock_run(header, netlist, folder, model_preset, model_first,
                                           length=loop.SETTLE_TIME, timeout=loop.LOCK_TIMEOUT,
                                           ring_kick=loop.PHASE_KICK, model=model, name="settle")
        save_phase(folder, "phase_error.csv", samples, errors)
        run = SETTLE_RUN
        for name in ("phase_error_ps", "start_error_ps", "start_error_signed_ps", "cycle_error",
                     "cycle_error_signed"):
            figures[name] = (values[name], run)
        figures |= {"settled_phase_ps": (values["settled_mean_ps"], run), "lock_time_ns": (loop.SETTLE_TIME * 1e9, run),
                    "lock_run_cpu_minutes": (values["run_cpu_minutes"], run),
                    "model_kv_ghz_per_v": (kv_lock / 1e9, OSC_RUN),
                    "model_vctrl_preset_v": (model_preset.vctrl, "open-loop runs, behavioural deck"),
                    "model_step_ps": (model_preset.step * 1e12, "open-loop runs, behavioural deck")}
        # Here the tenfold run also gives the power and duty rows.
        tenfold_names = None

    # ---------------------------------------------------------------- tenfold run
    # Every corner runs it, so that its rows stand wherever the bench runs.
    # The make target lock-ff-whole reads no row and skips it.
    if not args.whole:
        tenfold = tenfold_run(header, netlist, folder, preset, first, values["settled_mean_ps"] * 1e-12)
        for name, value in tenfold.items():
            if tenfold_names is None or name in tenfold_names:
                figures[name] = (value, TENFOLD_RUN)

    # ---------------------------------------------------------------- model from the same start
    # Where the settling run stands in for the lock run, the model is held to
    # a deck whose ring and prescaler are behavioural, and the figures say so.
    against = f"{MODEL_RUN}, against the {run}"
    for name, value in model_agreement(header, netlist, folder, sweep, corner.taps, preset, errors).items():
        figures[name] = (value, against)
    figures["model_against"] = (1 if run == WHOLE_RUN else 2, "1: lock run, whole deck; 2: settling run")

    (folder / "presets.txt").write_text("\n".join(notes) + "\n")
    presets.print_figures(figures)


if __name__ == "__main__":
    presets.run_bench(main, "loop")
