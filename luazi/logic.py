# ----------------------------------------------------------------------
# logic.py  lint, synthesis, reset test and cocotb runs of the logic
# ----------------------------------------------------------------------

import gzip
import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP  = "luazi_ctrl"

RTL_FILES = [
    "reset_sync.sv", "gray_counter.sv", "sync2.sv", "window_counter.sv", "error_track.sv",
    "divider.sv", "band_search.sv", "gain_trim.sv", "freq_track.sv", "lock_detect.sv",
    "offset_servo.sv", "detector_check.sv",
    "regs.sv", "sequencer.sv", "luazi_ctrl.sv",
]

LIBERTY = [
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
]

LATCH_CELL  = re.compile(r"dlatch|DLATCH|^D[HL]Lx\d", re.IGNORECASE)
TIMEOUT_S   = 600
OUTPUT_BITS = 47


class LogicError(RuntimeError):
    pass


def sources():
    paths = [ROOT / "rtl" / name for name in RTL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"RTL missing: {', '.join(missing)}")
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, cwd, log):
    """Run a tool, keep its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, TMPDIR="/tmp"))
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    return result.returncode, text


# ---------------------------------------------------------------- lint
def count_lint_warnings(text):
    """Warnings in Verilator's output; an error other than the warning summary fails."""
    warnings = len(re.findall(r"^%Warning-", text, re.MULTILINE))
    for line in re.findall(r"^%Error.*$", text, re.MULTILINE):
        if not re.match(r"%Error: Exiting due to \d+ warning\(s\)", line):
            raise LogicError(f"lint error: {line}")
    if warnings == 0 and "%Error" in text:
        raise LogicError("lint exited with an error and no warning")
    return warnings


def lint(folder):
    code, text = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP]
                     + [str(path) for path in sources()], ROOT, Path(folder) / "lint.log")
    warnings = count_lint_warnings(text)
    if code != 0 and warnings == 0:
        raise LogicError(f"lint exited with {code}")
    return warnings


# ---------------------------------------------------------------- synthesis
def liberty_files(folder):
    """Unpacked copies of the ASAP7 RVT TT libraries."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicError("FLOW_HOME is not set")
    library = Path(home) / "platforms" / "asap7" / "lib" / "NLDM"
    unpacked = []
    for name in LIBERTY:
        source = library / name
        if not source.is_file():
            raise LogicError(f"Liberty file missing: {source}")
        target = Path(folder) / name.removesuffix(".gz")
        if not target.is_file():
            if name.endswith(".gz"):
                with gzip.open(source, "rb") as packed, open(target, "wb") as plain:
                    shutil.copyfileobj(packed, plain)
            else:
                shutil.copyfile(source, target)
        unpacked.append(target)
    return unpacked


def read_stat(path):
    """Cell count and cells by type of the top module from Yosys's stat -json."""
    try:
        data = json.loads(Path(path).read_text())
        module = data["modules"]["\\" + TOP]
        return int(module["num_cells"]), {name: int(count) for name, count
                                          in module["num_cells_by_type"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LogicError(f"unreadable synthesis statistics {path}: {error}") from error


def count_latches(by_type):
    return sum(count for name, count in by_type.items() if LATCH_CELL.search(name.lstrip("$\\")))


def synthesise(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = liberty_files(folder)
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    sequential = libraries[-1]
    script = folder / "synth.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(str(path) for path in sources()) + f" --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"tee -q -o {folder / 'generic.json'} stat -json",
        f"dfflibmap -liberty {sequential}",
        f"abc {liberty}",
        "opt_clean",
        f"tee -q -o {folder / 'mapped.json'} stat -json {liberty}",
        f"write_verilog -noattr {folder / (TOP + '_asap7.v')}",
        "",
    ]))
    code, _ = run([tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                  ROOT, folder / "yosys.out")
    if code != 0:
        raise LogicError(f"yosys exited with {code}, see {folder / 'yosys.log'}")
    _, generic = read_stat(folder / "generic.json")
    cells, mapped = read_stat(folder / "mapped.json")
    unmapped = [name for name in mapped if name.startswith("$")]
    if unmapped:
        raise LogicError(f"cells left unmapped: {', '.join(unmapped)}")
    return {"cells": cells, "latches": count_latches(generic) + count_latches(mapped)}


# ---------------------------------------------------------------- reset test
def parse_figure(text, name):
    """The one integer printed as 'name = N'."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def reset_test(folder, design=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    design = sources() if design is None else design
    code, _ = run([tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image)]
                  + [str(path) for path in design] + [str(ROOT / "tb" / "reset_tb.sv")],
                  ROOT, folder / "reset_build.log")
    if code != 0:
        raise LogicError(f"iverilog exited with {code} on the reset test")
    code, text = run([tool("vvp"), "-n", str(image)], folder, folder / "reset.log")
    if code != 0:
        raise LogicError(f"vvp exited with {code} on the reset test")
    if parse_figure(text, "checked_bits") != OUTPUT_BITS:
        raise LogicError("the reset test checked the wrong number of output bits")
    return parse_figure(text, "unknown_outputs")


# ---------------------------------------------------------------- cocotb
def count_results(path):
    """Tests and failed tests in a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"unreadable results {path}: {error}") from error
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise LogicError(f"no test ran in {path}")
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), failed
