#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_cpu.py  CPU minutes of every bench run in a build
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# Figures in minutes, then in seconds, as the benches print them. The
# calibrate bench prints its fit and its cases apart.
MINUTES = ("cpu_minutes",)
SECONDS = ("cpu_seconds", "cpu_s")
PARTS   = ("fit_cpu_s", "cases_cpu_s")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BudgetError(ValueError):
    pass


def figures(text):
    """Every 'name = number' line of a bench's log; the first value of a name is kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) in found:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def cpu_minutes(text):
    """The bench's own CPU figure in minutes, or None when it printed none."""
    values = figures(text)
    for name in MINUTES:
        if name in values:
            return values[name]
    for name in SECONDS:
        if name in values:
            return values[name] / 60
    if all(name in values for name in PARTS):
        return sum(values[name] for name in PARTS) / 60
    return None


def runs(build):
    """(run, minutes) for every command.log below BUILD, in path order."""
    build = Path(build)
    if not build.is_dir():
        raise BudgetError(f"{build} is not a folder")
    found = []
    for log in sorted(build.rglob("command.log")):
        name = "/".join(log.parent.relative_to(build).parts)
        found.append((name, cpu_minutes(log.read_text(errors="replace"))))
    if not found:
        raise BudgetError(f"no bench log below {build}")
    return found


def main():
    parser = argparse.ArgumentParser(description="print each bench run's CPU minutes and their sum")
    parser.add_argument("build", help="a signoff output folder, such as build/signoff/luazi_clock")
    args = parser.parse_args()
    try:
        found = runs(args.build)
    except BudgetError as failure:
        print(f"bench_cpu: {failure}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in found)
    for name, minutes in found:
        shown = "no figure" if minutes is None else f"{minutes:7.1f}"
        print(f"{name:<{width}}  {shown}")
    total = sum(minutes for _, minutes in found if minutes is not None)
    missing = sum(1 for _, minutes in found if minutes is None)
    print(f"{'benches, summed':<{width}}  {total:7.1f}" + (f"  ({missing} runs printed no CPU figure)" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
