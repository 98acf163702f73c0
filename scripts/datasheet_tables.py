#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_tables.py  figure tables of the IP datasheet
# ----------------------------------------------------------------------
# Rewrites, in place, every block of doc/datasheet.rst that lies between a
# '.. begin generated NAME' and an '.. end generated NAME' comment, from the
# folders that signoff run or signoff sim wrote (--out).

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results_table  # noqa: E402
from margins import DEFAULT_CONFIG, MarginsError, load_rows, read_run, where_text  # noqa: E402

CORNERS     = results_table.CORNERS
NDIVS       = (20, 24, 28)
COLD_NDIVS  = tuple(range(20, 29))
MET, MISSED = results_table.MET, results_table.MISSED
GENERATOR   = "scripts/datasheet_tables.py"

BEGIN        = re.compile(r"^\.\. begin generated (\S+)\s*$")
END          = re.compile(r"^\.\. end generated (\S+)\s*$")
LOG_LINE     = re.compile(r"^([A-Za-z_]\w*) = (\S+)(?:\s+\((.*)\))?\s*$")
PENDING_LINE = re.compile(r"^(\S+)\s+(\S.*\S)\s*$")

# blocks by the option that feeds them
RUN_BLOCKS      = ("performance", "bandwidth", "jitter", "power", "cold_start", "calibrate_cases")
DOUBLED_BLOCKS  = ("doubled",)
CROSSING_BLOCKS = ("crossing_loop", "crossing_blocks")
PENDING_BLOCKS  = ("pending",)
BLOCKS          = RUN_BLOCKS + DOUBLED_BLOCKS + CROSSING_BLOCKS + PENDING_BLOCKS

CROSSING_LOOP_ROWS = [
    ("bandwidth_low",        "Least bandwidth",    2),
    ("bandwidth_high",       "Greatest bandwidth", 2),
    ("jitter_peaking",       "Peaking",            2),
    ("charge_slope_product", "Charge slope × R",   1),
    ("pulse_timer_margin",   "PULSE timer margin", 0),
    ("trim_headroom",        "Trim headroom",      2),
]
CROSSING_BLOCK_ROWS = [
    ("band_coverage_low",         "Slowest band, lowest",  2),
    ("band_coverage_high",        "Fastest band, highest", 2),
    ("band_overlap",              "Least overlap",         1),
    ("prescaler_range",           "Prescaler errors",      0),
    ("output_duty_range",         "Duty",                  2),
    ("output_duty_trim_headroom", "Duty trim headroom",    1),
]
DOUBLED_BENCHES = ("model", "calibrate")
JITTER_SOURCES = [
    ("ring",      "ring (thermal and flicker, ISF kicks and .noise)"),
    ("resistor",  "filter resistor (4kTR)"),
    ("pump",      "pump (input-referred .noise, gated by the pulse)"),
    ("reference", "reference path (each stage frozen at its crossing)"),
    ("sampler",   "sampler (.noise on VS while tracking)"),
]


# ---------------------------------------------------------------- run folders
class Folder:
    """One folder written by signoff, with its values.csv and each bench's command.log."""

    def __init__(self, text, path, rows=None):
        self.text = text
        self.path = Path(path)
        self.rows = rows
        if not self.path.is_dir():
            raise MarginsError(f"{self.path}: no such run folder")
        self._logs = {}
        self._run = None

    @property
    def run(self):
        if self._run is None:
            values = self.path / "spec" / "values.csv"
            self._run = read_run(self.text, values, self.rows, self.text)
        return self._run

    def log(self, bench, place):
        key = (bench, place)
        if key not in self._logs:
            self._logs[key] = read_log(self.path / "spec" / bench / place / "command.log")
        return self._logs[key]


