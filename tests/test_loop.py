# ----------------------------------------------------------------------
# test_loop.py  lock-run presets, deck and ngspice checks
# ----------------------------------------------------------------------

import importlib.util
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import types

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luazi import loop, ngspice, presets, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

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
    text = loop.deck("h.sp", "n.sp", preset, ssen=1, cen=1, stop=1e-6, ring_kick={"tap1": 0.0}, out="x.dat")
    line = next(row for row in text.split("\n") if row.startswith("Xpll"))
    assert line.split()[5:13] == ["vip", "0", "vip", "0", "0", "vip", "0", "0"]
    assert line.split()[18] == "vip"
    # OFS7..OFS0 at mid-code 128, then CEN
    assert line.split()[21:29] == ["vip", "0", "0", "0", "0", "0", "0", "0"]
    assert line.split()[29] == "vip"
    assert "3.900000e-09" in text
    assert "v(xpll.c1top)=0.328100" in text
    assert "v(xpll.xring.tap1)=0.0" in text


def test_deck_open_loop_disables_pump():
    preset = loop.Preset(band=0, trim=0, vctrl=0.3)
    text = loop.deck("h.sp", "n.sp", preset, ssen=0, cen=0, stop=3e-8, ring_kick={}, out="x.dat")
    line = next(row for row in text.split("\n") if row.startswith("Xpll"))
    assert line.split()[18] == "0"
    assert line.split()[29] == "0"


def test_deck_sets_the_balance_code_and_refuses_a_wide_one():
    preset = loop.Preset(band=0, trim=0, vctrl=0.3)
    text = loop.deck("h.sp", "n.sp", preset, ssen=1, cen=0, stop=3e-8, ring_kick={}, out="x.dat", ofs=0x35)
    line = next(row for row in text.split("\n") if row.startswith("Xpll"))
    assert line.split()[21:29] == ["0", "0", "vip", "vip", "0", "vip", "0", "vip"]
    with pytest.raises(ValueError):
        loop.deck("h.sp", "n.sp", preset, ssen=1, cen=0, stop=3e-8, ring_kick={}, out="x.dat", ofs=256)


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


# ---------------------------------------------------------------- lock-point search
class OpenLoopRing:
    """Open-loop runs answered from a tuning curve, each recorded as (name, vctrl, model)."""

    def __init__(self, curve, first=lambda vctrl: -30e-12 + 1e-9 * (vctrl - 0.3)):
        self.curve, self.first, self.runs = curve, first, []

    def __call__(self, header, netlist, folder, preset, ring_kick, name, model=None):
        self.runs.append((name, preset.vctrl, model))
        return self.curve(preset.vctrl), self.first(preset.vctrl)

    @property
    def vctrls(self):
        return [vctrl for _, vctrl, _ in self.runs]


def search(monkeypatch, ring, start, kv=8e9, model=None):
    monkeypatch.setattr(loop, "open_loop", ring)
    log = []
    found = loop.find_lock_point("h.sp", "n.sp", "run", loop.Preset(band=10, trim=7, vctrl=start), kv,
                                 {"tap1": 0.0}, log, model=model)
    return found, log


@pytest.mark.parametrize("start, second", [(0.30, 0.315), (0.36, 0.345)])
def test_lock_point_secant_on_a_linear_ring(monkeypatch, start, second):
    # 4 GHz/V through 6 GHz at 0.33 V against a guess of 8 GHz/V: the first
    # step goes half way, and the secant then lands on 0.33 V
    ring = OpenLoopRing(lambda v: 6e9 + 4e9 * (v - 0.33))
    (vctrl, frequency, first, found), log = search(monkeypatch, ring, start)
    assert ring.vctrls == pytest.approx([start, second, 0.33], abs=1e-9)
    assert [name for name, _, _ in ring.runs] == ["open0", "open1", "open2"]
    assert vctrl == pytest.approx(0.33, abs=1e-9)
    assert frequency == pytest.approx(6e9, abs=1e3)
    assert first == pytest.approx(-30e-12 + 1e-9 * 0.03, abs=1e-15)
    assert [v for v, _, _ in found] == pytest.approx(ring.vctrls)
    assert len(log) == 3


