#!/usr/bin/env python3
# ----------------------------------------------------------------------
# calibrate.py  helper logic in Icarus around the fitted model
# ----------------------------------------------------------------------

import json
import math
import os
import resource
import shutil
import sys
import time
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tb" / "calibrate"
LIMITS  = ROOT / "signoff" / "luazi_clock.limits.toml"

# The runner hands this process's own path to the simulator's Python, so the
# cases and the luazi package are found through it.
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "tb"))

import figures  # noqa: E402

TOP     = "luazi_ctrl"
MODULES = ["calibrate_cases", "bringup_cases"]
NDIVS   = range(20, 29)
CALIBRATE_CASES = ([f"cold_start_n{n}" for n in NDIVS]
                   + ["gain_too_low", "gain_too_high", "dead_detector", "handover_16mhz",
                      "lock_at_e2", "loss_of_lock", "ndiv_24_to_20", "ndiv_24_to_25",
                      "ndiv_19_refused", "ndiv_29_refused"]
                   + [f"dead_detector_{sign}{mhz}mhz" for mhz in ("0_5", "1", "2", "5") for sign in "pm"]
                   + ["dead_detector_helper", "dead_pump", "dead_pump_p4_34mhz", "dead_pump_m4_34mhz",
                      "dead_sampler_p0_5mhz", "dead_sampler_p2mhz"]
                   + [f"offsets_{side}_n{n}" for n in (20, 24, 28) for side in ("plus", "minus")]
                   + [f"offsets_low_n{n}" for n in NDIVS]
                   + ["temperature_step"])
OFFSET_CASES = [case for case in CALIBRATE_CASES if case.startswith("offsets_")]
COLD_START_DESIGN_US = 8.0
# make offset-spread: dies at -3 to +3 sigma of the pump's offset at every N,
# the comparator at its nominal threshold, outside CI for their CPU time
SPREAD_MODULES = ["spread_cases"]
SPREAD_SIGMAS  = (-3, -2, -1, 1, 2, 3)
SPREAD_DIES    = {f"spread_{'plus' if s > 0 else 'minus'}{abs(s)}_n{n}": (n, s) for n in NDIVS for s in SPREAD_SIGMAS}
SPREAD_CASES   = list(SPREAD_DIES)
LOCKED_STATE   = 6
BRINGUP_CASES = ["bringup_lock_n20", "bringup_lock_n24", "bringup_lock_n28",
                 "bringup_gain_too_low", "bringup_gain_too_high", "bringup_no_band",
                 "bringup_ndiv_19_refused", "bringup_gain_target_refused",
                 "bringup_lost_too_often", "bringup_ndiv_24_to_28", "bringup_dead_detector"]
EXPECTED = CALIBRATE_CASES + BRINGUP_CASES


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# ---------------------------------------------------------------- corner or crossing
# The cases run only where the corner's own supply, temperature and passives
# apply. A crossing of them (the ss process with nominal or low R) is there
# for the gain trim's reach alone, so it fits the ladder and the ring that
# c* needs and runs no case.
CORNER_VALUES = ("vdd", "temp", "rscale", "cscale")


def corner_table(limits=LIMITS):
    """{corner: {vdd, temp, rscale, cscale}} from the [[corner]] entries of the limits file."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        table = {}
        for corner in corners:
            values = {"vdd": corner["vdd"], "temp": corner["temp"], **corner["params"]}
            table[corner["name"]] = {name: float(values[name]) for name in CORNER_VALUES}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as fault:
        raise BenchError(f"{limits}: no corner table ({type(fault).__name__}: {fault})") from None
    return table


def at_own_corner(environment, table):
    """True where SIGNOFF_* give the named corner's own values, False at a crossing of them."""
    name = environment.get("SIGNOFF_CORNER")
    if name not in table:
        raise BenchError(f"SIGNOFF_CORNER {name!r} is none of the corners {sorted(table)}")
    for value in CORNER_VALUES:
        key = f"SIGNOFF_{value.upper()}"
        try:
            given = float(environment[key])
        except KeyError:
            raise BenchError(f"{key} is not set; run this bench through signoff") from None
        except ValueError:
            raise BenchError(f"{key} = {environment[key]!r} is not a number") from None
        if not math.isclose(given, table[name][value], rel_tol=1e-9, abs_tol=1e-12):
            return False
    return True


