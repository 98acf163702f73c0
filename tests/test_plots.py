# ----------------------------------------------------------------------
# test_plots.py  plot scripts on good and garbled tables
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_lock = script("plot_lock")
plot_tuning = script("plot_tuning")


def lock_table(path, rows, header="time_ns,phase_error_ps"):
    path.write_text(header + "\n" + "".join(f"{4 * k},{value}\n" for k, value in enumerate(rows)))
    return path


def test_lock_table_read(tmp_path):
    table = plot_lock.read_table(lock_table(tmp_path / "a.csv", [30.0 - 0.5 * k for k in range(60)]))
    assert table.size == 60
    assert table["phase_error_ps"][1] == pytest.approx(29.5)


@pytest.mark.parametrize("rows,header", [([1.0] * 59, "time_ns,phase_error_ps"),
                                         ([1.0] * 60, "time_ns,phase_ps"),
                                         ([1.0] * 59 + ["nan"], "time_ns,phase_error_ps")])
def test_lock_table_short_or_garbled_fails(tmp_path, rows, header):
    with pytest.raises(ValueError):
        plot_lock.read_table(lock_table(tmp_path / "b.csv", rows, header))


def test_lock_plot_needs_its_run(tmp_path, monkeypatch):
    table = lock_table(tmp_path / "c.csv", [0.0] * 60)
    monkeypatch.setattr("sys.argv", ["plot_lock.py", str(table), str(tmp_path / "c.png")])
    with pytest.raises(SystemExit):
        plot_lock.main()


def test_tuning_table_by_band(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,f_ghz,prescaler_ok\n1,0.5,6.2,1\n1,0.15,5.4,\n0,0.5,5.7,1\n")
    curves = plot_tuning.read_table(path)
    assert sorted(curves) == [0, 1]
    assert sorted(curves[1]) == [(0.15, 5.4), (0.5, 6.2)]


def test_tuning_table_garbled_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,volts,f_ghz\n1,0.5,6.2\n")
    with pytest.raises(ValueError):
        plot_tuning.read_table(path)
    path.write_text("band,vctrl,f_ghz\n")
    with pytest.raises(ValueError):
        plot_tuning.read_table(path)