@pytest.mark.parametrize("start, vctrls", [
    (0.28, [0.28, 0.33, 0.33 - 1 / 220, 0.32]),
    (0.36, [0.36, 0.31, 0.31 + 1 / 220, 0.32]),
])
def test_lock_point_secant_uses_the_last_two_runs(monkeypatch, start, vctrls):
    # 8 GHz/V below 0.30 V and 2 GHz/V above it, mirrored about 0.32 V for
    # the start from above; only the last two runs give the 2 GHz/V slope
    def kinked(v):
        return 6e9 + 2e9 * (v - 0.32) + 6e9 * min(v - 0.30, 0.0)

    def mirrored(v):
        return 6e9 + 2e9 * (v - 0.32) + 6e9 * max(v - 0.34, 0.0)

    ring = OpenLoopRing(kinked if start < 0.32 else mirrored)
    (vctrl, frequency, _, _), _ = search(monkeypatch, ring, start, kv=4e9)
    assert ring.vctrls == pytest.approx(vctrls, abs=1e-9)
    assert vctrl == pytest.approx(0.32, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_point_tolerance_is_strict(monkeypatch, sign):
    # exactly 0.5 MHz off is outside; just inside it is taken at once
    ring = OpenLoopRing(lambda v: 6e9 + sign * 0.5e6 + 4e9 * (v - 0.33))
    search(monkeypatch, ring, 0.33)
    assert len(ring.runs) > 1
    assert ring.vctrls[1] == pytest.approx(0.33 - sign * 0.5e6 / 8e9, abs=1e-12)
    inside = OpenLoopRing(lambda v: 6e9 + sign * 0.499e6 + 4e9 * (v - 0.33))
    (vctrl, frequency, _, _), _ = search(monkeypatch, inside, 0.33)
    assert inside.vctrls == [0.33]
    assert frequency == 6e9 + sign * 0.499e6


def scripted(frequencies):
    """A ring that answers each run with the next frequency of a list, whatever VCTRL."""
    answers = iter(frequencies)
    return OpenLoopRing(lambda v: next(answers))


def test_lock_point_takes_its_fifth_run(monkeypatch):
    ring = scripted([5.90e9, 5.95e9, 5.97e9, 5.99e9, 6.0e9, 6.0e9])
    (vctrl, frequency, _, found), _ = search(monkeypatch, ring, 0.30, kv=4e9)
    assert len(ring.runs) == 5
    assert vctrl == ring.vctrls[-1] and frequency == 6.0e9
    assert ring.vctrls[:2] == pytest.approx([0.30, 0.325], abs=1e-12)


def test_lock_point_gives_up_after_five_runs(monkeypatch):
    ring = scripted([5.90e9, 5.95e9, 5.97e9, 5.99e9, 5.995e9, 6.0e9])
    with pytest.raises(ngspice.SimulationError, match="no C1 preset"):
        search(monkeypatch, ring, 0.30, kv=4e9)
    assert len(ring.runs) == 5


@pytest.mark.parametrize("frequencies, kv", [
    ([5.9e9, 5.9e9], 4e9),
    ([5.9e9, 5.8e9], 4e9),
    ([6.1e9, 6.2e9], 4e9),
    ([5.9e9], 0.0),
    ([5.9e9], -4e9),
])
def test_lock_point_refuses_a_ring_that_does_not_rise(monkeypatch, frequencies, kv):
    ring = scripted(frequencies)
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        search(monkeypatch, ring, 0.30, kv=kv)
    assert len(ring.runs) == len(frequencies)


@pytest.mark.parametrize("frequency, kv", [(float("nan"), 4e9), (5.9e9, float("nan"))])
def test_lock_point_garbled_run_or_gain_fails(monkeypatch, frequency, kv):
    ring = OpenLoopRing(lambda v: frequency if v == 0.30 else 5.9e9 + 4e9 * (v - 0.30))
    with pytest.raises(ngspice.SimulationError):
        search(monkeypatch, ring, 0.30, kv=kv)


def test_lock_point_passes_a_step_failure_on(monkeypatch):
    def stopped(*args, **kwargs):
        raise ngspice.StepFailure("timestep too small")

    with pytest.raises(ngspice.StepFailure):
        search(monkeypatch, stopped, 0.30)


def test_lock_point_hands_the_model_to_every_run(monkeypatch):
    ring = OpenLoopRing(lambda v: 6e9 + 4e9 * (v - 0.33))
    model = loop.RingModel(frequency=6e9, vctrl=0.33, gain=4e9, step=3e-12)
    search(monkeypatch, ring, 0.30, model=model)
    assert [run[2] for run in ring.runs] == [model] * 3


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


# ---------------------------------------------------------------- tenfold run
def write_tenfold_record(path, osc_hz=6e9, late=-20e-12, c1_rate=0.0, extra_cycles=(), missing_cycles=(),
                         c1_until=None, sck_low=2e-9, stop=48e-9, step=5e-12):
    """Eleven sampling instants, the ring LATE after each, and C1 moving at C1_RATE (V/s) until C1_UNTIL.

    The ring's rising crossing of cycle m lies at 4.03 ns + m / OSC_HZ when
    LATE is -20 ps, and reference interval j (from 6.05 ns + j 4 ns) holds
    cycles 12 + 24 j to 35 + 24 j. EXTRA_CYCLES put one more short pulse in
    the ring's low half of those cycles, and MISSING_CYCLES hold the ring
    high across those cycles' rising crossings. SCK stays low for SCK_LOW after each
    falling edge."""
    time = np.arange(0, stop, step)
    sample_delay = 4e-9 + 50e-12
    osc = square(time, 1 / osc_hz, sample_delay + late - 5e-12)
    for cycle in extra_cycles:
        start = sample_delay + late + (cycle + 0.7) / osc_hz
        osc[(time >= start) & (time < start + 20e-12)] = 0.7
    for cycle in missing_cycles:
        rise = sample_delay + late + cycle / osc_hz
        osc[(time >= rise - 0.5 / osc_hz - 20e-12) & (time <= rise + 20e-12)] = 0.7
    phase = np.mod(time - sample_delay + 2e-9 + 5e-12, 4e-9)
    sck = 0.7 * (1 - np.clip(phase / 10e-12, 0, 1) + np.clip((phase - sck_low) / 10e-12, 0, 1))
    pulse = square(time, 4e-9, sample_delay + 20e-12) * (np.mod(time - sample_delay - 20e-12, 4e-9) < 1.96e-9)
    clock = 0.7 * (np.mod(time - 7e-12, 1 / osc_hz) < 0.48 / osc_hz)
    c1 = 0.33 + c1_rate * (time if c1_until is None else np.minimum(time, c1_until))
    vctrl = c1 + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    columns = []
    for value in (osc, sck, pulse, clock, -1.4e-3 * np.ones_like(time), c1, vctrl):
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_tenfold_counts_and_correction(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", late=-20e-12, c1_rate=1e3)
    values = loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)
    assert values["tenfold_cycle_error"] == 0
    assert values["tenfold_offset_ps"] == pytest.approx(5, abs=0.2)
    # 1 mV/us on 100 pF over 40 ns is 4 fC, and the ripple returns each cycle
    assert values["tenfold_charge_fc"] == pytest.approx(102e-12 * 1e3 * 40e-9 * 1e15, rel=0.02)
    assert values["correction_sign_ok"] == 1
    assert values["duty_pct"] == pytest.approx(48, abs=0.5)
    assert values["power_mw"] == pytest.approx(0.98, rel=1e-3)


def test_tenfold_wrong_sign_is_caught(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", late=-20e-12, c1_rate=-1e3)
    values = loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)
    assert values["tenfold_charge_fc"] < 0
    assert values["correction_sign_ok"] == 0


def test_tenfold_early_ring_needs_negative_charge(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", late=-30e-12, c1_rate=-1e3)
    values = loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)
    assert values["tenfold_offset_ps"] == pytest.approx(-5, abs=0.2)
    assert values["correction_sign_ok"] == 1


def test_tenfold_extra_cycle_is_counted(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, extra_cycles=[100])
    values = loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)
    assert values["tenfold_cycle_error"] == 1
    assert values["tenfold_cycle_error_signed"] == 1


