# ----------------------------------------------------------------------
# test_mismatch_workers.py  seed processes of the mismatch bench
# ----------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("spur_bench", ROOT / "benches" / "spur.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_worker_count_unset_is_one():
    assert bench.worker_count({}) == 1


def test_worker_count_read_and_capped_at_the_seeds():
    assert bench.worker_count({bench.WORKERS: "3"}) == 3
    assert bench.worker_count({bench.WORKERS: " 4 "}) == 4
    assert bench.worker_count({bench.WORKERS: "64"}) == len(bench.SEEDS)
    assert bench.worker_count({bench.WORKERS: "5"}, seeds=(1, 2)) == 2


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "1.5"])
def test_worker_count_garbled_fails(text):
    with pytest.raises(ValueError):
        bench.worker_count({bench.WORKERS: text})


def test_seed_runs_keep_seed_order(monkeypatch):
    calls = []

    def fake(header, netlist, folder, shared, spur_preset, kv, seed):
        calls.append(seed)
        return seed * 10, seed, kv, 224, [f"seed {seed}"]

    monkeypatch.setattr(bench, "seed_run", fake)
    results = bench.seed_runs("h", "n", "f", None, None, 7.0, 1, seeds=(3, 1, 2))
    assert calls == [3, 1, 2]
    assert [result[0] for result in results] == [30, 10, 20]
    assert [result[4] for result in results] == [["seed 3"], ["seed 1"], ["seed 2"]]


def _square(header, netlist, folder, shared, spur_preset, kv, seed):
    return seed * seed


def test_seed_runs_in_processes_keep_seed_order(monkeypatch):
    monkeypatch.setattr(bench, "seed_run", _square)
    assert bench.seed_runs("h", "n", "f", None, None, 1.0, 2, seeds=(4, 1, 3)) == [16, 1, 9]