class Log(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path


def read_log(path):
    """{name: (text, note, source)} from a bench's command.log of 'name = value  (note)' lines."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"{path}: no such command.log")
    figures = Log(path)
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip():
            continue
        match = LOG_LINE.match(line)
        if not match:
            raise MarginsError(f"{path}, line {number}: not a 'name = value' line: {line.strip()[:60]!r}")
        name, text, note = match.groups()
        if name in figures:
            raise MarginsError(f"{path}, line {number}: {name} given twice")
        figures[name] = (text, note or "", f"{path}, line {number}")
    if not figures:
        raise MarginsError(f"{path}: no figures")
    return figures


def figure(log, name):
    """The number of one figure of a command.log, which must be there and finite."""
    if name not in log:
        raise MarginsError(f"{log.path}: no figure {name}")
    text, _, source = log[name]
    try:
        value = float(text)
    except ValueError:
        raise MarginsError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MarginsError(f"{source}: {name} = {text!r} is not a finite number")
    return value


def note(log, name):
    return log[name][1] if name in log else ""


# ---------------------------------------------------------------- cells and tables
def text_of(value, decimals):
    return f"{value:.{decimals}f}".replace("-", "−")


def marked(value, decimals, good):
    return f"{text_of(value, decimals)} {MET if good else MISSED}"


def list_table(headings, lines):
    for line in lines:
        if len(line) != len(headings):
            raise MarginsError(f"a table line has {len(line)} cells against {len(headings)} headings")
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + lines:
        # a cell that opens with a list marker would be read as a nested list
        cells = [str(cell) or "–" for cell in line]
        cells = ["\\" + cell if re.match(r"[-+*](\s|$)", cell) else cell for cell in cells]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 76, break_on_hyphens=False, break_long_words=False)


def header(files, *folders):
    lines = [f".. Generated by {GENERATOR}, do not edit by hand. Read from {files} under:"]
    return lines + [f"   {folder.path}" for folder in folders] + [""]


def rows_by_name(rows):
    return {row.name: row for row in rows}


def worst_cell(row, run, benches, decimals):
    """The row's figure nearest its limit in the run, '–' where its bench did not run."""
    if row.bench not in benches:
        return "–"
    found = [value for (name, _), (value, _) in run.figures.items() if name == row.name]
    return results_table.worst_text(row, found, decimals)


# ---------------------------------------------------------------- blocks fed by --run
def performance(rows, folder):
    named = rows_by_name(rows)
    missing = [name for name, *_ in results_table.ROWS if name not in named]
    if missing:
        raise MarginsError(f"rows not in the configuration: {', '.join(missing)}")
    lines = []
    for name, text, limit, bench, decimals in results_table.ROWS:
        cells = [results_table.cell(named[name], folder.run, corner, decimals) for corner in CORNERS]
        lines.append([text, limit] + cells + [bench])
    return header("spec/values.csv", folder) + paragraph(
        f"""The table gives every row at the three corners from {folder.text}. A figure
        carries {MET} where it meets the specification's limit or the project's own
        row and {MISSED} where it does not, and a dash marks a row given at fewer
        corners. Each line names the bench and whether its figure comes from the
        transistors, the model, the RTL or the routed logic.""") + [""] + list_table(
        ["Row", "Limit", "tt", "ss", "ff", "Bench, source"], lines)


def bandwidth(rows, folder):
    named = rows_by_name(rows)
    low, high = named["bandwidth_low"].low, named["bandwidth_high"].high
    peak = named["jitter_peaking"].high
    lines = []
    for ndiv in NDIVS:
        for corner in CORNERS:
            log = folder.log("model", corner)
            value = figure(log, f"bw_n{ndiv}_mhz")
            peaking = figure(log, f"peaking_n{ndiv}_db")
            lines.append([str(ndiv), f"{ndiv * 0.25:.2f}", corner,
                          f"{figure(log, f'band_n{ndiv}'):.0f}",
                          f"{figure(log, f'trim_n{ndiv}'):.0f}",
                          text_of(figure(log, f"kv_n{ndiv}_ghz_per_v"), 2),
                          marked(value, 2, low <= value <= high),
                          marked(peaking, 2, peaking <= peak)])
    return header("spec/model/CORNER/command.log", folder) + paragraph(
        f"""The table gives the closed-loop bandwidth and jitter peaking of the model
        after trim at each N that the model bench runs, with the band and TRIM that
        its trim rule picks and the ring's gain at the lock point, from the model
        bench of {folder.text}. The marks are against the specification's
        {low:g} to {high:g} MHz and {peak:g} dB.""") + [""] + list_table(
        ["N", "Output (GHz)", "Corner", "Band", "TRIM", "Kv (GHz/V)", "Bandwidth (MHz)", "Peaking (dB)"],
        lines)


def jitter(rows, folder):
    log = folder.log("model", "tt")
    limit = rows_by_name(rows)["rms_jitter"].high
    lines = [[source, text_of(figure(log, f"jitter_{key}_rms_ps"), 3)] for key, source in JITTER_SOURCES]
    total = figure(log, "jitter_rms_ps")
    lines.append(["total, the sources added in power", marked(total, 3, total <= limit)])
    free = [figure(log, f"ring_free_{offset}_dbc") for offset in ("1mhz", "10mhz")]
    return header("spec/model/tt/command.log", folder) + paragraph(
        f"""The table gives the integrated jitter from 10 kHz to 125 MHz at 6.0 GHz
        and N = 24 by source, from the model bench at tt of {folder.text}. Every
        figure is an estimate from simulated sensitivities and .noise with
        BSIM-CMG's default noise parameters, referred to the output through the
        loop of the bench's own fit. The free-running ring gives
        {text_of(free[0], 1)} dBc/Hz at 1 MHz and {text_of(free[1], 1)} dBc/Hz at
        10 MHz (estimate).""") + [""] + list_table(["Source", "Jitter (ps rms, estimate)"], lines)


def power(rows, folder):
    limit = rows_by_name(rows)["power"]
    lines = []
    for corner in CORNERS:
        log = folder.log("loop", corner)
        value = figure(log, "power_mw")
        cell = marked(value, 3, limit.margin(value) >= 0) if corner in limit.corners else text_of(value, 3)
        lines.append([corner, cell, note(log, "power_mw") or "not given"])
    return header("spec/loop/CORNER/command.log", folder) + paragraph(
        f"""The table gives the supply power of the whole analog macro in lock at
        6.0 GHz and N = 24 from the loop bench of {folder.text} (transistors). The
        specification's limit of {limit.high:g} mW holds at tt alone, and the other
        corners are given for information.""") + [""] + list_table(
        ["Corner", "Power (mW)", "Run within the loop bench"], lines)


def locked_cell(log, ndiv):
    # The bench leaves out the LOCKED time of a case that never locked, and
    # prints the case's verdict, so only a log without either is garbled.
    name = f"cold_start_n{ndiv}_locked_us"
    if name not in log and f"cold_start_n{ndiv}_passed" in log:
        return f"not asserted {MISSED}"
    return text_of(figure(log, name), 2)


def cold_start(rows, folder):
    limit = rows_by_name(rows)["cold_start"].high
    lines = []
    for ndiv in COLD_NDIVS:
        line = [str(ndiv)]
        for corner in CORNERS:
            log = folder.log("calibrate", corner)
            settled = figure(log, f"cold_start_n{ndiv}_us")
            line += [marked(settled, 2, settled <= limit), locked_cell(log, ndiv)]
        lines.append(line)
    heads = ["N"]
    for corner in CORNERS:
        heads += [f"{corner}, ±5 ps (µs)", f"{corner}, LOCKED (µs)"]
    return header("spec/calibrate/CORNER/command.log", folder) + paragraph(
        f"""The table gives the time from reset release to a phase within ±5 ps of its
        settled value, against the specification's {limit:g} µs, and to LOCKED, at
        every N from the calibrate bench of {folder.text} (the logic in Icarus
        around the model).""") + [""] + list_table(heads, lines)


CASE_FIELD = re.compile(r"\{(\w+)")
CALIBRATE_CASES = [
    ("gain_too_low",    "Oscillator gain under the trim's reach",
     "FAIL {fail_reason:.0f} with Kv × {kv_scale:.2f}"),
    ("gain_too_high",   "Oscillator gain over the trim's reach",
     "FAIL {fail_reason:.0f} with Kv × {kv_scale:.2f}"),
    ("dead_detector",   "Detector dead, ring 5 MHz off",
     "FAIL {fail_reason:.0f} after {run_us:.1f} µs"),
    ("handover_16mhz",  "Frequency step of 16 MHz as SSEN rises",
     "±5 ps {settle_us:.2f} µs, LOCKED {step_to_locked_us:.2f} µs"),
    ("lock_at_e2",      "Ring advanced 16 cycles after pull-in, so e moves by 2",
     "LOCKED {locked:.0f}, back to FREQ_TRACK {returned_to_tracking:.0f}"),
    ("loss_of_lock",    "Frequency step of 200 MHz in LOCKED",
     "lost {step_to_unlocked_us:.2f} µs, ±5 ps {step_to_settled_us:.2f} µs, "
     "LOCKED {step_to_relocked_us:.2f} µs"),
    ("ndiv_24_to_20",   "NDIV 24 to 20 written in LOCKED",
     "±5 ps {write_to_settled_us:.2f} µs, LOCKED {write_to_locked_us:.2f} µs"),
    ("ndiv_24_to_25",   "NDIV 24 to 25 written in LOCKED",
     "±5 ps {write_to_settled_us:.2f} µs, LOCKED {write_to_locked_us:.2f} µs"),
    ("offsets_low_n24", "Pump balance 1.5 sigma low, N = 24",
     "±5 ps {us:.2f} µs, LOCKED {locked_us:.2f} µs, OFS {ofs:.0f}"),
    ("offsets_minus_n24", "Pump balance 3 sigma low, comparator 3 sigma high, N = 24",
     "±5 ps {us:.2f} µs, LOCKED {locked_us:.2f} µs, OFS {ofs:.0f}"),
    ("offsets_plus_n24", "Pump balance 3 sigma high, comparator 3 sigma low, N = 24",
     "±5 ps {us:.2f} µs, LOCKED {locked_us:.2f} µs, OFS {ofs:.0f}"),
    ("ndiv_19_refused", "NDIV 19 refused",
     "ERR {err:.0f}, START with ERR {started_with_err:.0f}, after CLEAR {started_after_clear:.0f}"),
    ("ndiv_29_refused", "NDIV 29 refused",
     "ERR {err:.0f}, START with ERR {started_with_err:.0f}, after CLEAR {started_after_clear:.0f}"),
]


def case_cell(log, case, template):
    passed = figure(log, f"{case}_passed")
    if passed not in (0, 1):
        raise MarginsError(f"{log.path}: {case}_passed = {passed:g}, not 0 or 1")
    values = {name: figure(log, f"{case}_{name}") for name in CASE_FIELD.findall(template)}
    return f"{template.format(**values)} {MET if passed else MISSED}".replace("-", "−")


def calibrate_cases(rows, folder):
    lines = []
    for case, text, template in CALIBRATE_CASES:
        lines.append([text] + [case_cell(folder.log("calibrate", corner), case, template) for corner in CORNERS])
    return header("spec/calibrate/CORNER/command.log", folder) + paragraph(
        f"""The table gives the calibrate bench's cases other than the cold starts,
        from {folder.text} (the logic in Icarus around the model). Times run from the
        step or the write, flags read 1 for yes, and each case carries the bench's own
        verdict.""") + [""] + list_table(["Case", "tt", "ss", "ff"], lines)


# ---------------------------------------------------------------- block fed by --doubled
def logged(folder, row, place):
    # signoff writes no line for a row that one of the run's corners gave no
    # figure of, even where another corner printed it, so such a figure is
    # read from the bench's own log at a plain corner.
    corner, conditions = place
    path = folder.path / "spec" / row.bench / corner / "command.log"
    if conditions or not path.is_file():
        return None
    log = folder.log(row.bench, corner)
    name = row.figure.split(".", 1)[1]
    return figure(log, name) if name in log else None


def doubled(rows, nominal, double):
    named = rows_by_name(rows)
    lines = []
    for name, text, _, _, decimals in results_table.ROWS:
        row = named[name]
        if row.bench not in DOUBLED_BENCHES:
            continue
        for place in row.places():
            before = nominal.run.figures.get((name, place), (None, ""))[0]
            after = double.run.figures.get((name, place), (None, ""))[0]
            cell = f"no figure {MISSED}" if after is None else marked(after, decimals, row.margin(after) >= 0)
            if after is None:
                after = logged(double, row, place)
                if after is not None:
                    cell = marked(after, decimals, row.margin(after) >= 0) + " (command.log)"
            change = "–"
            if before is not None and after is not None and before != 0:
                change = f"{100 * (after - before) / abs(before):+.1f}%".replace("-", "−")
            lines.append([text, where_text(place), row.limit_text(),
                          "–" if before is None else text_of(before, decimals), cell, change])
    if not any(named[key].bench in DOUBLED_BENCHES for key, _ in double.run.figures):
        raise MarginsError(f"{double.path}: no row of the {' or '.join(DOUBLED_BENCHES)} bench")
    return header("spec/values.csv", nominal, double) + paragraph(
        f"""The table sets the figures of {double.text} (0.30 fF on every local net)
        beside those of {nominal.text} (0.15 fF) for the rows of the model and
        calibrate benches, at the corners where each row is given, with the mark
        of the doubled load. A figure that signoff left out of values.csv is read
        from the bench's command.log and says so.""") + [""] + list_table(
        ["Row", "Where", "Limit", "Nominal", "Doubled", "Change"], lines)


# ---------------------------------------------------------------- blocks fed by --crossing
def crossing_table(rows, crossings, chosen, what):
    named = rows_by_name(rows)
    lines = []
    for name, text, folder in crossings:
        run = folder.run
        benches = {named[key].bench for key, _ in run.figures}
        lines.append([name, text] + [worst_cell(named[row], run, benches, decimals) for row, _, decimals in chosen])
    heads = [f"{label} ({named[row].limit_text()} {named[row].unit})" for row, label, _ in chosen]
    return header("spec/values.csv", *[folder for _, _, folder in crossings]) + paragraph(
        f"""The table gives {what} at each crossing, the worst over the places that its run
        holds, with its mark against the limit in the heading. A dash marks a bench that
        the crossing did not run.""") + [""] + list_table(["Crossing", "Run"] + heads, lines)


def crossing_loop(rows, crossings):
    return crossing_table(rows, crossings, CROSSING_LOOP_ROWS,
                          "the model bench's loop figures over N = 20, 24 and 28 after trim")


def crossing_blocks(rows, crossings):
    return crossing_table(rows, crossings, CROSSING_BLOCK_ROWS,
                          "the osc and duty benches' figures (transistors)")


# ---------------------------------------------------------------- block fed by --pending
def read_pending(path):
    """[(key, reason)] of the pending list, in its order."""
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"{path}: no such pending list")
    entries = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PENDING_LINE.match(line)
        if not match or len(match.group(2).split()) < 3:
            raise MarginsError(f"{path}, line {number}: not a key and a reason of three words or more")
        entries.append(match.groups())
    if not entries:
        raise MarginsError(f"{path}: no open item")
    return entries