def tenfold(path):
    return loop.tenfold_figures(path, 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)


@pytest.mark.parametrize("interval", [0, 3, 9])
def test_tenfold_missing_edge_is_counted(tmp_path, interval):
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, missing_cycles=[24 + 24 * interval])
    values = tenfold(tmp_path / "t.dat")
    assert (values["tenfold_cycle_error"], values["tenfold_cycle_error_signed"]) == (1, -1)


@pytest.mark.parametrize("interval", [0, 9])
def test_tenfold_extra_edge_at_either_end_is_counted(tmp_path, interval):
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, extra_cycles=[24 + 24 * interval])
    values = tenfold(tmp_path / "t.dat")
    assert (values["tenfold_cycle_error"], values["tenfold_cycle_error_signed"]) == (1, 1)


@pytest.mark.parametrize("extra, missing, expected", [
    ([40], [160], (1, 0)),
    ([160], [40], (1, 0)),
    ([20, 30], [160], (2, 1)),
    ([160], [20, 30], (2, -1)),
    ([160, 170], [40], (2, 1)),
    ([40], [160, 170], (2, -1)),
])
def test_tenfold_worst_interval_in_either_order(tmp_path, extra, missing, expected):
    # interval 0 holds cycles 12 to 35 and interval 6 cycles 156 to 179
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, extra_cycles=extra, missing_cycles=missing)
    values = tenfold(tmp_path / "t.dat")
    assert (values["tenfold_cycle_error"], values["tenfold_cycle_error_signed"]) == expected


