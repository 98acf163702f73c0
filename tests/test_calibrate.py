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
    assert cold_start_time(times, phases, RELEASE) == pytest.approx(times[kick + 1] - RELEASE, abs=1e-15)


def test_excursion_of_either_sign_counts():
    times, phases = trajectory(settle_at_s=3.0e-6)
    kick = np.flatnonzero(times >= 5.0e-6)[0]
    for sign in (+1, -1):
        moved = phases.copy()
        moved[kick] += sign * 6 * PS
        assert cold_start_time(times, moved, RELEASE) == pytest.approx(times[kick + 1] - RELEASE, abs=1e-15)


def test_stopped_ring_counts_as_outside():
    times, phases = trajectory(settle_at_s=1.0e-6)
    phases[:500] = np.nan
    assert cold_start_time(times, phases, RELEASE) == pytest.approx(times[500] - RELEASE, abs=1e-15)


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
        pytest.approx(cold_start_time(times, phases, RELEASE, periods), abs=1e-15)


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
    declared += re.findall(r'"(dead_(?:detector|pump|sampler)_\w+)":', text)
    ndivs = re.search(r"^OFFSET_NDIVS\s*=\s*\(([\d, ]+)\)", text, re.MULTILINE).group(1)
    declared += [f"offsets_{side}_n{n.strip()}" for n in ndivs.split(",") for side in ("plus", "minus")]
    declared += [f"offsets_low_n{n}" for n in calibrate.NDIVS]
    assert re.search(r'globals\(\)\[f"offsets_low_n\{_ndiv\}"\] = low_case\(_ndiv\)', text)
    assert "ndiv_24_to_20" in declared and "ndiv_24_to_25" in declared
    assert sorted(declared) == sorted(calibrate.CALIBRATE_CASES)
    assert len(calibrate.CALIBRATE_CASES) == 49

    text = (root / "tb" / "calibrate" / "bringup_cases.py").read_text()
    bringup = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(dut\):", text, re.MULTILINE)
    bringup += re.findall(r"^(\w+) = lock_test\(\d+\)$", text, re.MULTILINE)
    assert sorted(bringup) == sorted(calibrate.BRINGUP_CASES)
    outcomes = re.findall(r'^    "(\w+)":\s+\(', text, re.MULTILINE)
    assert sorted(outcomes) == sorted(calibrate.BRINGUP_CASES)

    assert calibrate.EXPECTED == calibrate.CALIBRATE_CASES + calibrate.BRINGUP_CASES
    assert len(set(calibrate.EXPECTED)) == len(calibrate.EXPECTED)


# ---------------------------------------------------------------- corner or crossing
def bench_module():
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    import calibrate
    return calibrate


def told(corner="ss", **changes):
    own = {"ss": ("0.665", "100", "1.2", "1.1"), "tt": ("0.7", "25", "1.0", "1.0"),
           "ff": ("0.735", "0", "0.8", "0.9")}[corner]
    values = dict(zip(("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"), own))
    values.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in changes.items()})
    return dict(values, SIGNOFF_CORNER=corner)


def test_corner_table_known():
    table = bench_module().corner_table()
    assert table["ss"] == pytest.approx({"vdd": 0.665, "temp": 100, "rscale": 1.2, "cscale": 1.1}, abs=1e-12)
    assert table["ff"] == pytest.approx({"vdd": 0.735, "temp": 0, "rscale": 0.8, "cscale": 0.9}, abs=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_own_corner_runs_the_cases(corner):
    calibrate = bench_module()
    assert calibrate.at_own_corner(told(corner), calibrate.corner_table())


@pytest.mark.parametrize("corner, changes", [
    ("ss", dict(rscale=1.0)), ("ss", dict(rscale=0.8)), ("ss", dict(temp=0)), ("ff", dict(vdd=0.665)),
    ("ff", dict(rscale=1.2, cscale=1.1)), ("tt", dict(cscale=0.9))])
def test_crossing_runs_no_case(corner, changes):
    calibrate = bench_module()
    assert not calibrate.at_own_corner(told(corner, **changes), calibrate.corner_table())


@pytest.mark.parametrize("environment", [
    {k: v for k, v in told().items() if k != "SIGNOFF_TEMP"}, told(rscale="1.2x"),
    dict(told(), SIGNOFF_CORNER="sf"),
    {k: v for k, v in told().items() if k != "SIGNOFF_CORNER"}])
def test_corner_environment_garbled_fails(environment):
    calibrate = bench_module()
    with pytest.raises(calibrate.BenchError):
        calibrate.at_own_corner(environment, calibrate.corner_table())


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'ss'", "[[corner]]\nname = 'ss'\nvdd = 0.665\ntemp = 100\n",
                                  "[[corner]]\nname = 'ss'\nvdd = 0.665\ntemp = 100\nparams = {rscale = 1.2}\n"])
def test_corner_table_missing_or_garbled_fails(tmp_path, text):
    calibrate = bench_module()
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibrate.BenchError):
        calibrate.corner_table(path)


def test_ring_fit_gives_the_whole_fit_headroom():
    # the crossing's fit holds the ladder and tuning alone, and c* reads nothing else
    from luazi import model
    from test_model import synthetic_fit
    calibrate = bench_module()
    whole = synthetic_fit()
    nothing = float("nan")
    ring = model.CornerFit(corner="ss", vdd=0.665, rscale=1.0, cscale=1.1, detector={}, pump={},
                           ladder_v=whole.ladder_v, hold_tau_s=nothing, tuning=whole.tuning,
                           lowpass_s=nothing, logic_delay_s=nothing, logic_switch_s=nothing)
    assert calibrate.trim_headroom(ring) == calibrate.trim_headroom(whole)


def test_trim_record_lines_in_mv():
    from test_model import synthetic_fit
    calibrate = bench_module()
    fit = synthetic_fit()
    fit.pump.update(ofs_step_mv=1.5, ofs_down_mv=180.0, ofs_up_mv=202.5, ofs_largest_step_mv=2.25)
    assert calibrate.trim_record(fit) == ["ofs_step_mv = 1.5000", "ofs_down_mv = 180.000",
                                          "ofs_up_mv = 202.500", "ofs_largest_step_mv = 2.2500"]


def test_trim_record_missing_fails():
    from luazi import model
    from test_model import synthetic_fit
    with pytest.raises(model.ModelError):
        bench_module().trim_record(synthetic_fit())