def pending(path):
    lines = [[f"``{key}``", reason] for key, reason in read_pending(path)]
    return [f".. Generated by {GENERATOR}, do not edit by hand. Read from {path}.", ""] + paragraph(
        """The table copies every open item of the pending list that CI prints, with
        its reason as written there. A key of the form NAME:CHECK:ITEM is a row of the
        sign-off, and a key with no colon is a part not built yet or a budget not
        met.""") + [""] + list_table(["Key", "Reason"], lines)


# ---------------------------------------------------------------- document
def blocks_of(lines, path):
    """{name: (first line inside, end line)} of every generated block."""
    found, open_name, start = {}, None, 0
    for index, line in enumerate(lines):
        begin, end = BEGIN.match(line), END.match(line)
        if begin:
            if open_name:
                raise MarginsError(f"{path}, line {index + 1}: block {begin.group(1)} opens inside {open_name}")
            open_name, start = begin.group(1), index + 1
            if open_name not in BLOCKS:
                raise MarginsError(f"{path}, line {index + 1}: unknown generated block {open_name!r}")
            if open_name in found:
                raise MarginsError(f"{path}, line {index + 1}: block {open_name} given twice")
        elif end:
            if end.group(1) != open_name:
                raise MarginsError(f"{path}, line {index + 1}: end of {end.group(1)} without its begin")
            found[open_name] = (start, index)
            open_name = None
    if open_name:
        raise MarginsError(f"{path}: block {open_name} is never ended")
    return found


