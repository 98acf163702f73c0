# ----------------------------------------------------------------------
# bringup.py  build, protocol and report of the bring-up code
# ----------------------------------------------------------------------

import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
SOURCES  = ROOT / "sw"
HEADER   = SOURCES / "luazi_bringup.h"
WAIT     = SOURCES / "luazi_wait.h"
PROGRAM  = "luazi_bringup"
CFLAGS   = ("-std=c11", "-Wall", "-Wextra", "-Werror", "-O2")
BUILD_TIMEOUT_S = 120

# a wait longer than this is refused by the testbench as a runaway request
WAIT_LIMIT = 1 << 20


class BringupError(RuntimeError):
    pass


# ---------------------------------------------------------------- build
def build(folder, compiler="gcc", sources=SOURCES):
    """Compiles the C files of SOURCES (sw/) into FOLDER and returns the program's path."""
    cc = shutil.which(compiler)
    if cc is None:
        raise BringupError(f"{compiler} is not on PATH, so the bring-up code cannot be built")
    folder_of_sources = Path(sources)
    sources = sorted(folder_of_sources.glob("*.c"))
    if not sources:
        raise BringupError(f"no C sources in {folder_of_sources}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    command = [cc, *CFLAGS, "-o", str(program), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BringupError(f"{compiler} took over {BUILD_TIMEOUT_S} s on the bring-up code") from None
    (folder / "build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise BringupError(f"the bring-up code did not build (exit {done.returncode}): "
                           + (done.stderr.strip().splitlines() or ["no message"])[0])
    return program


# ---------------------------------------------------------------- header constants
OUTCOMES = ("OK", "NDIV_REFUSED", "GAIN_REFUSED", "NO_BAND", "TRIM_RANGE", "NO_TRACK",
            "LOST_TOO_OFTEN", "LOGIC_TIME_OUT", "WAIT_TIME_OUT", "SHIM_FAULT", "UNKNOWN_REASON",
            "NOT_STARTED", "DETECTOR_DEAD")
BOUNDS   = ("VERDICT_CYCLES", "POLL_CYCLES", "POLLS")


def constants(header=HEADER, wait=WAIT):
    """Outcomes named in the bring-up header and the wait's bounds, by name."""
    values = {}
    for path in (header, wait):
        if not Path(path).is_file():
            raise BringupError(f"{path} is missing")
    text = Path(header).read_text()
    values.update({name: int(value) for name, value in
                   re.findall(r"^\s*LUAZI_([A-Z_]+)\s*=\s*(\d+),?", text, re.MULTILINE)})
    text = Path(wait).read_text()
    values.update({name: int(value) for name, value in
                   re.findall(r"^#define LUAZI_([A-Z_]+)\s+(\d+)u$", text, re.MULTILINE)})
    for needed in OUTCOMES + BOUNDS:
        if needed not in values:
            raise BringupError(f"{header} or {wait} does not define LUAZI_{needed}")
    return values


# exit code for each FAIL reason of the logic
REASON_OUTCOME = {1: "NO_BAND", 2: "TRIM_RANGE", 3: "NO_TRACK", 4: "LOST_TOO_OFTEN", 5: "LOGIC_TIME_OUT",
                  6: "DETECTOR_DEAD"}


# ---------------------------------------------------------------- protocol
REQUEST = re.compile(r"(?:R (\d{1,5})|W (\d{1,5}) (\d{1,5})|T (\d{1,10}))\n")


def parse_request(line):
    """('read', address), ('write', address, value) or ('wait', cycles) from one request line."""
    match = REQUEST.fullmatch(line)
    if match is None:
        raise BringupError(f"garbled request {line!r}")
    read, address, value, cycles = match.groups()
    if read is not None:
        request = ("read", int(read))
    elif address is not None:
        request = ("write", int(address), int(value))
    else:
        request = ("wait", int(cycles))
    if request[0] != "wait" and not 0 <= request[1] <= 15:
        raise BringupError(f"request {line.strip()!r} names no register of the 4-bit bus")
    if request[0] == "write" and request[2] > 0xFFFF:
        raise BringupError(f"request {line.strip()!r} writes more than 16 bits")
    if request[0] == "wait" and not 1 <= request[1] <= WAIT_LIMIT:
        raise BringupError(f"request {line.strip()!r} waits outside 1 to {WAIT_LIMIT} cycles")
    return request


# ---------------------------------------------------------------- OFS as the pump's offset
OFS_CENTRE = 128
OFS_TOP    = 255


def pump_offset_mv(code, step_mv):
    """The die's pump offset, balance less VREF in mV, that OFS at lock reads as.

    A higher code lowers the pump's balance, so a code above mid-code reads
    a pump whose balance sat above VREF."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= OFS_TOP:
        raise BringupError(f"OFS {code!r} is not an integer from 0 to {OFS_TOP}")
    if isinstance(step_mv, bool) or not isinstance(step_mv, numbers.Real) or not math.isfinite(step_mv) \
            or step_mv <= 0:
        raise BringupError(f"trim step {step_mv!r} mV is not a positive number")
    return (code - OFS_CENTRE) * step_mv


# ---------------------------------------------------------------- report
LOCKED = re.compile(r"^luazi_bringup: locked at N = (\d+) after (\d+) polls: band (\d+), trim (\d+), "
                    r"c_M (\d+), c_H (-?\d+), ofs (\d+), pump offset ([+-]\d+\.\d{3}) mV$", re.MULTILINE)
ERROR  = re.compile(r"^luazi_bringup: error: (.*)$", re.MULTILINE)
LOST   = re.compile(r"^luazi_bringup: lock lost at watch poll (\d+)", re.MULTILINE)
STOPPED = re.compile(r"^luazi_bringup: error: [^:\n]*, helper stopped: state ([A-Z_]+), reason (\d+), "
                     r"STATUS 0x([0-9a-f]{4}) after (\d+) polls (\d+) cycles apart; "
                     r"STOP written, STATUS 0x([0-9a-f]{4})$", re.MULTILINE)


def parse_report(text):
    """Locks, losses and the watch poll of each, the error line, and the state and reason
    reported at the wait's own time-out."""
    locks = [dict(ndiv=int(n), polls=int(p), band=int(b), trim=int(t), c_m=int(m), c_h=int(h),
                  ofs=int(o), offset_mv=float(v))
             for n, p, b, t, m, h, o, v in LOCKED.findall(text)]
    errors = ERROR.findall(text)
    stopped = [dict(state=s, reason=int(r), status=int(w, 16), polls=int(p), poll_cycles=int(c),
                    after_stop=int(a, 16))
               for s, r, w, p, c, a in STOPPED.findall(text)]
    loss_polls = [int(poll) for poll in LOST.findall(text)]
    return {"locks": locks, "errors": errors, "losses": len(loss_polls), "loss_polls": loss_polls,
            "stopped": stopped}