def test_tenfold_samples_on_the_falling_edge_of_sck(tmp_path):
    # SCK rises 1.9 ns (11.4 ring cycles) after it falls, so its rising edge sees another ring phase
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, sck_low=1.9e-9)
    values = tenfold(tmp_path / "t.dat")
    assert values["tenfold_offset_ps"] == pytest.approx(5, abs=0.2)
    assert (values["tenfold_cycle_error"], values["tenfold_cycle_error_signed"]) == (0, 0)


def test_tenfold_late_ring_with_negative_charge_is_wrong(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", late=-30e-12, c1_rate=1e3)
    values = tenfold(tmp_path / "t.dat")
    assert values["tenfold_offset_ps"] == pytest.approx(-5, abs=0.2)
    assert values["correction_sign_ok"] == 0


def test_tenfold_first_charge_is_the_first_interval(tmp_path):
    # C1 ramps 1 mV/us over the first interval alone: 102 pF x 4 uV
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, c1_until=10.05e-9)
    values = tenfold(tmp_path / "t.dat")
    expected = 102e-12 * 1e3 * (10.05e-9 - 6.05e-9) * 1e15
    assert values["tenfold_first_charge_fc"] == pytest.approx(expected, rel=0.01)
    assert values["tenfold_charge_fc"] == pytest.approx(expected, rel=0.01)
    assert values["pulse_width_ps"] == pytest.approx(1960, abs=10)


def test_tenfold_too_short_fails(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", c1_rate=1e3, stop=30e-9)
    with pytest.raises(ValueError, match="sampling instants"):
        loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)


