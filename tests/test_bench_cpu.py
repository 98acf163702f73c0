# ----------------------------------------------------------------------
# test_bench_cpu.py  CPU minutes read from bench logs
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_cpu", ROOT / "scripts" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def test_minutes_seconds_and_parts():
    assert bench_cpu.cpu_minutes("band = 10\ncpu_minutes = 12.5  (this bench)\n") == pytest.approx(12.5)
    assert bench_cpu.cpu_minutes("cpu_seconds = 90\n") == pytest.approx(1.5)
    assert bench_cpu.cpu_minutes("tests=60\ncpu_s = 30\n") == pytest.approx(0.5)
    assert bench_cpu.cpu_minutes("fit_cpu_s = 240\ncases_cpu_s = 120\n") == pytest.approx(6.0)


def test_minutes_win_over_seconds_in_either_order():
    assert bench_cpu.cpu_minutes("cpu_seconds = 600\ncpu_minutes = 3\n") == pytest.approx(3)
    assert bench_cpu.cpu_minutes("cpu_minutes = 3\ncpu_seconds = 600\n") == pytest.approx(3)


def test_missing_or_garbled_figure_is_none():
    assert bench_cpu.cpu_minutes("band = 10\n") is None
    assert bench_cpu.cpu_minutes("cpu_minutes = many\n") is None
    assert bench_cpu.cpu_minutes("fit_cpu_s = 240\n") is None


def test_runs_sum_and_order(tmp_path):
    for name, text in (("spec/osc/tt_temp_0", "cpu_minutes = 5\n"), ("spec/loop/ss", "cpu_minutes = 30\n"),
                       ("spec/duty/ff", "duty = 50\n")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "command.log").write_text(text)
    found = bench_cpu.runs(tmp_path)
    assert found == [("spec/duty/ff", None), ("spec/loop/ss", 30.0), ("spec/osc/tt_temp_0", 5.0)]


def test_empty_or_missing_build_fails(tmp_path):
    with pytest.raises(bench_cpu.BudgetError):
        bench_cpu.runs(tmp_path)
    with pytest.raises(bench_cpu.BudgetError):
        bench_cpu.runs(tmp_path / "none")
