#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py  lock run of the whole transistor PLL
# ----------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, ngspice, osc, trim  # noqa: E402

VM = 0.325
KV_SPAN = 0.02


def lock_run(header, netlist, folder, preset, kv, notes):
    ring_kick = {"tap1": 0.0}
    vlock, frequency, first = loop.find_lock_point(header, netlist, folder, preset, kv, ring_kick, notes)

    # Moving the reference later by (first - offset) puts the first sampling
    # instant START_OFFSET ahead of the ring's rising crossing. The ring runs
    # free of the reference until the pump first acts, so the shift is exact.
    delay = preset.delay + first - loop.START_OFFSET
    preset = dataclasses.replace(preset, vctrl=vlock, delay=delay)

    ngspice.run(loop.deck(header, netlist, preset, ssen=1, stop=loop.LOCK_TIME, ring_kick=ring_kick,
                          out="lock.dat"), folder, "lock", stop_time=loop.LOCK_TIME, timeout=loop.LOCK_TIMEOUT)
    values, samples, errors = loop.figures(folder / "lock.dat", ngspice.corner_vdd())
    (folder / "lock.dat").unlink()
    return values, samples, errors, vlock, frequency


def main():
    header, netlist, folder = ngspice.environment_header()
    notes = []

    # ---------------------------------------------------------------- band
    scan = osc.frequency_table([(band, VM) for band in range(16)], folder=folder / "bands")
    band = min(range(16), key=lambda code: abs(scan[(code, VM)] - loop.TARGET_HZ))

    # ---------------------------------------------------------------- oscillator gain and trim
    # The trim counts at the ladder's own taps, as the gain trim does.
    _, vm_tap, vh_tap = loop.ladder_taps(header, netlist, folder / "ladder")
    local = osc.frequency_table([(band, VM - KV_SPAN), (band, VM + KV_SPAN), (band, vm_tap), (band, vh_tap)],
                                folder=folder / "gain")
    kv = (local[(band, VM + KV_SPAN)] - local[(band, VM - KV_SPAN)]) / (2 * KV_SPAN)
    c_mid, c_high = trim.counts(local[(band, vm_tap)], local[(band, vh_tap)])
    trim_code = loop.trim_code(local[(band, vm_tap)], local[(band, vh_tap)])
    guess = VM + (loop.TARGET_HZ - scan[(band, VM)]) / kv

    # ---------------------------------------------------------------- preset and lock run
    # The FF models below room temperature stop some runs with 'timestep too
    # small' at a 3 ps step, so such a corner is redone whole at the next
    # smaller step. The open-loop search and the lock run always share one step,
    # because the ring's simulated frequency moves with it.
    for step in loop.STEPS:
        preset = loop.Preset(band=band, trim=trim_code, vctrl=guess, step=step)
        try:
            values, samples, errors, vlock, frequency = lock_run(header, netlist, folder, preset, kv, notes)
            break
        except ngspice.StepFailure as failure:
            notes.append(f"step {step * 1e12:g} ps: {failure}")
    else:
        raise ngspice.SimulationError("every step stopped with 'timestep too small': " + "; ".join(notes))

    (folder / "presets.txt").write_text("\n".join(notes) + "\n")
    np.savetxt(folder / "phase_error.csv", np.column_stack([samples * 1e9, errors * 1e12]),
               fmt="%.6f", delimiter=",", header="time_ns,phase_error_ps", comments="")
    figures = {
        "band": band, "trim": trim_code, "c_mid": c_mid, "c_high": c_high, "vm_tap_v": vm_tap,
        "vh_tap_v": vh_tap, "kv_ghz_per_v": kv / 1e9, "vctrl_preset_v": vlock,
        "f_open_ghz": frequency / 1e9, "step_ps": step * 1e12, "start_error_ps": values["start_error_ps"],
        "start_error_signed_ps": values["start_error_signed_ps"],
        "settled_phase_ps": values["settled_mean_ps"], "phase_error_ps": values["phase_error_ps"],
        "cycle_error": values["cycle_error"], "cycle_error_signed": values["cycle_error_signed"],
        "power_mw": values["power_mw"], "duty_pct": values["duty_pct"],
        "pulse_width_ps": values["pulse_width_ps"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, osc.OscError, trim.TrimError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
