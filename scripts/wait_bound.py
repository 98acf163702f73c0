#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wait_bound.py  bring-up wait bound from the RTL's parameters
# ----------------------------------------------------------------------
# Writes sw/luazi_wait.h. The header is generated and committed with this
# script, and tests/test_wait_bound.py fails when the two differ.

import argparse
import math
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl"
HEADER  = ROOT / "sw" / "luazi_wait.h"
TOP     = "luazi_ctrl"

# Reference cycles between STATUS polls of the bring-up code
POLL_CYCLES = 64

# ---------------------------------------------------------------- path of each waiting state
# once:   BIAS_WAIT, after START only
# search: every band search
# pass:   every hand-over attempt, the first of a search and each return
ROLES = {
    "TIMEOUT_BIAS":  "once",
    "TIMEOUT_BAND":  "search",
    "TIMEOUT_TRIM":  "search",
    "TIMEOUT_TRACK": "pass",
    "TIMEOUT_PHASE": "pass",
}
LIMITS = ("RETURN_LIMIT", "SEARCH_LIMIT", "TRY_LIMIT")

# The detector check runs inside PHASE_LOCK, and LOCKED may then wait for a
# whole confirming stretch of e, so TIMEOUT_PHASE must hold both.
CHECK  = ("STATION_LIMIT", "NUDGES", "GAP_BITS", "RETURN_CYCLES", "HOLD_CYCLES", "FAIL_TICKS",
          "LOCK_WINDOWS")
WINDOW_CYCLES = 32

# LOCKED has no time-out. A stay shorter than CLEAR_CYCLES keeps the retry
# counts and can fall between two polls, so every pass is allowed one.
LOCKED_STAY = "CLEAR_CYCLES"


class BoundError(RuntimeError):
    pass


# ---------------------------------------------------------------- parsing
MODULE    = re.compile(r"^\s*module\s+(\w+)\s*#\s*\((.*?)\)\s*\(", re.MULTILINE | re.DOTALL)
PARAMETER = re.compile(r"^\s*parameter\s+(?:int\s+)?(\w+)\s*=\s*([^,]*?)\s*,?\s*(?://.*)?$")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def module_parameters(path):
    """Module name and {parameter: value text} of the parameter list of the SystemVerilog file PATH."""
    text = strip_comments(Path(path).read_text())
    match = MODULE.search(text)
    if match is None:
        return None, {}
    values = {}
    for line in match.group(2).splitlines():
        if not line.strip():
            continue
        found = PARAMETER.match(line)
        if found is None:
            raise BoundError(f"{path}: parameter line not understood: {line.strip()!r}")
        values[found.group(1)] = found.group(2)
    return match.group(1), values


def decimal(name, text, where):
    if not re.fullmatch(r"[0-9][0-9_]*", text):
        raise BoundError(f"{where}: {name} = {text!r} is not a plain decimal number")
    return int(text.replace("_", ""))


def rtl_parameters(rtl=RTL):
    """TIMEOUT_* and the retry limits of the top module, checked against every other module."""
    rtl = Path(rtl)
    top_path = rtl / f"{TOP}.sv"
    if not top_path.is_file():
        raise BoundError(f"{top_path} is missing")
    name, top = module_parameters(top_path)
    if name != TOP:
        raise BoundError(f"{top_path} declares no parameters of module {TOP}")

    wanted = sorted(set(ROLES) | set(LIMITS) | set(CHECK) | {LOCKED_STAY})
    missing = [key for key in wanted if key not in top]
    if missing:
        raise BoundError(f"{top_path} lacks parameter {', '.join(missing)}")
    unknown = [key for key in top if key.startswith("TIMEOUT_") and key not in ROLES]
    if unknown:
        raise BoundError(f"{top_path}: {', '.join(unknown)} has no place in the wait's longest "
                         f"path; give it a role in scripts/wait_bound.py")
    values = {key: decimal(key, top[key], top_path) for key in wanted}

    # A module below the top that declares one of these must get the top's value.
    top_text = strip_comments(top_path.read_text())
    for path in sorted(rtl.glob("*.sv")):
        if path == top_path:
            continue
        module, declared = module_parameters(path)
        for key in declared:
            if not (key.startswith("TIMEOUT_") or key in LIMITS or key == LOCKED_STAY):
                continue
            if key not in values:
                raise BoundError(f"{path}: {module} declares {key}, which {TOP} does not")
            if not re.search(rf"\.{key}\s*\(\s*{key}\s*\)", top_text):
                raise BoundError(f"{top_path} does not pass {key} down to {module}")

    if not 0 <= values["TRY_LIMIT"] <= 2:
        raise BoundError(f"TRY_LIMIT = {values['TRY_LIMIT']}, the servo has two try codes")
    if values["SEARCH_LIMIT"] < 1:
        raise BoundError(f"SEARCH_LIMIT = {values['SEARCH_LIMIT']}, at least one band search is run")
    for key in (*ROLES, LOCKED_STAY):
        if values[key] < 1:
            raise BoundError(f"{key} = {values[key]}, a wait of no cycles")
    need = phase_cycles(values)
    if values["TIMEOUT_PHASE"] < need:
        raise BoundError(f"TIMEOUT_PHASE = {values['TIMEOUT_PHASE']} is under the {need} cycles "
                         f"that the detector check and the confirming stretch may take")
    return values


