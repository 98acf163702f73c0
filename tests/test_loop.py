# ----------------------------------------------------------------------
# test_loop.py  lock-run presets, deck and ngspice checks
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, ngspice, trim  # noqa: E402

RC_DECK = """rc step
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p {stop}
.control
run
let last_time = time[length(time)-1]
print last_time
.endc
.end
"""


# ---------------------------------------------------------------- codes
def test_bits_most_significant_first():
    assert loop.bits(10) == [1, 0, 1, 0]
    assert loop.bits(1) == [0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 16])
def test_bits_out_of_range(code):
    with pytest.raises(ValueError):
        loop.bits(code)


@pytest.mark.parametrize("f_vh, code", [(6.5e9, 4), (6.4e9, 7), (6.3e9, 12)])
def test_trim_from_frequencies(f_vh, code):
    assert loop.trim_code(6.0e9, f_vh, 64) == code


def test_trim_falls_as_gain_rises():
    assert loop.trim_code(6.0e9, 6.4e9) > loop.trim_code(6.0e9, 6.5e9)


def test_trim_out_of_range_fails():
    with pytest.raises(trim.TrimError):
        loop.trim_code(6.0e9, 6.9e9, 32)


# ---------------------------------------------------------------- deck
def test_deck_ties_codes_to_rails():
    preset = loop.Preset(band=10, trim=4, vctrl=0.3281, delay=3.9e-9)
    text = loop.deck("h.sp", "n.sp", preset, ssen=1, stop=1e-6, ring_kick={"tap1": 0.0}, out="x.dat")
    line = next(row for row in text.split("\n") if row.startswith("Xpll"))
    assert line.split()[5:13] == ["vip", "0", "vip", "0", "0", "vip", "0", "0"]
    assert line.split()[18] == "vip"
    assert "3.900000e-09" in text
    assert "v(xpll.c1top)=0.328100" in text
    assert "v(xpll.xring.tap1)=0.0" in text


def test_deck_open_loop_disables_pump():
    preset = loop.Preset(band=0, trim=0, vctrl=0.3)
    text = loop.deck("h.sp", "n.sp", preset, ssen=0, stop=3e-8, ring_kick={}, out="x.dat")
    line = next(row for row in text.split("\n") if row.startswith("Xpll"))
    assert line.split()[18] == "0"


# ---------------------------------------------------------------- ngspice runs
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_run_reaches_stop(tmp_path):
    text = ngspice.run(RC_DECK.format(stop="20n"), tmp_path, "rc", stop_time=20e-9)
    assert "last_time" in text


@needs_ngspice
def test_run_short_of_stop_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="short of"):
        ngspice.run(RC_DECK.format(stop="20n"), tmp_path, "rc", stop_time=40e-9)


@needs_ngspice
def test_run_with_error_fails(tmp_path):
    broken = RC_DECK.format(stop="20n").replace("R1 in out 1k", "R1 in out {missing}")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(broken, tmp_path, "rc", stop_time=20e-9)


def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.environment_header()



# ---------------------------------------------------------------- failure classes
def fake_ngspice(folder, text, code):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(0o755)
    return str(script.parent)


def test_step_failure_told_apart(tmp_path, monkeypatch):
    text = 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-09, timestep = 3.75e-24: trouble with node "x"'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, 1), prepend=":")
    with pytest.raises(ngspice.StepFailure):
        ngspice.run("deck", tmp_path, "fake", stop_time=1e-6)


def test_other_error_is_not_a_step_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Error: unknown subckt: xpll", 1), prepend=":")
    with pytest.raises(ngspice.SimulationError) as raised:
        ngspice.run("deck", tmp_path, "fake", stop_time=1e-6)
    assert not isinstance(raised.value, ngspice.StepFailure)


def test_exit_zero_without_last_time_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "No. of Data Rows : 10", 0), prepend=":")
    with pytest.raises(ngspice.SimulationError, match="no last_time"):
        ngspice.run("deck", tmp_path, "fake", stop_time=1e-6)


