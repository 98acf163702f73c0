# ----------------------------------------------------------------------
# test_calibrate.py  known-answer tests for the calibrate bench figures
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "calibrate"))

from figures import (FigureError, NotSettled, case_verdicts,  # noqa: E402
                     cold_start_time, read_record, settled_phase, worst_case,
                     write_record)

T_REF   = 4e-9
T_OSC   = 1 / 6e9
PS      = 1e-12
RELEASE = 0.1e-6


def trajectory(settle_at_s, cycles=3000, settled_ps=-27.8, start_ps=40.0):
    """Phase that decays towards SETTLED_PS and is within 2 ps of it from SETTLE_AT_S on."""
    times = RELEASE + T_REF * np.arange(cycles)
    phases = np.full(cycles, settled_ps * PS)
    before = times < settle_at_s
    ramp = np.linspace(start_ps, settled_ps + 6.0, before.sum())
    phases[before] = ramp * PS
    after = ~before
    phases[after] += 2 * PS * np.sin(np.arange(after.sum()))
    return times, phases


# ---------------------------------------------------------------- known answers

def test_cold_start_known_answer():
    times, phases = trajectory(settle_at_s=7.0e-6)
    first_in = times[times >= 7.0e-6][0]
    assert cold_start_time(times, phases, RELEASE) == pytest.approx(first_in - RELEASE, abs=1e-15)


def test_cold_start_is_not_halved_or_doubled():
    times, phases = trajectory(settle_at_s=3.0e-6)
    answer = cold_start_time(times, phases, RELEASE)
    assert 2.8e-6 < answer < 3.0e-6


def test_a_late_excursion_restarts_the_count():
    times, phases = trajectory(settle_at_s=3.0e-6)
    kick = np.flatnonzero(times >= 6.0e-6)[0]
    phases[kick] += 8 * PS
    assert cold_start_time(times, phases, RELEASE) == pytest.approx(times[kick + 1] - RELEASE)


def test_excursion_of_either_sign_counts():
    times, phases = trajectory(settle_at_s=3.0e-6)
    kick = np.flatnonzero(times >= 5.0e-6)[0]
    for sign in (+1, -1):
        moved = phases.copy()
        moved[kick] += sign * 6 * PS
        assert cold_start_time(times, moved, RELEASE) == pytest.approx(times[kick + 1] - RELEASE)


def test_stopped_ring_counts_as_outside():
    times, phases = trajectory(settle_at_s=1.0e-6)
    phases[:500] = np.nan
    assert cold_start_time(times, phases, RELEASE) == pytest.approx(times[500] - RELEASE)


def test_settled_phase_across_the_wrap():
    half = T_OSC / 2
    phases = np.where(np.arange(50) % 2 == 0, half - 1 * PS, -half + 1 * PS)
    periods = np.full(50, T_OSC)
    settled = settled_phase(phases, periods)
    assert abs(abs(settled) - half) < 0.01 * PS


def test_wrap_is_not_an_excursion():
    times, phases = trajectory(settle_at_s=2.0e-6, settled_ps=82.0)
    periods = np.full(times.size, T_OSC)
    wrapped = phases - T_OSC * np.round(phases / T_OSC)
    assert cold_start_time(times, wrapped, RELEASE, periods) == \
        pytest.approx(cold_start_time(times, phases, RELEASE, periods))


# ---------------------------------------------------------------- no settling

def test_never_settles():
    times = RELEASE + T_REF * np.arange(2000)
    phases = 30 * PS * np.sin(2 * np.pi * times / 1e-6)
    with pytest.raises(NotSettled):
        cold_start_time(times, phases, RELEASE)


def test_settles_only_inside_the_tail():
    times, phases = trajectory(settle_at_s=RELEASE + T_REF * 2980)
    with pytest.raises(NotSettled):
        cold_start_time(times, phases, RELEASE)


def test_stopped_at_the_end():
    times, phases = trajectory(settle_at_s=1.0e-6)
    phases[-3:] = np.nan
    with pytest.raises(NotSettled):
        cold_start_time(times, phases, RELEASE)


# ---------------------------------------------------------------- garbled input

