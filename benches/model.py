#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  block fits and loop dynamics at one corner
# ----------------------------------------------------------------------

import csv
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import detector, jitter, model, ngspice, osc, trim  # noqa: E402

JITTER_CORNERS = ("tt",)

# The trim divides the oscillator gain by the ladder step VH - VM, which
# follows VDD as S does, so the detector's gain is judged referred to this
# step at tt.
LADDER_STEP_TT = 88.1e-3
HALF_PERIOD    = 0.5 / model.REFERENCE_HZ


def write_tables(folder, char, pump):
    """The detector's characteristic and the pump's gm per code, for plots and the datasheet."""
    offset, charge, held = char.arrays()
    order = np.argsort(offset)
    with open(folder / "detector.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "charge_fc", "held_v"])
        for k in order:
            writer.writerow([f"{offset[k] * 1e12:.3f}", f"{charge[k] * 1e15:.5f}", f"{held[k]:.5f}"])
    with open(folder / "pump_gm.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trim", "gm_us", "ratio_to_trim8"])
        for code, gm in enumerate(pump.gm_s):
            writer.writerow([code, f"{gm * 1e6:.4f}", f"{pump.gm_ratio(code):.4f}"])


def trim_headroom(fit):
    """(N, c*, codes to the nearer end) of the least headroom over N = 20 to 28, from the fit's counts."""
    counts = {}
    for ndiv in range(model.NDIV_RANGE[0], model.NDIV_RANGE[1] + 1):
        _, c_mid, c_high = model.trim_counts(fit, ndiv)
        counts[ndiv] = (c_mid, c_high)
    return trim.least_headroom(counts)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    corner, *_ = model.corner_environment()

    # ---------------------------------------------------------------- block fits
    # The loop figures here are those of integer LOCKED, where the comparator
    # is idle, so the detector sweep runs with it idle.
    fit = model.fit_corner(header, netlist, folder / "blocks", comparator=False)
    fit.save(folder / "fit.json")
    char = fit.characteristic()
    pump = fit.pump_currents()
    write_tables(folder, char, pump)

    # ---------------------------------------------------------------- beat at a trimmed balance
    # FREQ_TRACK raises SSEN while the ring still beats, with the comparator
    # idle, so the pump's balance sets a steady charge over the beat. The
    # model is held to a transistor beat with the balance lowered by OFS.
    band, vctrl, kv = model.detector_point(fit.tuning)
    beat = detector.beat(header, netlist, folder / "beat", fit.vdd, band, vctrl,
                         target_hz=model.DETECTOR_NDIV * model.REFERENCE_HZ, kv_hz_per_v=kv)
    beat_model = model.beat_charge(fit, beat)

    # ---------------------------------------------------------------- loop at each N
    # Where the gain trim's rule fails the helper stops in FAIL and there is no
    # loop after trim, so the judged figures are left unprinted. The loop is
    # still figured at the nearest legal code, under names of its own.
    results, failures = {}, {}
    for ndiv in model.DYNAMICS_NDIV:
        try:
            results[ndiv] = model.dynamics(fit, ndiv)
        except trim.TrimError as failure:
            failures[ndiv] = str(failure)
            band, c_mid, c_high = model.trim_counts(fit, ndiv)
            code = trim.nearest_code(c_mid, c_high)
            results[ndiv] = model.dynamics(fit, ndiv, trim=code)
    low, high = model.bandwidth_span(results)
    ladder_step = fit.ladder_v["vh"] - fit.ladder_v["vm"]
    referred = LADDER_STEP_TT / ladder_step
    headroom_n, headroom_c_star, headroom = trim_headroom(fit)
    worst_n, worst = model.worst_peaking(results)
    suffix = "_clamped" if failures else ""
    steepest_at, steepest_slope = char.steepest

    figures = {
        f"bw_min{suffix}_mhz": low,
        f"bw_max{suffix}_mhz": high,
        f"peaking{suffix}_db": worst["peaking_db"],
        "charge_r_mv": char.charge_slope * fit.r_ohm * 1e3 * referred,
        "slope_pulse_mv": char.sampled_slope * char.pulse_s * 1e3 * referred,
        "slope_pulse_raw_mv": char.sampled_slope * char.pulse_s * 1e3,
        "timer_margin_ps": (HALF_PERIOD - char.pulse_delay_s - char.pulse_s) * 1e12,
        "pulse_delay_ps": char.pulse_delay_s * 1e12,
        "trim_headroom_codes": headroom,
        "trim_headroom_n": headroom_n,
        "trim_headroom_c_star": headroom_c_star,
        "trim_failures": len(failures),
        "peaking_worst_n": worst_n,
        "sampled_slope_mv_per_ps": char.sampled_slope * 1e-9,
        "pulse_width_ps": char.pulse_s * 1e12,
        "charge_slope_fc_per_ps": char.charge_slope * 1e3,
        "detector_gain_ratio_pct": char.gain_ratio * 100,
        "sampled_gain_ratio_pct": char.sampled_ratio * 100,
        "steepest_slope_fc_per_ps": steepest_slope * 1e3,
        "steepest_offset_signed_ps": steepest_at * 1e12,
        "zero_offset_signed_ps": char.zero_offset_s * 1e12,
        "charge_low_signed_fc": char.saturation_c[0] * 1e15,
        "charge_high_fc": char.saturation_c[1] * 1e15,
        "beat_charge_error_fc": abs(beat_model - beat.mean_charge_c) * 1e15,
        "beat_charge_signed_fc": beat.mean_charge_c * 1e15,
        "beat_model_signed_fc": beat_model * 1e15,
        "beat_model_mid_code_signed_fc": model.beat_charge(fit, beat, ofs=model.OFS_CENTRE) * 1e15,
        "beat_ofs": beat.ofs,
        "beat_balance_lowered_mv": model.balance_trim(pump).lowering_v(beat.ofs) * 1e3,
        "beat_ring_ghz": beat.oscillator_hz / 1e9,
        "gm_trim8_us": pump.gm_s[8] * 1e6,
        "gm_unit_us": pump.unit_gm() * 1e6,
        "gm_ratio_15_to_0": pump.gm_s[15] / pump.gm_s[0],
        "fup_vm_ua": pump.helper(fit.ladder_v["vm"])[0] * 1e6,
        "fdn_vm_ua": pump.helper(fit.ladder_v["vm"])[1] * 1e6,
        "vl_v": fit.ladder_v["vl"],
        "vm_v": fit.ladder_v["vm"],
        "vh_v": fit.ladder_v["vh"],
        "hold_tau_ns": fit.hold_tau_s * 1e9,
        "lowpass_ps": fit.lowpass_s * 1e12,
        "logic_delay_ps": fit.logic_delay_s * 1e12,
        "logic_switch_ps": fit.logic_switch_s * 1e12,
    }
    for ndiv, result in results.items():
        tag = "_clamped" if ndiv in failures else ""
        figures |= {
            f"bw_n{ndiv}{tag}_mhz": result["bw_mhz"],
            f"peaking_n{ndiv}{tag}_db": result["peaking_db"],
            f"band_n{ndiv}": result["band"],
            f"trim_n{ndiv}{tag}": result["trim"],
            f"trim_unclamped_n{ndiv}": result["trim_unclamped"],
            f"kv_n{ndiv}_ghz_per_v": result["kv_hz_per_v"] / 1e9,
            f"vctrl_n{ndiv}_v": result["vctrl_v"],
        }

    # ---------------------------------------------------------------- jitter estimate
    # The estimate runs the ring's own noise benches, at the typical corner only.
    if corner in JITTER_CORNERS:
        # a failed trim at N = 24 leaves the estimate at the nearest legal code
        loop = model.loop_parameters(fit, results[24]["trim"])
        estimate = jitter.estimate(header, netlist, folder / "jitter", loop)
        figures["jitter_rms_ps"] = estimate.rms_s * 1e12
        for name, value in estimate.rms_by_source_s.items():
            figures[f"jitter_{name}_rms_ps"] = value * 1e12
        for offset, value in estimate.ring_free_dbc.items():
            figures[f"ring_free_{offset / 1e6:g}mhz_dbc"] = value

    figures["osc_points"] = sum(len(points) for points in fit.tuning["curves"].values())
    figures["run_seconds"] = time.time() - started
    figures["cpu_seconds"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for ndiv, failure in failures.items():
        print(f"N = {ndiv}: the gain trim fails ({failure}), so bw_min_mhz, bw_max_mhz and peaking_db "
              "are not printed", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, osc.OscError, detector.DetectorError, trim.TrimError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
