#!/usr/bin/env python3
# ----------------------------------------------------------------------
# temp_move.py  loop dynamics after the die's temperature moves in LOCKED
# ----------------------------------------------------------------------
# The helper picks band and TRIM at START and holds them in LOCKED. This
# bench fits the blocks at both temperature ends of the corner's process
# and supply, picks band and TRIM at one end by the helper's rules, and
# figures the loop at the other end's lock point, for N = 20 to 28 and
# both directions (model on transistor fits).

import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import detector, model, ngspice, osc, trim  # noqa: E402


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tag(temp):
    return f"{temp:g}c"


def main():
    started = time.time()
    header, netlist, folder = ngspice.environment_header()
    fits = model.end_fits(header, netlist, folder / "ends")
    for temp, fit in fits.items():
        fit.save(folder / f"fit_{tag(temp)}.json")

    moves = model.temperature_moves(fits)
    span = model.move_span(moves)
    figures = {
        "bw_min_mhz": span["bw_min"][0],
        "bw_max_mhz": span["bw_max"][0],
        "unreached": sum(1 for move in moves.values() if not move["reached"]),
        "trim_failures_at_calibration": sum(1 for move in moves.values() if move["trim_failed"]),
    }
    if math.isfinite(span["peaking"][0]):
        figures["peaking_db"] = span["peaking"][0]
    for name in ("bw_min", "bw_max", "peaking"):
        key = span[name][1]
        if key is not None:
            cal, run, ndiv = key
            figures |= {f"{name}_calibrated_c": cal, f"{name}_running_c": run, f"{name}_n": ndiv}

    # In place: each end calibrated at its own temperature, for comparison.
    for temp, fit in fits.items():
        own = {}
        for ndiv in model.MOVE_NDIV:
            try:
                own[ndiv] = model.dynamics(fit, ndiv)
            except trim.TrimError:
                continue
        if own:
            low, high = model.bandwidth_span(own)
            figures |= {f"in_place_{tag(temp)}_bw_min_mhz": low, f"in_place_{tag(temp)}_bw_max_mhz": high,
                        f"in_place_{tag(temp)}_peaking_db": model.worst_peaking(own)[1]["peaking_db"]}
        figures[f"in_place_{tag(temp)}_trim_failures"] = len(model.MOVE_NDIV) - len(own)

    for (cal, run, ndiv), move in sorted(moves.items()):
        name = f"{tag(cal)}_to_{tag(run)}_n{ndiv}"
        figures |= {f"band_{name}": move["band"], f"trim_{name}": move["trim"],
                    f"vctrl_cal_{name}_v": move["vctrl_cal_v"],
                    f"kv_{name}_ghz_per_v": move["kv_hz_per_v"] / 1e9, f"bw_{name}_mhz": move["bw_mhz"]}
        if math.isfinite(move["vctrl_v"]):
            figures[f"vctrl_{name}_v"] = move["vctrl_v"]
        if math.isfinite(move["peaking_db"]):
            figures[f"peaking_{name}_db"] = move["peaking_db"]

    figures["run_seconds"] = time.time() - started
    figures["cpu_seconds"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for (cal, run, ndiv), move in sorted(moves.items()):
        if not move["reached"]:
            print(f"calibrated at {cal:g} C, run at {run:g} C, N = {ndiv}: band {move['band']} no longer "
                  f"reaches {ndiv * model.REFERENCE_HZ / 1e9:g} GHz, counted as 0 MHz", file=sys.stderr)
        if move["trim_failed"]:
            print(f"calibrated at {cal:g} C, N = {ndiv}: the gain trim fails there, so the move is figured at "
                  f"the nearest legal code {move['trim']}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, osc.OscError, detector.DetectorError, trim.TrimError, ValueError) as failure:
        print(f"temp_move bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