def rewrite(text, path, made):
    lines = text.split("\n")
    found = blocks_of(lines, path)
    absent = [name for name in made if name not in found]
    if absent:
        raise MarginsError(f"{path}: no generated block {', '.join(absent)}")
    for name, (start, end) in sorted(found.items(), key=lambda item: -item[1][0]):
        if name in made:
            lines[start:end] = [""] + made[name] + [""]
    return "\n".join(lines), sorted(set(found) - set(made))


def generate(rows, run=None, double=None, crossings=(), pending_list=None):
    made = {}
    if pending_list is not None:
        made["pending"] = pending(pending_list)
    if run is not None:
        for name in RUN_BLOCKS:
            made[name] = globals()[name](rows, run)
    if double is not None:
        if run is None:
            raise MarginsError("--doubled needs --run, whose figures stand beside it")
        made["doubled"] = doubled(rows, run, double)
    if crossings:
        made["crossing_loop"] = crossing_loop(rows, crossings)
        made["crossing_blocks"] = crossing_blocks(rows, crossings)
    if not made:
        raise MarginsError("nothing to generate: give --run, --doubled, --crossing or --pending")
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrite the datasheet's generated tables")
    parser.add_argument("datasheet", help="the datasheet, rewritten in place")
    parser.add_argument("--run", nargs=2, metavar=("TEXT", "FOLDER"),
                        help="the run that the performance, bandwidth, jitter, power and cold-start tables come from")
    parser.add_argument("--doubled", nargs=2, metavar=("TEXT", "FOLDER"),
                        help="a run of the model and calibrate benches with -D wire=double")
    parser.add_argument("--crossing", nargs=3, action="append", default=[], metavar=("NAME", "TEXT", "FOLDER"),
                        help="one crossing's run, in the order of the table")
    parser.add_argument("--pending", metavar="FILE", help="the pending list, signoff/pending")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--root", default=".", help="project root, for the configuration's includes")
    args = parser.parse_args(argv)
    try:
        _, rows = load_rows(args.config, args.root)
        run = Folder(args.run[0], args.run[1], rows) if args.run else None
        double = Folder(args.doubled[0], args.doubled[1], rows) if args.doubled else None
        crossings = [(name, text, Folder(text, path, rows)) for name, text, path in args.crossing]
        made = generate(rows, run, double, crossings, args.pending)
        path = Path(args.datasheet)
        if not path.is_file():
            raise MarginsError(f"{path}: no such datasheet")
        text, kept = rewrite(path.read_text(encoding="utf-8"), path, made)
    except MarginsError as fault:
        print(f"datasheet_tables: {fault}", file=sys.stderr)
        return 1
    path.write_text(text, encoding="utf-8")
    for name in kept:
        print(f"datasheet_tables: block {name} kept as it stood, since no run feeds it", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
