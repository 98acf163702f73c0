# ----------------------------------------------------------------------
# figures.py  cold-start time and case records of the calibrate bench
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

TOLERANCE_S = 5e-12
TAIL_CYCLES = 50


class FigureError(ValueError):
    pass


class NotSettled(FigureError):
    pass


# ---------------------------------------------------------------- phase

def deviations(phases_s, reference_s, periods_s=None):
    """Phase less REFERENCE, wrapped into half an oscillator period where periods are given."""
    deviation = np.asarray(phases_s, dtype=float) - reference_s
    if periods_s is not None:
        periods = np.asarray(periods_s, dtype=float)
        deviation = deviation - periods * np.round(deviation / periods)
    return deviation


def settled_phase(phases_s, periods_s=None, tail=TAIL_CYCLES):
    """Mean phase over the last TAIL cycles, taken about the last sample so that a wrap does no harm."""
    phases = np.asarray(phases_s, dtype=float)
    if phases.size < tail:
        raise FigureError(f"{phases.size} cycles recorded, {tail} needed for the settled phase")
    last = phases[-tail:]
    periods = None if periods_s is None else np.asarray(periods_s, dtype=float)[-tail:]
    if not np.all(np.isfinite(last)):
        raise NotSettled("the phase is undefined within the last cycles (ring stopped)")
    around = deviations(last, last[-1], periods)
    return last[-1] + float(np.mean(around))


def cold_start_time(times_s, phases_s, release_s, periods_s=None,
                    tolerance_s=TOLERANCE_S, tail=TAIL_CYCLES):
    """Time from RELEASE_S until the phase enters and stays within TOLERANCE_S of its settled value.

    A phase that is undefined (NaN, ring stopped) counts as outside. Raises
    NotSettled when the last TAIL cycles do not all lie within the tolerance.
    """
    times = np.asarray(times_s, dtype=float)
    phases = np.asarray(phases_s, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise FigureError(f"times {times.shape} and phases {phases.shape} do not match")
    if periods_s is not None and np.shape(periods_s) != phases.shape:
        raise FigureError("periods do not match the phases")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise FigureError("sample times are not finite and increasing")
    if not math.isfinite(release_s) or release_s > times[0]:
        raise FigureError(f"release at {release_s} s is not at or before the first sample")

    settled = settled_phase(phases, periods_s, tail)
    deviation = deviations(phases, settled, periods_s)
    outside = ~(np.abs(deviation) <= tolerance_s)
    if np.any(outside[-tail:]):
        worst = float(np.nanmax(np.abs(deviation[-tail:])))
        raise NotSettled(f"the last {tail} cycles reach {worst * 1e12:.2f} ps from their mean")

    if not np.any(outside):
        return float(times[0] - release_s)
    last_out = int(np.flatnonzero(outside)[-1])
    return float(times[last_out + 1] - release_s)


def worst_case(values):
    """Key and value of the largest entry of a mapping."""
    if not values:
        raise FigureError("no values to take a worst from")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


# ---------------------------------------------------------------- case records
# Every case writes one JSON record before it judges, so that a failing case
# still shows its figures.

def write_record(folder, case, figures, notes=()):
    path = Path(folder) / f"{case}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        json.dump({"case": case, "figures": figures, "notes": list(notes)}, handle, indent=1)
    return path


def read_record(folder, case):
    path = Path(folder) / f"{case}.json"
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise FigureError(f"case {case} left no record") from None
    except json.JSONDecodeError as fault:
        raise FigureError(f"record of case {case} is garbled: {fault}") from None
    if not isinstance(record, dict) or record.get("case") != case \
            or not isinstance(record.get("figures"), dict):
        raise FigureError(f"record of case {case} is garbled")
    for name, value in record["figures"].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FigureError(f"case {case} figure {name} is not a finite number: {value!r}")
    return record


# ---------------------------------------------------------------- cocotb verdicts

def case_verdicts(results_xml):
    """Pass or fail of each cocotb test, by name, from its JUnit results file."""
    try:
        root = ElementTree.parse(results_xml).getroot()
    except FileNotFoundError:
        raise FigureError(f"no results file {results_xml}, the simulation ended abnormally") from None
    except ElementTree.ParseError as fault:
        raise FigureError(f"results file {results_xml} is garbled: {fault}") from None
    verdicts = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name or name in verdicts:
            raise FigureError(f"results file {results_xml} has a nameless or repeated case")
        failed = case.find("failure") is not None or case.find("error") is not None \
            or case.find("skipped") is not None
        verdicts[name] = not failed
    if not verdicts:
        raise FigureError(f"results file {results_xml} holds no cases")
    return verdicts