def test_garbled_input_fails():
    times, phases = trajectory(settle_at_s=1.0e-6)
    with pytest.raises(FigureError):
        cold_start_time(times[:-1], phases, RELEASE)
    with pytest.raises(FigureError):
        cold_start_time(times[::-1], phases, RELEASE)
    with pytest.raises(FigureError):
        cold_start_time(times, phases, times[10])
    with pytest.raises(FigureError):
        cold_start_time(times[:20], phases[:20], RELEASE)
    bad = times.copy()
    bad[7] = np.nan
    with pytest.raises(FigureError):
        cold_start_time(bad, phases, RELEASE)


# ---------------------------------------------------------------- worst of N

def test_worst_in_both_orders():
    assert worst_case({20: 6.1e-6, 28: 7.4e-6}) == (28, 7.4e-6)
    assert worst_case({28: 7.4e-6, 20: 6.1e-6}) == (28, 7.4e-6)
    assert worst_case({24: 8.0e-6, 20: 6.1e-6}) == (24, 8.0e-6)
    with pytest.raises(FigureError):
        worst_case({})


# ---------------------------------------------------------------- records and verdicts

def test_record_round_trip(tmp_path):
    write_record(tmp_path, "cold_start_n24", {"cold_start_us": 6.5, "locked": 1})
    assert read_record(tmp_path, "cold_start_n24")["figures"]["cold_start_us"] == 6.5


def test_missing_or_garbled_record(tmp_path):
    with pytest.raises(FigureError):
        read_record(tmp_path, "absent")
    (tmp_path / "cut.json").write_text('{"case": "cut", "figures": {"x": 1')
    with pytest.raises(FigureError):
        read_record(tmp_path, "cut")
    (tmp_path / "nan.json").write_text('{"case": "nan", "figures": {"x": NaN}}')
    with pytest.raises(FigureError):
        read_record(tmp_path, "nan")
    (tmp_path / "text.json").write_text('{"case": "text", "figures": {"x": "7"}}')
    with pytest.raises(FigureError):
        read_record(tmp_path, "text")


RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_n20" classname="cases" file="cases.py" lineno="1" time="2.0" sim_time_ns="9000"/>
    <testcase name="gain_low" classname="cases" file="cases.py" lineno="2" time="1.0" sim_time_ns="9000">
      <failure message="Test failed with RANDOM_SEED=1" />
    </testcase>
    <testcase name="ndiv_refused" classname="cases" file="cases.py" lineno="3" time="1.0" sim_time_ns="9000">
      <error message="crashed" />
    </testcase>
  </testsuite>
</testsuites>
"""


def test_verdicts(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert case_verdicts(path) == {"cold_start_n20": True, "gain_low": False, "ndiv_refused": False}


def test_verdicts_missing_or_garbled(tmp_path):
    with pytest.raises(FigureError):
        case_verdicts(tmp_path / "results.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(FigureError):
        case_verdicts(path)
    path.write_text("<testsuites/>")
    with pytest.raises(FigureError):
        case_verdicts(path)


# ---------------------------------------------------------------- case list
def test_bench_lists_every_case():
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    import calibrate

    text = (root / "tb" / "calibrate" / "calibrate_cases.py").read_text()
    declared = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", text, re.MULTILINE)
    declared += [f"cold_start_n{n}" for n in calibrate.NDIVS]
    declared += re.findall(r'"(dead_detector_\w+)":', text)
    ndivs = re.search(r"^OFFSET_NDIVS\s*=\s*\(([\d, ]+)\)", text, re.MULTILINE).group(1)
    declared += [f"offsets_{side}_n{n.strip()}" for n in ndivs.split(",") for side in ("plus", "minus")]
    assert "ndiv_24_to_20" in declared and "ndiv_24_to_25" in declared
    assert sorted(declared) == sorted(calibrate.CALIBRATE_CASES)
    assert len(calibrate.CALIBRATE_CASES) == 35

    text = (root / "tb" / "calibrate" / "bringup_cases.py").read_text()
    bringup = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", text, re.MULTILINE)
    bringup += re.findall(r"^(\w+) = lock_test\(\d+\)$", text, re.MULTILINE)
    assert sorted(bringup) == sorted(calibrate.BRINGUP_CASES)
    outcomes = re.findall(r'^    "(\w+)":\s+\(', text, re.MULTILINE)
    assert sorted(outcomes) == sorted(calibrate.BRINGUP_CASES)

    assert calibrate.EXPECTED == calibrate.CALIBRATE_CASES + calibrate.BRINGUP_CASES
    assert len(set(calibrate.EXPECTED)) == len(calibrate.EXPECTED)