# ---------------------------------------------------------------- model fit
def fit_model(header, netlist, folder):
    from luazi import model
    fit = model.fit_corner(header, netlist, folder / "fit")
    path = folder / "fit.json"
    fit.save(path)
    return path


def fit_ring(header, netlist, folder):
    """The ladder taps and ring tuning of the corner, all that the gain trim's counts read."""
    from luazi import model
    corner, vdd, rscale, cscale = model.corner_environment()
    work = Path(folder) / "fit"
    work.mkdir(parents=True, exist_ok=True)
    taps = model.ladder_taps(Path(header).resolve(), Path(netlist).resolve(), work, vdd)
    tuning = model.tuning_points(Path(header).resolve(), Path(netlist).resolve(), work / "osc", vdd, taps)
    (Path(folder) / "ring.json").write_text(json.dumps({"ladder_v": taps, "tuning": tuning}, indent=1))
    nothing = float("nan")
    return model.CornerFit(corner=corner, vdd=vdd, rscale=rscale, cscale=cscale, detector={}, pump={},
                           ladder_v=taps, hold_tau_s=nothing, tuning=tuning, lowpass_s=nothing,
                           logic_delay_s=nothing, logic_switch_s=nothing)


def trim_headroom(fit):
    """Lines for the least trim headroom over N = 20 to 28, from the fit's counts."""
    from luazi import model, trim
    counts = {}
    for ndiv in NDIVS:
        _, c_mid, c_high = model.trim_counts(fit, ndiv)
        counts[ndiv] = (c_mid, c_high)
    ndiv, c_star, codes = trim.least_headroom(counts)
    return [f"trim_headroom_codes = {codes:.4f}", f"trim_headroom_n = {ndiv}",
            f"trim_headroom_c_star = {c_star:.4f}"]


def trim_record(fit):
    """Lines for the balance trim that the plant takes from the fit's pump record, mV."""
    from luazi import model
    trim = model.balance_trim(fit.pump_currents())
    return [f"ofs_step_mv = {trim.step_v * 1e3:.4f}", f"ofs_down_mv = {trim.down_v * 1e3:.3f}",
            f"ofs_up_mv = {trim.up_v * 1e3:.3f}", f"ofs_largest_step_mv = {trim.largest_step_v * 1e3:.4f}"]


