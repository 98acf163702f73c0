# ----------------------------------------------------------------------
# test_fitcache.py  block fit shared between benches
# ----------------------------------------------------------------------

import dataclasses
import importlib.util
import json
import multiprocessing
import os
import shutil
import time
from pathlib import Path

import pytest

from luazi import fitcache, model
from test_model import synthetic_fit

PACKAGE = Path(fitcache.__file__).resolve().parent
ROOT    = PACKAGE.parent
KIT     = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"

CELLS = """* sampler
.subckt sampler VDD VSS IN OUT
NN1 OUT IN VSS VSS nmos_rvt l=20n nfin=2
CW1 OUT VSS {cwire}
.ends sampler
"""

CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0"}


# ---------------------------------------------------------------- project copy
@pytest.fixture
def project(tmp_path):
    """A small project root with a header, the two benches' cells and a copy of the package."""
    root = tmp_path / "project"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "wire_nominal.sp").write_text(".param cwire=1.5e-16\n.include \"stub.sp\"\n")
    (root / "circuits" / "stub.sp").write_text("* stub\n.subckt stub A\nR1 A 0 1k\n.ends stub\n")
    shutil.copytree(PACKAGE, root / "luazi", ignore=shutil.ignore_patterns("__pycache__"))
    for bench in ("calibrate", "model"):
        folder = root / "build" / bench
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(
            f"* tt\n.include {KIT}\n.temp 25\n.param vdd=0.7\n"
            f".include \"{root}/circuits/wire_nominal.sp\"\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + CELLS)
    return root


def key(root, bench="model", options=None, environment=None):
    folder = root / "build" / bench
    return fitcache.fit_key(folder / "header.spice", folder / "cells.spice", options,
                            package=root / "luazi", root=root, environment=environment or CORNER)


# ---------------------------------------------------------------- key
def test_calibrate_and_model_cells_share_a_key(project):
    assert key(project, "calibrate") == key(project, "model")
    assert len(key(project)) == 64


def test_key_follows_content_not_the_package_path(project):
    folder = project / "build" / "model"
    real = fitcache.fit_key(folder / "header.spice", folder / "cells.spice", package=PACKAGE,
                            root=project, environment=CORNER)
    assert real == key(project)


def test_patched_circuit_gives_another_key(project):
    before = key(project)
    (project / "circuits" / "wire_nominal.sp").write_text(".param cwire=3.0e-16\n.include \"stub.sp\"\n")
    assert key(project) != before


def test_patched_nested_include_gives_another_key(project):
    before = key(project)
    (project / "circuits" / "stub.sp").write_text("* stub\n.subckt stub A\nR1 A 0 2k\n.ends stub\n")
    assert key(project) != before


def test_patched_cell_gives_another_key(project):
    before = key(project)
    cells = project / "build" / "model" / "cells.spice"
    cells.write_text(cells.read_text().replace("nfin=2", "nfin=3"))
    assert key(project) != before
    assert key(project, "calibrate") == before


def test_patched_package_source_gives_another_key(project):
    before = key(project)
    source = project / "luazi" / "detector.py"
    source.write_text(source.read_text() + "\n# patched\n")
    assert key(project) != before


def test_new_package_source_gives_another_key(project):
    before = key(project)
    (project / "luazi" / "extra.py").write_text("VALUE = 1\n")
    assert key(project) != before


def test_arguments_give_another_key(project):
    before = key(project)
    taps = {"vl": 0.22, "vm": 0.34, "vh": 0.45}
    assert key(project, options={"taps": taps}) != before
    assert key(project, options={"taps": taps}) == key(project, options={"taps": dict(reversed(taps.items()))})
    assert key(project, options={"ring": (10, 0.34)}) != key(project, options={"ring": (10, 0.35)})


def test_corner_header_and_environment_give_another_key(project):
    before = key(project)
    assert key(project, environment=CORNER | {"SIGNOFF_VDD": "0.63"}) != before
    assert key(project, environment=CORNER | {"SIGNOFF_CORNER": "ss"}) != before
    for bench in ("model", "calibrate"):
        header = project / "build" / bench / "header.spice"
        header.write_text(header.read_text().replace("vdd=0.7", "vdd=0.63"))
    assert key(project) != before
    assert key(project) == key(project, "calibrate")


def test_first_line_other_than_the_bench_name_is_kept(project):
    before = key(project)
    cells = project / "build" / "model" / "cells.spice"
    cells.write_text(cells.read_text().replace("* The cells of bench model", "* The cells of model"))
    assert key(project) != before


def test_missing_include_fails(project):
    (project / "circuits" / "stub.sp").unlink()
    with pytest.raises(fitcache.FitCacheError, match="stub.sp"):
        key(project)


def test_include_naming_no_file_fails(project):
    (project / "circuits" / "stub.sp").write_text("* stub\n.include   \n")
    with pytest.raises(fitcache.FitCacheError, match="names no file"):
        key(project)
    (project / "circuits" / "stub.sp").write_text("* stub\n.include \"open.sp\n")
    with pytest.raises(fitcache.FitCacheError, match="unclosed quote"):
        key(project)


def test_unkeyable_argument_fails(project):
    with pytest.raises(fitcache.FitCacheError):
        key(project, options={"taps": object()})


# ---------------------------------------------------------------- shared fit
CALLS = "calls.txt"


def stand_in_fit(header, netlist, folder, pause=0.0):
    """Returns the synthetic fit after PAUSE and records the call in FOLDER's parent."""
    with open(Path(folder).parent / CALLS, "a") as handle:
        handle.write(f"{os.getpid()}\n")
    time.sleep(pause)
    return synthetic_fit()


def ask(root, bench, pause, cache, barrier, results):
    os.environ.update(CORNER | {fitcache.VARIABLE: str(cache)})
    fitcache.PACKAGE, fitcache.ROOT = root / "luazi", root
    folder = root / "build" / bench
    barrier.wait()
    fit, outcome = fitcache.corner_fit(folder / "header.spice", folder / "cells.spice", folder / "fit",
                                       fitter=stand_in_fit, pause=pause)
    results[bench] = (outcome.loaded, outcome.key, json.dumps(dataclasses.asdict(fit), sort_keys=True))


def test_two_benches_at_once_fit_exactly_once(project, tmp_path):
    context = multiprocessing.get_context("fork")
    barrier = context.Barrier(2)
    with context.Manager() as manager:
        results = manager.dict()
        workers = [context.Process(target=ask, args=(project, bench, 1.0, tmp_path / "cache", barrier, results))
                   for bench in ("calibrate", "model")]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join(30)
            assert worker.exitcode == 0
        results = dict(results)
    calls = sum(len((project / "build" / bench / CALLS).read_text().split())
                for bench in ("calibrate", "model") if (project / "build" / bench / CALLS).exists())
    assert calls == 1
    assert sorted(loaded for loaded, _, _ in results.values()) == [False, True]
    assert results["calibrate"][1:] == results["model"][1:]
    assert not list((tmp_path / "cache").glob("*.tmp"))


@pytest.fixture
def shared(project, tmp_path, monkeypatch):
    monkeypatch.setenv(fitcache.VARIABLE, str(tmp_path / "cache"))
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(fitcache, "PACKAGE", project / "luazi")
    monkeypatch.setattr(fitcache, "ROOT", project)
    return project


def ask_here(root, bench="model"):
    folder = root / "build" / bench
    return fitcache.corner_fit(folder / "header.spice", folder / "cells.spice", folder / "fit",
                               fitter=stand_in_fit)


def test_second_bench_loads_the_fit_the_first_computed(shared, tmp_path):
    fit, first = ask_here(shared, "model")
    again, second = ask_here(shared, "calibrate")
    assert (first.loaded, second.loaded) == (False, True)
    assert first.key == second.key
    assert dataclasses.asdict(again) == json.loads(json.dumps(dataclasses.asdict(fit)))
    assert second.computed_in == str((shared / "build" / "model" / "fit").resolve())
    assert "fit_shared = 1" in second.lines() and "fit_shared = 0" in first.lines()
    assert not (shared / "build" / "calibrate" / CALLS).exists()
    assert (tmp_path / "cache" / f"{first.key}.json").is_file()


def test_patched_package_is_not_given_the_products_fit(shared):
    _, product = ask_here(shared)
    source = shared / "luazi" / "model.py"
    source.write_text(source.read_text() + "\n# patched\n")
    _, patched = ask_here(shared)
    assert not patched.loaded and patched.key != product.key


@pytest.mark.parametrize("damage", ["garbled", "truncated", "other key", "missing field"])
def test_damaged_entry_fails_naming_the_file(shared, damage):
    _, outcome = ask_here(shared)
    entry = Path(os.environ[fitcache.VARIABLE]) / f"{outcome.key}.json"
    text = entry.read_text()
    raw = json.loads(text)
    if damage == "garbled":
        entry.write_text(text.replace('"fit"', '"fit" ::'))
    elif damage == "truncated":
        entry.write_text(text[: len(text) // 2])
    elif damage == "other key":
        entry.write_text(json.dumps(raw | {"key": "0" * 64}))
    else:
        del raw["fit"]["hold_tau_s"]
        entry.write_text(json.dumps(raw))
    with pytest.raises(fitcache.FitCacheError, match=str(entry)):
        ask_here(shared, "calibrate")


def test_failed_fit_leaves_no_entry(shared, tmp_path):
    def failing(header, netlist, folder):
        raise model.ModelError("the ladder run failed")

    folder = shared / "build" / "model"
    with pytest.raises(model.ModelError, match="ladder"):
        fitcache.corner_fit(folder / "header.spice", folder / "cells.spice", folder / "fit", fitter=failing)
    assert not list((tmp_path / "cache").glob("*.json"))
    _, outcome = ask_here(shared)
    assert not outcome.loaded


def test_unset_variable_caches_nothing(project, tmp_path, monkeypatch):
    monkeypatch.delenv(fitcache.VARIABLE, raising=False)
    before = set(tmp_path.rglob("*"))
    fit, first = ask_here(project)
    _, second = ask_here(project)
    assert first == second == fitcache.Outcome(key=None, loaded=False)
    assert len((project / "build" / "model" / CALLS).read_text().split()) == 2
    assert set(tmp_path.rglob("*")) - before == {project / "build" / "model" / CALLS}
    assert first.lines()[0] == "fit_shared = 0"


def test_relative_cache_folder_fails(shared, monkeypatch):
    monkeypatch.setenv(fitcache.VARIABLE, "build/fit_cache")
    with pytest.raises(fitcache.FitCacheError, match="absolute"):
        ask_here(shared)


# ---------------------------------------------------------------- bench wiring
def test_calibrate_bench_loads_the_shared_fit(project, tmp_path, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("calibrate_bench", ROOT / "benches" / "calibrate.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(model, "fit_corner", stand_in_fit)
    monkeypatch.setenv(fitcache.VARIABLE, str(tmp_path / "cache"))
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)

    shown = []
    for name in ("model", "calibrate"):
        folder = project / "build" / name
        path = bench.fit_model(folder / "header.spice", folder / "cells.spice", folder)
        expected = json.loads(json.dumps(dataclasses.asdict(synthetic_fit())))
        assert dataclasses.asdict(model.CornerFit.load(path)) == expected
        shown.append(capsys.readouterr().out.splitlines())
    assert shown[0][0] == "fit_shared = 0" and shown[1][0] == "fit_shared = 1"
    assert (project / "build" / "model" / "fit.json").read_text() == \
        (project / "build" / "calibrate" / "fit.json").read_text()
    assert not (project / "build" / "calibrate" / CALLS).exists()

    entry = next((tmp_path / "cache").glob("*.json"))
    entry.write_text("{}")
    with pytest.raises(bench.BenchError, match=str(entry)):
        bench.fit_model(folder / "header.spice", folder / "cells.spice", folder)