def test_tenfold_without_charge_is_undecided(tmp_path):
    write_tenfold_record(tmp_path / "t.dat", c1_rate=0.0)
    with pytest.raises(ValueError, match="undecided"):
        loop.tenfold_figures(tmp_path / "t.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)


def test_tenfold_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.tenfold_figures(tmp_path / "absent.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)
    (tmp_path / "bad.dat").write_text("0 0.1 0 0.2\n1e-12 x 1e-12 0.3\n")
    with pytest.raises(ValueError):
        loop.tenfold_figures(tmp_path / "bad.dat", 0.7, -25e-12, 100e-12, 2e-12, after=3e-9)


def test_corner_capacitors_follow_scale(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.9")
    assert np.array(loop.corner_capacitors()) * 1e12 == pytest.approx((90.0, 1.8), abs=1e-6)
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.9x")
    with pytest.raises(ngspice.SimulationError):
        loop.corner_capacitors()


# ---------------------------------------------------------------- behavioural ring
NETLIST = """* cells
.subckt ring VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 EN OSC_S OSC_D OSC_O
NP1   TAP1  TAP3   VDD    VDD  pmos_rvt   l=20n nfin=128
NV1   FOOT1 VCTRL  TAIL1  VSS  nmos_slvt  l=20n nfin=16
NPS   OSC_S  TAP1   VDD    VDD  pmos_rvt   l=20n nfin=128
NNS   OSC_S  TAP1   VSS    VSS  nmos_rvt   l=20n nfin=128
NPD   OSC_D  TAP2   VDD    VDD  pmos_rvt   l=20n nfin=128
NND   OSC_D  TAP2   VSS    VSS  nmos_rvt   l=20n nfin=128
NPO   OSC_O  TAP3   VDD    VDD  pmos_rvt   l=20n nfin=128
NNO   OSC_O  TAP3   VSS    VSS  nmos_rvt   l=20n nfin=128
CW01  TAP1   VSS {cwire}
CW22  OSC_S  VSS {cwire}
.ends ring
.subckt prescaler VDD VSS OSC_D PRE
NP12  X1    OSC_D  A1    VDD  pmos_rvt   l=20n nfin=4
NN13  B1    OSC_D  VSS   VSS  nmos_rvt   l=20n nfin=4
NP21  A2    Q2     VDD   VDD  pmos_rvt   l=20n nfin=2
NPO   PRE   Q3     VDD   VDD  pmos_rvt   l=20n nfin=2
NNO   PRE   Q3     VSS   VSS  nmos_rvt   l=20n nfin=2
CW19  PRE   VSS {cwire}
.ends prescaler
"""


def test_kept_devices_are_drivers_and_loads():
    kept = loop.kept_devices(NETLIST)
    names = [line.split()[0] for line in kept]
    assert "NPS_ring" in names and "NPO_ring" in names and "NPO_prescaler" in names
    assert not {"NP1_ring", "NP21_prescaler", "NP21_prescaler_load"} & set(names)
    assert "CW22_ring" in names and "CW19_prescaler" in names and "CW01_ring" not in names
    load = next(line for line in kept if line.startswith("NV1_ring_load")).split()
    assert load[1:5] == ["VSS", "VCTRL", "VSS", "VSS"]
    load = next(line for line in kept if line.startswith("NP12_prescaler_load")).split()
    assert load[1:5] == ["VDD", "OSC_D", "VDD", "VDD"]


def test_kept_devices_need_every_driver():
    with pytest.raises(ValueError, match="drive only"):
        loop.kept_devices(NETLIST.replace("PRE   Q3", "PRX   Q3"))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        loop.kept_devices(NETLIST.replace(".ends prescaler", ""))


def trapezoidal_turn(expression, vctrl, step):
    """Angle (rad) that one trapezoidal step of x' = -w y, y' = w x turns, w read from a radians() expression."""
    number = r"([0-9.]+(?:e[-+]?[0-9]+)?)"
    scale, frequency, gain, centre = (float(value) for value in re.fullmatch(
        rf"{number}\*\({number}\+{number}\*\(v\(VCTRL,VSS\)-{number}\)\)", expression).groups())
    w = scale * (frequency + gain * (vctrl - centre))
    rotation = np.array([[0.0, -w], [w, 0.0]]) * step / 2
    update = np.linalg.solve(np.eye(2) - rotation, np.eye(2) + rotation)
    return float(np.angle(np.linalg.eigvals(update)).max())


@pytest.mark.parametrize("frequency, step", [(6e9, 3e-12), (7e9, 2e-12), (5e9, 1.5e-12)])
def test_ring_model_runs_at_its_frequency_after_the_trapezoidal_warp(frequency, step):
    model = loop.RingModel(frequency=frequency, vctrl=0.36, gain=4.2e9, step=step)
    ideal = 2 * np.pi * frequency * step
    assert trapezoidal_turn(model.radians(), 0.36, step) == pytest.approx(ideal, rel=1e-8)
    assert trapezoidal_turn(model.radians(8), 0.36, step) == pytest.approx(ideal / 8, rel=1e-8)
    # 10 mV up adds 42 MHz, to within the warp's own change over that span
    assert trapezoidal_turn(model.radians(), 0.37, step) == pytest.approx(
        2 * np.pi * (frequency + 42e6) * step, rel=1e-4)
    assert "(v(VCTRL,VSS)-0.36)" in model.radians()


def test_ring_model_rejects_bad_fit():
    with pytest.raises(ValueError):
        loop.RingModel(frequency=6e9, vctrl=0.36, gain=-1e9, step=3e-12)
    with pytest.raises(ValueError):
        loop.RingModel(frequency=float("nan"), vctrl=0.36, gain=4e9, step=3e-12)


def test_ring_model_netlist_replaces_ring_and_prescaler(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = loop.RingModel(frequency=6e9, vctrl=0.36, gain=4.2e9, step=3e-12).netlist(path)
    top = text[text.index(".subckt pll_model"):]
    assert "ring_model" in top and "prescaler" not in top.split(".ends")[0].split("Xoutbuf")[0].replace("ring_model", "")
    assert "Xpre " not in top and ".ends pll_model" in top
    assert "tanh(12*v(y8,VSS))" in text


@needs_ngspice
def test_ring_model_frequency_and_gain_in_ngspice(tmp_path):
    """The model alone with its taps on ideal loads, at two control voltages."""
    model = loop.RingModel(frequency=6e9, vctrl=0.30, gain=4e9, step=3e-12)
    core = model.netlist_core().split("\n")
    results = {}
    for vctrl in (0.30, 0.32):
        deck = "\n".join(["ring model", "VDD VDD 0 0.7", "VSS VSS 0 0", f"VC VCTRL 0 {vctrl}", *core,
                          ".ic v(x)=1 v(y)=0 v(x8)=1 v(y8)=0", ".options method=trap",
                          ".tran 3e-12 6e-9 0 3e-12 uic", ".control", "run",
                          "let last_time = time[length(time)-1]", "print last_time",
                          "wrdata out.dat v(tap1) v(q3)", ".endc", ".end"])
        ngspice.run(deck, tmp_path, f"m{vctrl}", stop_time=6e-9)
        time, data = loop.measure.read_wrdata(tmp_path / "out.dat", ["v(tap1)", "v(q3)"])
        rises = loop.measure.crossings(time, data["v(tap1)"], 0.35, "rise")
        slow = loop.measure.crossings(time, data["v(q3)"], 0.35, "rise")
        results[vctrl] = ((len(rises) - 1) / (rises[-1] - rises[0]), slow)
    assert results[0.30][0] == pytest.approx(6e9, rel=2e-4)
    assert results[0.32][0] - results[0.30][0] == pytest.approx(0.08e9, rel=0.01)
    assert np.diff(results[0.30][1]) * 1e12 == pytest.approx(8 / 6e9 * 1e12, abs=1.5)



# ---------------------------------------------------------------- counts and charge
def test_cycle_counts_known_answer():
    refs = np.arange(0, 5) * 4e-9 + 1.05e-9
    rises = np.arange(0, 130) / 6e9
    assert list(loop.measure.cycle_counts(rises, refs)) == [24, 24, 24, 24]
    extra = np.sort(np.append(rises, 6.01e-9))
    assert list(loop.measure.cycle_counts(extra, refs)) == [24, 25, 24, 24]


def test_cycle_counts_rejects_short_or_unordered_records():
    refs = np.arange(0, 5) * 4e-9 + 1.05e-9
    with pytest.raises(ValueError, match="span"):
        loop.measure.cycle_counts(np.arange(0, 60) / 6e9, refs)
    with pytest.raises(ValueError):
        loop.measure.cycle_counts(np.arange(0, 130)[::-1] / 6e9, refs)
    with pytest.raises(ValueError):
        loop.measure.cycle_counts(np.arange(0, 130) / 6e9, refs[:1])


def test_filter_charge_weighs_each_capacitor():
    time = np.linspace(0, 10e-9, 1001)
    c1_volts = 0.3 + 1e5 * time
    vctrl = 0.3 + 2e5 * time
    charge = loop.measure.filter_charge(time, c1_volts, vctrl, 100e-12, 2e-12, [0.0, 5e-9, 10e-9])
    assert np.array(charge) * 1e15 == pytest.approx([52.0] * 2, abs=1e-6)
    swapped = loop.measure.filter_charge(time, vctrl, c1_volts, 100e-12, 2e-12, [0.0, 5e-9, 10e-9])
    assert swapped[0] > 1.9 * charge[0]
    falling = loop.measure.filter_charge(time, 0.6 - c1_volts, 0.6 - vctrl, 100e-12, 2e-12, [0.0, 10e-9])
    assert falling[0] * 1e15 == pytest.approx(-104.0, abs=1e-6)


def test_filter_charge_rejects_bad_input():
    time = np.linspace(0, 10e-9, 11)
    flat = np.full(11, 0.3)
    with pytest.raises(ValueError, match="outside"):
        loop.measure.filter_charge(time, flat, flat, 100e-12, 2e-12, [0.0, 20e-9])
    with pytest.raises(ValueError, match="positive"):
        loop.measure.filter_charge(time, flat, flat, -100e-12, 2e-12, [0.0, 5e-9])
    with pytest.raises(ValueError):
        loop.measure.filter_charge(time, np.append(flat[:-1], np.nan), flat, 100e-12, 2e-12, [0.0, 5e-9])
    with pytest.raises(ValueError):
        loop.measure.filter_charge(time, flat, flat, 100e-12, 2e-12, [5e-9])


# ---------------------------------------------------------------- band search
class BandSweep:
    def __init__(self, table):
        self.table = table
        self.results = {}

    def frequency(self, band, vctrl, bounds=None):
        self.results[(band, vctrl)] = (self.table[band], None)
        return self.table[band]


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("f10, f11, expected", [(5.95e9, 6.30e9, 10), (5.70e9, 6.05e9, 11)])
def test_band_search_keeps_the_nearer_neighbour(f10, f11, expected):
    table = [3e9 + 0.2e9 * band for band in range(16)]
    table[10], table[11] = f10, f11
    table[12:] = [6.4e9 + 0.3e9 * k for k in range(4)]
    sweep = BandSweep(table)
    assert presets.band_search(sweep) == expected
    assert len(sweep.results) <= 6


# 300 MHz either side of 6.0 GHz: the odd band is kept, above the target or below it
@pytest.mark.parametrize("odd, even, expected", [(6.3e9, 5.7e9, 11), (5.7e9, 6.3e9, 11)])
def test_band_search_tie_keeps_the_odd_band(odd, even, expected):
    table = [3e9 + 0.1e9 * band for band in range(16)]
    neighbour = 10 if odd > even else 12
    table[11], table[neighbour] = odd, even
    table[12 if neighbour == 10 else 13:] = [7e9 + 0.3e9 * k for k in range(16 - (12 if neighbour == 10 else 13))]
    assert presets.band_search(BandSweep(table)) == expected


def test_band_search_at_the_ends():
    assert presets.band_search(BandSweep([7e9 + 0.1e9 * band for band in range(16)])) == 0
    assert presets.band_search(BandSweep([3e9 + 0.1e9 * band for band in range(16)])) == 15


class GainSweep:
    def __init__(self, f0, kv):
        self.f0, self.kv, self.asked = f0, kv, []
        self.results = {}

    def frequency(self, band, vctrl, bounds=None):
        self.asked.append((band, vctrl, bounds))
        return self.f0 + self.kv * (vctrl - 0.325)


def test_oscillator_gain_known_answer_at_one_step():
    sweep = GainSweep(6e9, 4.2e9)
    assert presets.oscillator_gain(sweep, 10, 0.325, 6e9) == pytest.approx(4.2e9)
    assert [(band, round(vctrl, 6)) for band, vctrl, _ in sweep.asked] == [(10, 0.305), (10, 0.345)]
    assert sweep.asked[0][2] == sweep.asked[1][2]
    assert presets.oscillator_gain(GainSweep(6e9, -4.2e9), 10, 0.325, 6e9) == pytest.approx(-4.2e9)


class TuningSweep:
    """A band-and-VCTRL table of runs already made, and a linear ring for new ones."""

    def __init__(self, points):
        self.results = {point: (frequency, None) for point, frequency in points.items()}
        self.asked = []

    def frequency(self, band, vctrl, bounds=None):
        self.asked.append((band, vctrl))
        value = 6e9 * 1.095 ** (band - 10) + 4e9 * (vctrl - 0.34)
        self.results[(band, vctrl)] = (value, None)
        return value


def test_bench_tuning_thins_the_curve_about_vm():
    bench = loop_bench()
    taps = {"vl": 0.25, "vm": 0.34, "vh": 0.43}
    points = {(10, 0.305): 5.86e9, (10, 0.325): 5.94e9, (10, 0.34): 6.0e9, (10, 0.345): 6.02e9,
              (10, 0.43): 6.36e9, (9, 0.325): 5.43e9}
    sweep = TuningSweep(points)
    tuning = bench.bench_tuning(sweep, 10, taps)
    curve = tuning["curves"]["10"]
    # 0.345 lies 5 mV from VM and is dropped; VM itself is kept
    assert [v for v, _ in curve] == [0.305, 0.325, 0.34, 0.43]
    assert tuning["vm_hz"]["10"] == 6.0e9
    # the neighbour above is run at VM, and band 9's run at 0.325 is not taken for VM
    assert sweep.asked == [(11, 0.34)]
    assert tuning["vm_hz"]["11"] == pytest.approx(6e9 * 1.095)
    assert tuning["shape_band"] == "10"


def test_bench_tuning_runs_its_band_at_the_ends():
    bench = loop_bench()
    taps = {"vl": 0.25, "vm": 0.34, "vh": 0.43}
    sweep = TuningSweep({(10, 0.34): 6.0e9, (10, 0.43): 6.36e9})
    tuning = bench.bench_tuning(sweep, 10, taps, ends=(0.15, 0.50, 0.70))
    assert sweep.asked[:3] == [(10, 0.15), (10, 0.50), (10, 0.70)]
    curve = dict(tuning["curves"]["10"])
    assert sorted(curve) == [0.15, 0.34, 0.43, 0.50, 0.70]
    # the lock point below VM now lies inside the measured curve
    assert curve[0.15] == pytest.approx(6e9 - 4e9 * 0.19)
    assert min(curve.values()) < 6.0e9 - 1e8 < max(curve.values())


def test_lock_ends_straddle_the_preset():
    bench = loop_bench()
    preset = types.SimpleNamespace(vctrl=0.2974)
    ends = bench.lock_ends(preset)
    assert len(ends) == 2
    assert ends[0] == pytest.approx(0.2774, abs=1e-9) and ends[1] == pytest.approx(0.3174, abs=1e-9)


def test_bench_tuning_top_band_takes_the_one_below():
    bench = loop_bench()
    taps = {"vl": 0.25, "vm": 0.34, "vh": 0.43}
    sweep = TuningSweep({(15, 0.34): 9e9, (15, 0.43): 9.4e9})
    tuning = bench.bench_tuning(sweep, 15, taps)
    assert sweep.asked == [(14, 0.34)]
    assert set(tuning["vm_hz"]) == {"15", "14"}


def test_bench_tuning_refuses_a_band_without_vm_or_a_second_point():
    bench = loop_bench()
    taps = {"vl": 0.25, "vm": 0.34, "vh": 0.43}
    with pytest.raises(ValueError, match="not run at the ladder's VM"):
        bench.bench_tuning(TuningSweep({(10, 0.325): 5.9e9, (10, 0.43): 6.3e9}), 10, taps)
    with pytest.raises(ValueError, match="no run"):
        bench.bench_tuning(TuningSweep({(10, 0.34): 6e9, (10, 0.345): 6.02e9}), 10, taps)
