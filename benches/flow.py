#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py  logic flow bench: route, time, read reports
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luazi import flow  # noqa: E402

DESIGN  = "luazi_ctrl"
STAGE   = Path("asap7") / DESIGN / "base"
TIMEOUT = 3600


class BenchError(RuntimeError):
    pass


def run(command, log, environment=None, cwd=ROOT):
    """Run a tool with its output in log; a non-zero exit or time-out fails."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, TMPDIR="/tmp", **(environment or {})),
                                    timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s, see {log}") from error
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def liberty_lists(work):
    """The flow's own slow and fast Liberty lists, from its make variables."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    result = subprocess.run(
        ["make", "-s", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
        cwd=work, capture_output=True, text=True, timeout=120)
    lists = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (.+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or set(lists) != {"SLOW", "FAST"}:
        raise BenchError(f"the flow's Liberty lists were not read: {result.stderr.strip()}")
    return {"slow": lists["SLOW"].split(), "fast": lists["FAST"].split()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    timing = folder / "timing"
    timing.mkdir(parents=True, exist_ok=True)

    try:
        # routed layout
        run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log",
            {"NUM_CORES": os.environ.get("NUM_CORES", "1")})

        # one corner per OpenROAD run
        results = work / "results" / STAGE
        for corner, libraries in liberty_lists(work).items():
            run(["openroad", "-no_init", "-exit", str(ROOT / "benches" / "flow_timing.tcl")],
                timing / f"{corner}.log",
                {"FLOW_RESULTS": str(results), "FLOW_REPORTS": str(timing),
                 "FLOW_CORNER": corner, "FLOW_LIBERTY": " ".join(libraries),
                 "FLOW_SDC": str(ROOT / "flow" / "constraint.sdc")})

        # constraints as read
        warnings = []
        for corner in flow.CORNERS:
            log = (timing / f"{corner}.log").read_text()
            warnings += flow.sdc_warnings(log, "constraint.sdc")
            report = timing / f"timing_{corner}_constraints.rpt"
            if not report.is_file():
                raise BenchError(f"missing constraint report {report}")
            warnings += flow.constraint_warnings(report.read_text(), report.name)
        if warnings:
            raise BenchError("the constraints do not hold as read: " + "; ".join(warnings))

        # figures
        setup, setup_by_corner = flow.read_worst_slack(timing, "setup")
        hold, hold_by_corner = flow.read_worst_slack(timing, "hold")
        metrics = work / "logs" / STAGE / "5_2_route.json"
        drc = work / "reports" / STAGE / "5_route_drc.rpt"
        for path in (metrics, drc):
            if not path.is_file():
                raise BenchError(f"missing route report {path}")
        errors, antenna = flow.route_violations(metrics.read_text(), drc.read_text())
    except (BenchError, flow.FlowError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    for corner in flow.CORNERS:
        print(f"setup_slack_{corner}_ns = {setup_by_corner[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold_by_corner[corner]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_errors = {errors}")
    print(f"antenna_nets = {antenna}")
    print(f"route_violations = {errors + antenna}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