@pytest.mark.parametrize("printed, expected", [
    ("v(xf.vl) = 2.23e-01\nv(xf.vm) = 3.404e-01\nv(xf.vh) = 4.285e-01", (0.223, 0.3404, 0.4285)),
    ("v(xf.vh) = 4.0e-01\nv(xf.vl) = 2.1e-01\nv(xf.vm) = 3.2e-01", (0.21, 0.32, 0.40)),
])
def test_ladder_taps_read(tmp_path, printed, expected, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, printed, 0), prepend=":")
    assert loop.ladder_taps("h.sp", "n.sp", tmp_path / "run") == pytest.approx(expected)


@pytest.mark.parametrize("printed", [
    "v(xf.vl) = 3.5e-01\nv(xf.vm) = 3.404e-01\nv(xf.vh) = 4.285e-01",
    "v(xf.vl) = 2.23e-01\nv(xf.vh) = 4.285e-01",
])
def test_ladder_taps_garbled_fail(tmp_path, printed, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, printed, 0), prepend=":")
    with pytest.raises(ngspice.SimulationError):
        loop.ladder_taps("h.sp", "n.sp", tmp_path / "run")


# ---------------------------------------------------------------- open-loop figures
def square(time, period, delay, vdd=0.7, edge=10e-12):
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def test_free_running_skips_the_early_toggle():
    time = np.arange(0, 30e-9, 1e-12)
    osc = square(time, 1 / 6e9, 30e-12)
    sck = 0.7 * np.ones_like(time)
    sck[(time > 5e-12) & (time < 20e-12)] = 0.0
    sck[time > 4.1e-9] = 0.0
    frequency, first = loop.free_running(time, osc, sck, 0.7, 4e-9, "synthetic")
    assert frequency == pytest.approx(6e9, rel=1e-4)
    rises = 30e-12 + 5e-12 + np.arange(0, 200) / 6e9
    expected = rises[np.argmin(abs(rises - 4.1e-9))] - 4.1e-9
    assert first == pytest.approx(expected, abs=1e-12)


def test_free_running_without_a_sampling_edge_fails():
    time = np.arange(0, 30e-9, 1e-12)
    osc = square(time, 1 / 6e9, 30e-12)
    with pytest.raises(ngspice.SimulationError, match="SCK never fell"):
        loop.free_running(time, osc, 0.7 * np.ones_like(time), 0.7, 4e-9, "synthetic")


def test_corner_vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert ngspice.corner_vdd() == 0.665
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner_vdd()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner_vdd()


# ---------------------------------------------------------------- lock-run figures
def write_lock_record(path, osc_hz, late, duty=0.48, current=-1.4e-3, stop=260e-9, step=5e-12):
    """A locked loop: SCK falls every 4 ns, the ring's rising crossing LATE after it."""
    time = np.arange(0, stop, step)
    sample_delay = 4e-9 + 50e-12
    osc = square(time, 1 / osc_hz, sample_delay + late - 5e-12)
    sck = 0.7 - square(time, 4e-9, sample_delay - 2e-9 - 5e-12)
    pulse = square(time, 4e-9, sample_delay + 20e-12) * (np.mod(time - sample_delay - 20e-12, 4e-9) < 1.96e-9)
    clock = 0.7 * (np.mod(time - 7e-12, 1 / osc_hz) < duty / osc_hz)
    columns = [time]
    for value in (osc, sck, pulse, clock, current * np.ones_like(time)):
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns[1:]), fmt="%.9e")


def test_figures_of_a_settled_lock(tmp_path):
    write_lock_record(tmp_path / "lock.dat", 6e9, -27e-12)
    values, samples, errors = loop.figures(tmp_path / "lock.dat", 0.7)
    assert values["phase_error_ps"] < 0.2
    assert values["settled_mean_ps"] == pytest.approx(-27, abs=0.5)
    assert (values["cycle_error"], values["cycle_error_signed"]) == (0, 0)
    assert values["duty_pct"] == pytest.approx(48, abs=0.5)
    assert values["power_mw"] == pytest.approx(0.98, rel=1e-3)
    assert values["pulse_width_ps"] == pytest.approx(1960, abs=10)


def test_figures_of_a_lock_one_harmonic_high(tmp_path):
    write_lock_record(tmp_path / "lock.dat", 6.25e9, 0.0)
    values, _, _ = loop.figures(tmp_path / "lock.dat", 0.7)
    assert (values["cycle_error"], values["cycle_error_signed"]) == (32, 32)
