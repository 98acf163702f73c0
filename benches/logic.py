#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  logic bench: lint, synthesis, reset test, cocotb
# ----------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import logic  # noqa: E402

MODULES = ["test_regs", "test_band", "test_trim", "test_sequence", "test_timeouts", "test_lock_check"]

# blocks tested on their own, each at its thresholds
UNITS = [("detector_check", "test_check_edges"), ("offset_servo", "test_servo_edges")]

# Each waiting state is built once with a time-out shorter than its normal
# stay. BIAS_WAIT times out in the default build, on a ring that never starts.
SHORT_TIMEOUTS = [
    ("BAND_SEARCH", "TIMEOUT_BAND",  60),
    ("GAIN_TRIM",   "TIMEOUT_TRIM",  300),
    ("FREQ_TRACK",  "TIMEOUT_TRACK", 40),
    ("PHASE_LOCK",  "TIMEOUT_PHASE", 400),
]
TIMESCALE = ("1ns", "1fs")
SEED      = 1


def declared_tests(module):
    text = (logic.ROOT / "tb" / f"{module}.py").read_text()
    return len(re.findall(r"^@cocotb\.test\(\)", text, re.MULTILINE))


def cocotb_run(simulator, folder, modules, parameters=None, environment=None, top=logic.TOP):
    """Build TOP once and run the modules; return (tests, failed names)."""
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    runner = cocotb_runner.get_runner(simulator)
    build = Path(folder)
    build.mkdir(parents=True, exist_ok=True)
    arguments = ["--timing", "-CFLAGS", "-O0"] if simulator == "verilator" else []
    try:
        runner.build(sources=logic.sources(), hdl_toplevel=top, build_dir=build,
                     timescale=TIMESCALE, build_args=arguments, parameters=parameters or {},
                     always=True, log_file=build / "build.log")
    except Exception as error:
        raise logic.LogicError(f"{simulator} build in {build} failed: {error}") from error

    tests, failed = 0, []
    for module in modules:
        results = build / f"{module}.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel=top, build_dir=build,
                        test_dir=logic.ROOT / "tb", timescale=TIMESCALE, seed=SEED,
                        results_xml=str(results), extra_env=environment or {},
                        log_file=build / f"{module}.log")
        except Exception as error:
            raise logic.LogicError(f"{simulator} run of {module} failed: {error}") from error
        count, names = logic.count_results(results)
        if count != declared_tests(module):
            raise logic.LogicError(f"{module} ran {count} of {declared_tests(module)} tests")
        tests += count
        failed += [f"{simulator}:{module}.{name}" for name in names]
    return tests, failed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = "/tmp"
    os.environ["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(logic.ROOT / "tb"), os.environ.get("PYTHONPATH")]))

    try:
        # lint and synthesis
        warnings = logic.lint(folder)
        synthesis = logic.synthesise(folder / "synth")

        # reset test
        unknown = logic.reset_test(folder)

        # cocotb in both simulators
        tests, failed = cocotb_run("icarus", folder / "icarus", MODULES)
        for state, parameter, cycles in SHORT_TIMEOUTS:
            count, names = cocotb_run(
                "icarus", folder / f"icarus_{state.lower()}", ["test_timeout_state"],
                parameters={parameter: cycles},
                environment={"LUAZI_TIMEOUT_STATE": state, "LUAZI_TIMEOUT_CYCLES": str(cycles)})
            tests += count
            failed += names
        count, names = cocotb_run("verilator", folder / "verilator", MODULES)
        tests += count
        failed += names
        for simulator in ("icarus", "verilator"):
            for top, module in UNITS:
                count, names = cocotb_run(simulator, folder / f"{simulator}_{top}", [module], top=top)
                tests += count
                failed += names
    except logic.LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed case: {name}")
    times = os.times()
    print(f"lint_warnings = {warnings}")
    print(f"latches = {synthesis['latches']}")
    print(f"cells = {synthesis['cells']}")
    print(f"unknown_outputs = {unknown}")
    print(f"tests = {tests}")
    print(f"failures = {len(failed)}")
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