# ---------------------------------------------------------------- logic around the model
def rtl_sources(rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise BenchError(f"{rtl}/{TOP}.sv is missing")
    return sources


def build_bringup(folder):
    """The bring-up program compiled from sw/ into the run folder."""
    from luazi import bringup
    try:
        return bringup.build(folder / "sw")
    except bringup.BringupError as fault:
        raise BenchError(str(fault)) from None


def run_cases(sources, fit_path, folder, modules=MODULES):
    """Builds the logic in Icarus and runs every case; returns the results file and records folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    from cocotb_tools.runner import get_runner

    program = build_bringup(folder)

    records = folder / "records"
    shutil.rmtree(records, ignore_errors=True)
    records.mkdir(parents=True)
    results = folder / "results.xml"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=modules, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=1,
                    extra_env={"CALIBRATE_FIT": str(fit_path), "CALIBRATE_RECORDS": str(records),
                               "CALIBRATE_BRINGUP": str(program)},
                    log_file=folder / "cases.log")
    except SystemExit as stop:
        raise BenchError(f"the simulator exited with code {stop.code}; see {folder}/cases.log") from None
    except Exception as fault:
        raise BenchError(f"cocotb could not build or run the logic: {fault}") from None
    return results, records


# ---------------------------------------------------------------- report
def report(results, records):
    verdicts = figures.case_verdicts(results)
    missing = [case for case in EXPECTED if case not in verdicts]
    extra = [case for case in verdicts if case not in EXPECTED]
    if missing or extra:
        raise BenchError(f"cases missing {missing}, unexpected {extra}")

    lines = []
    cold = {}
    servo = {}
    for case in EXPECTED:
        record = figures.read_record(records, case)
        lines.append(f"{case}_passed = {int(verdicts[case])}")
        for name, value in record["figures"].items():
            lines.append(f"{case}_{name} = {value}")
        if case.startswith("cold_start_n"):
            if "us" not in record["figures"]:
                raise BenchError(f"case {case} printed no cold-start time")
            cold[int(case[len("cold_start_n"):])] = record["figures"]["us"]
        if case in OFFSET_CASES:
            if "us" not in record["figures"]:
                raise BenchError(f"case {case} printed no cold-start time")
            servo[case] = record["figures"]["us"]
        if not verdicts[case]:
            print(f"calibrate miss {case}: " + "; ".join(record["notes"]), file=sys.stderr)

    # failures keeps counting the logic's own cases, and the bring-up
    # program's cases are counted apart
    worst_n, worst_us = figures.worst_case(cold)
    _, servo_us = figures.worst_case(servo)
    failures = sum(1 for case in CALIBRATE_CASES if not verdicts[case])
    bringup_failures = sum(1 for case in BRINGUP_CASES if not verdicts[case])
    # The dies at the offsets' 3 sigma carry the servo's longest slew, and
    # their cold start is printed beside the row's figure, not judged here.
    lines += [f"cold_start_worst_n = {worst_n}", f"cold_start_us = {worst_us}",
              f"cold_start_design_us = {COLD_START_DESIGN_US:g}",
              f"cold_start_servo_us = {servo_us}",
              f"failures = {failures}", f"cases = {len(CALIBRATE_CASES)}",
              f"bringup_failures = {bringup_failures}", f"bringup_cases = {len(BRINGUP_CASES)}"]
    return lines


def spread_report(results, records):
    """Lines for the spread cases: each case's figures, then failures, dies never locked and the worst cold start."""
    verdicts = figures.case_verdicts(results)
    missing = [case for case in SPREAD_CASES if case not in verdicts]
    extra = [case for case in verdicts if case not in SPREAD_CASES]
    if missing or extra:
        raise BenchError(f"spread cases missing {missing}, unexpected {extra}")
    lines, times, unlocked = [], {}, []
    for case in SPREAD_CASES:
        record = figures.read_record(records, case)
        values = record["figures"]
        lines.append(f"{case}_passed = {int(verdicts[case])}")
        lines += [f"{case}_{name} = {value}" for name, value in values.items()]
        if "us" not in values or "final_state" not in values:
            raise BenchError(f"case {case} printed no cold-start time or final state")
        times[case] = values["us"]
        if values["final_state"] != LOCKED_STATE:
            unlocked.append(case)
        if not verdicts[case]:
            print(f"spread miss {case}: " + "; ".join(record["notes"][:2]), file=sys.stderr)
    worst_case, worst_us = figures.worst_case(times)
    return lines + [f"spread_failures = {sum(1 for case in SPREAD_CASES if not verdicts[case])}",
                    f"spread_not_locked = {len(unlocked)}", f"spread_cases = {len(SPREAD_CASES)}",
                    f"spread_worst_n = {SPREAD_DIES[worst_case][0]}",
                    f"spread_worst_sigma = {SPREAD_DIES[worst_case][1]}", f"spread_worst_us = {worst_us}"]


def main():
    started = time.time()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    if "--spread" in sys.argv[1:]:
        from luazi import model
        fit_path = fit_model(header, netlist, folder)
        fit_cpu = cpu_seconds()
        results, records = run_cases(rtl_sources(ROOT / "rtl"), fit_path, folder, SPREAD_MODULES)
        lines = spread_report(results, records)
    elif not at_own_corner(os.environ, corner_table()):
        lines = trim_headroom(fit_ring(header, netlist, folder)) + ["cases_run = 0"]
        fit_cpu = cpu_seconds()
    else:
        from luazi import model
        fit_path = fit_model(header, netlist, folder)
        fit_cpu = cpu_seconds()
        fit = model.CornerFit.load(fit_path)
        results, records = run_cases(rtl_sources(ROOT / "rtl"), fit_path, folder)
        lines = report(results, records) + trim_headroom(fit) + trim_record(fit)
        lines.append(f"cases_run = {len(EXPECTED)}")

    for line in lines:
        print(line)
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"cases_cpu_s = {cpu_seconds() - fit_cpu:.0f}")
    print(f"run_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, figures.FigureError) as fault:
        print(f"calibrate bench error: {fault}", file=sys.stderr)
        sys.exit(1)
