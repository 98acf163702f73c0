# ----------------------------------------------------------------------
# ngspice.py  batch ngspice runs with strict failure checks
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"singular matrix|no such vector|unable to open|simulation interrupted|"
    r"too (few|many) parameters|unknown (parameter|subckt|model)|could not find"
)


class SimulationError(RuntimeError):
    pass


class StepFailure(SimulationError):
    """ngspice gave up with 'timestep too small'; a smaller maximum step may pass."""


def environment_header():
    """The corner's header and the cells netlist that the sign-off tool hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def corner_vdd():
    """The corner's supply, as the sign-off tool hands it to a command bench."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise SimulationError("SIGNOFF_VDD is not set; run this bench through signoff") from None
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None


def transient(step, stop, signals, out, extra=()):
    """The closing lines of a lock-run deck: trap from uic, the saved signals to OUT, and the last time point."""
    names = " ".join(signals)
    return "\n".join([
        ".options method=trap",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        ".control",
        f"save {names}",
        "run",
        "let last_time = time[length(time)-1]",
        "print last_time",
        f"wrdata {out} {names}",
        *extra,
        ".endc",
        ".end",
    ]) + "\n"


def run(deck, folder, name, stop_time=None, timeout=3600):
    """Write DECK as NAME.sp in FOLDER, run it, and return the log text.

    A run whose log shows an error, or whose last time point falls short of
    STOP_TIME, raises: ngspice can abort a transient and still exit 0."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if re.search(r"(?i)timestep too small", text):
        raise StepFailure(f"ngspice stopped with 'timestep too small' on {path}; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    if found := FAILURE.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' on {path}; see {log}")
    if stop_time is not None:
        reached = [float(value) for value in re.findall(r"(?m)^\s*last_time\s*=\s*(\S+)", text)]
        if not reached:
            raise SimulationError(f"{path} printed no last_time; see {log}")
        if min(reached) < stop_time * (1 - 1e-6):
            raise SimulationError(f"{path} stopped at {min(reached):.4g} s, short of {stop_time:.4g} s")
    return text
