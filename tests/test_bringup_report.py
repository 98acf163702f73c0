# ----------------------------------------------------------------------
# test_bringup_report.py  calibrate figures of the bring-up cases
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb" / "calibrate"))

import calibrate  # noqa: E402
import figures  # noqa: E402


def results(tmp_path, failed=(), left_out=()):
    records = tmp_path / "records"
    rows = []
    for index, case in enumerate(calibrate.EXPECTED):
        if case in left_out:
            continue
        timed = case.startswith("cold_start_n") or case in calibrate.OFFSET_CASES
        values = {"us": 5.0 + index / 10} if timed else {"exit_code": 0}
        figures.write_record(records, case, values)
        verdict = '<failure message="miss"/>' if case in failed else ""
        rows.append(f'<testcase name="{case}">{verdict}</testcase>')
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>" + "".join(rows) + "</testsuite></testsuites>")
    return path, records


def figure(lines, name):
    values = [line.split(" = ")[1] for line in lines if line.startswith(name + " = ")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_failures_are_counted_apart(tmp_path):
    path, records = results(tmp_path, failed=("bringup_no_band", "bringup_lock_n24", "lock_at_e2"))
    lines = calibrate.report(path, records)
    assert figure(lines, "failures") == "1"
    assert figure(lines, "cases") == "49"
    assert figure(lines, "bringup_failures") == "2"
    assert figure(lines, "bringup_cases") == str(len(calibrate.BRINGUP_CASES))
    assert figure(lines, "bringup_no_band_passed") == "0"


def test_all_passing(tmp_path):
    lines = calibrate.report(*results(tmp_path))
    assert figure(lines, "failures") == "0"
    assert figure(lines, "bringup_failures") == "0"


def test_missing_bringup_case_is_an_error(tmp_path):
    with pytest.raises(calibrate.BenchError, match="bringup_ndiv_24_to_28"):
        calibrate.report(*results(tmp_path, left_out=("bringup_ndiv_24_to_28",)))


def test_missing_compiler_is_a_bench_error(tmp_path, monkeypatch):
    from luazi import bringup
    monkeypatch.setattr(bringup.shutil, "which", lambda name: None)
    with pytest.raises(calibrate.BenchError, match="gcc is not on PATH"):
        calibrate.build_bringup(tmp_path)


def test_servo_cold_start_printed_beside_the_row(tmp_path):
    lines = calibrate.report(*results(tmp_path))
    index = {case: number for number, case in enumerate(calibrate.EXPECTED)}
    worst = max(5.0 + index[case] / 10 for case in calibrate.OFFSET_CASES)
    row = max(5.0 + index[f"cold_start_n{n}"] / 10 for n in calibrate.NDIVS)
    assert float(figure(lines, "cold_start_servo_us")) == pytest.approx(worst, abs=1e-9)
    assert float(figure(lines, "cold_start_us")) == pytest.approx(row, abs=1e-9)
    assert figure(lines, "cold_start_design_us") == "8"


def test_offset_case_without_its_time_is_an_error(tmp_path):
    path, records = results(tmp_path)
    figures.write_record(records, "offsets_plus_n24", {"locked_us": 11.0})
    with pytest.raises(calibrate.BenchError, match="offsets_plus_n24"):
        calibrate.report(path, records)


# ---------------------------------------------------------------- offset spread
def spread_results(tmp_path, failed=(), unlocked=(), times=None, left_out=()):
    records = tmp_path / "records"
    rows = []
    for index, case in enumerate(calibrate.SPREAD_CASES):
        if case in left_out:
            continue
        us = (times or {}).get(case, 5.0 + index / 100)
        state = 7 if case in unlocked else calibrate.LOCKED_STATE
        figures.write_record(records, case, {"us": us, "final_state": state})
        verdict = '<failure message="miss"/>' if case in failed else ""
        rows.append(f'<testcase name="{case}">{verdict}</testcase>')
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>" + "".join(rows) + "</testsuite></testsuites>")
    return path, records


def test_spread_cases_match_the_module():
    text = (ROOT / "tb" / "calibrate" / "spread_cases.py").read_text()
    assert "SPREAD_SIGMAS = (-3.0, -2.0, -1.0, 1.0, 2.0, 3.0)" in text
    assert len(calibrate.SPREAD_CASES) == 54
    assert calibrate.SPREAD_CASES[0] == "spread_minus3_n20" and calibrate.SPREAD_CASES[-1] == "spread_plus3_n28"


def test_spread_counts_and_worst(tmp_path):
    times = {"spread_minus2_n21": 15.9, "spread_plus3_n20": 10.6}
    path, records = spread_results(tmp_path, failed=("spread_minus2_n21", "spread_plus3_n20", "spread_minus1_n22"),
                                   unlocked=("spread_minus1_n22",), times=times)
    lines = calibrate.spread_report(path, records)
    assert figure(lines, "spread_failures") == "3"
    assert figure(lines, "spread_not_locked") == "1"
    assert figure(lines, "spread_worst_n") == "21"
    assert figure(lines, "spread_worst_sigma") == "-2"
    assert float(figure(lines, "spread_worst_us")) == pytest.approx(15.9, abs=1e-9)
    # the other order of the two worst gives the other die
    times = {"spread_minus2_n21": 10.6, "spread_plus3_n20": 15.9}
    lines = calibrate.spread_report(*spread_results(tmp_path / "again", times=times))
    assert (figure(lines, "spread_worst_n"), figure(lines, "spread_worst_sigma")) == ("20", "3")
    assert figure(lines, "spread_failures") == "0"


def test_spread_missing_case_or_time_is_an_error(tmp_path):
    with pytest.raises(calibrate.BenchError, match="spread_plus1_n24"):
        calibrate.spread_report(*spread_results(tmp_path, left_out=("spread_plus1_n24",)))
    path, records = spread_results(tmp_path / "timeless")
    figures.write_record(records, "spread_plus1_n24", {"final_state": 6})
    with pytest.raises(calibrate.BenchError, match="spread_plus1_n24"):
        calibrate.spread_report(path, records)
