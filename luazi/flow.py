# ----------------------------------------------------------------------
# flow.py  slack and route readers of the logic's flow
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
TIME_UNIT  = re.compile(r"^\s*time\s+1(\w*s)\s*$", re.MULTILINE)
CORNER     = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
NS_PER     = {"ps": 1e-3, "ns": 1.0}
CHECK_END  = "end of check_setup"

ROUTE_ERRORS = "detailedroute__route__drc_errors"
DRC_ENTRY    = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- timing
def path_slacks(text, name="report"):
    """Slack of every path in an OpenSTA report_checks report, in ns."""
    corner = CORNER.search(text)
    if corner is None:
        raise FlowError(f"{name}: no corner line")
    units = TIME_UNIT.findall(text)
    if len(units) != 1 or units[0] not in NS_PER:
        raise FlowError(f"{name}: time unit not read (found {units})")
    if "No paths found" in text:
        raise FlowError(f"{name}: no paths found")

    slacks = []
    for value, verdict in SLACK_LINE.findall(text):
        try:
            slack = float(value) * NS_PER[units[0]]
        except ValueError as error:
            raise FlowError(f"{name}: unreadable slack {value!r}") from error
        if (verdict == "MET") != (slack >= 0):
            raise FlowError(f"{name}: slack {value} marked {verdict}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"{name}: no slack line")

    # every path group ends in exactly one slack line
    if len(slacks) != text.count("Startpoint:"):
        raise FlowError(f"{name}: {text.count('Startpoint:')} paths but {len(slacks)} slacks")
    return corner.group(1), slacks


def worst_slack(reports):
    """Least slack over the slow and fast reports (text keyed by corner), in ns."""
    worst = {}
    for expected, text in reports.items():
        corner, slacks = path_slacks(text, f"{expected} report")
        if corner != expected:
            raise FlowError(f"{expected} report is for corner {corner}")
        worst[corner] = min(slacks)
    missing = [corner for corner in CORNERS if corner not in worst]
    if missing:
        raise FlowError(f"no timing report for {', '.join(missing)}")
    return min(worst.values()), worst


def read_worst_slack(folder, check):
    """Worst setup or hold slack from timing_CORNER_CHECK.rpt in folder."""
    reports = {}
    for corner in CORNERS:
        path = Path(folder) / f"timing_{corner}_{check}.rpt"
        if not path.is_file():
            raise FlowError(f"missing timing report {path}")
        reports[corner] = path.read_text()
    return worst_slack(reports)


def constraint_warnings(text, name="report"):
    """Warnings of OpenSTA's check_setup -verbose, between its corner line and end marker."""
    corner = CORNER.search(text)
    if corner is None or not text.rstrip().endswith(CHECK_END):
        raise FlowError(f"{name}: check_setup report incomplete")
    body = text[corner.end():text.rstrip().rindex(CHECK_END)]
    warnings = []
    for line in body.splitlines():
        if line.startswith("Warning:"):
            warnings.append(line)
        elif line.strip() and not line.startswith(" "):
            raise FlowError(f"{name}: unexpected line {line!r}")
    return warnings


def sdc_warnings(log, sdc_name):
    """Warnings and errors that OpenSTA raised against the SDC while reading it."""
    return [line for line in log.splitlines()
            if re.match(r"\[(WARNING|ERROR) STA-\d+\]", line) and sdc_name in line]


# ---------------------------------------------------------------- routing
def route_violations(metrics, drc_report):
    """DRC errors and antenna nets left by the detailed router.

    metrics is the text of the route step's JSON metrics and drc_report that
    of its DRC report, whose entries must agree with the metrics' count.
    """
    try:
        data = json.loads(metrics)
        counts = [data[key] for key in (ROUTE_ERRORS, ANTENNA_NETS)]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error!r}") from error
    for key, count in zip((ROUTE_ERRORS, ANTENNA_NETS), counts):
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise FlowError(f"route metrics give {key} = {count!r}")

    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != counts[0]:
        raise FlowError(f"route metrics give {counts[0]} DRC errors, its report lists {listed}")
    return counts[0], counts[1]