# ---------------------------------------------------------------- bound
def check_cycles(values):
    """Longest path of the detector check from PHASE_LOCK's first cycle to its verdict.

    One cycle to start, the stationarity limit, then every nudge after the
    longest gap, and a failure's wait for its window ticks."""
    nudge = (1 << values["GAP_BITS"]) - 1 + values["RETURN_CYCLES"] + values["HOLD_CYCLES"]
    return (1 + values["STATION_LIMIT"] + values["NUDGES"] * nudge
            + values["FAIL_TICKS"] * WINDOW_CYCLES)


def phase_cycles(values):
    """Longest stay in PHASE_LOCK of a loop that locks: a check that passes
    last, then a confirming stretch of e restarted just before it."""
    return (check_cycles(values) - values["FAIL_TICKS"] * WINDOW_CYCLES
            + (values["LOCK_WINDOWS"] + 1) * WINDOW_CYCLES)


def verdict_cycles(values):
    """Reference cycles from START to a LOCKED that lasts or to FAIL, on the longest path.

    A state whose time-out is T leaves it after at most T + 1 cycles. Each
    band search is taken to allow RETURN_LIMIT returns of its own, which
    holds whether or not the logic clears the return count on a search.
    Each counted return may follow TRY_LIMIT uncounted ones, in which the
    servo's try codes were tracked and checked, and none of them reaches
    LOCKED."""
    stay = {key: values[key] + 1 for key in ROLES}
    once = sum(stay[key] for key, role in ROLES.items() if role == "once")
    search = sum(stay[key] for key, role in ROLES.items() if role == "search")
    tries = values["TRY_LIMIT"] + 1
    attempt = tries * sum(stay[key] for key, role in ROLES.items() if role == "pass") \
        + values[LOCKED_STAY]
    passes = values["RETURN_LIMIT"] + 1
    return once + values["SEARCH_LIMIT"] * (search + passes * attempt)


def polls(cycles, poll_cycles=POLL_CYCLES):
    """Polls that cover CYCLES, and one more for the register path's latency."""
    if cycles < 1 or poll_cycles < 1:
        raise BoundError(f"no bound from {cycles} cycles polled every {poll_cycles}")
    return math.ceil(cycles / poll_cycles) + 1


# ---------------------------------------------------------------- header
def render(rtl=RTL):
    values = rtl_parameters(rtl)
    cycles = verdict_cycles(values)
    count = polls(cycles)
    rows = [(f"LUAZI_{key}", values[key]) for key in (*ROLES, *LIMITS, LOCKED_STAY)]
    rows += [("LUAZI_CHECK_CYCLES", check_cycles(values)), ("LUAZI_VERDICT_CYCLES", cycles), ("LUAZI_POLL_CYCLES", POLL_CYCLES),
             ("LUAZI_POLLS", count)]
    width = max(len(name) for name, _ in rows) + 1
    table = "\n".join(f"#define {name:<{width}}{value}u" for name, value in rows)
    return f"""\
/* ----------------------------------------------------------------------
 * luazi_wait.h  bound of the bring-up wait
 * ---------------------------------------------------------------------- */
/* Generated by scripts/wait_bound.py from the parameters of rtl/{TOP}.sv.
 * Do not edit by hand: rerun the script (make wait-bound) after a change to
 * a time-out or retry limit of the logic. */

#ifndef LUAZI_WAIT_H
#define LUAZI_WAIT_H

{table}

#endif
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes the bring-up wait bound from the RTL.")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--out", default=str(HEADER))
    parser.add_argument("--check", action="store_true",
                        help="compare with the header instead of writing it")
    options = parser.parse_args(arguments)
    try:
        text = render(options.rtl)
    except BoundError as fault:
        print(f"wait_bound: error: {fault}", file=sys.stderr)
        return 1
    out = Path(options.out)
    if options.check:
        if not out.is_file() or out.read_text() != text:
            print(f"wait_bound: {out} differs from the RTL's bound; rerun make wait-bound",
                  file=sys.stderr)
            return 1
        return 0
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
