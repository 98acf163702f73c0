# ----------------------------------------------------------------------
# test_duty.py  known-answer tests for the output duty bench
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luazi import duty, measure  # noqa: E402

VDD    = 0.7
PERIOD = 1.0 / 6.0e9
EDGE   = 12e-12
PS     = 1e-12


# ---------------------------------------------------------------- signals

def clock(time, period, high):
    """0 to VDD clock with linear edges, high for HIGH at mid-swing."""
    phase = np.mod(time, period)
    corners_t = [0.0, EDGE, high, high + EDGE, period]
    corners_v = [0.0, VDD, VDD, 0.0, 0.0]
    return np.interp(phase, corners_t, corners_v)


def run_of(high_fraction, length=20e-9):
    time = np.arange(0.0, length, 0.5 * PS)
    return time, clock(time, PERIOD, high_fraction * PERIOD)


# ---------------------------------------------------------------- worst pick

def test_worst_picks_farthest_from_fifty_above():
    assert duty.worst({"5ghz": 47.0, "7ghz": 54.0}) == ("7ghz", 54.0)
    assert duty.worst({"7ghz": 54.0, "5ghz": 47.0}) == ("7ghz", 54.0)


def test_worst_picks_farthest_from_fifty_below():
    assert duty.worst({"5ghz": 44.5, "6ghz": 52.0}) == ("5ghz", 44.5)
    assert duty.worst({"6ghz": 52.0, "5ghz": 44.5}) == ("5ghz", 44.5)


def test_worst_is_not_the_largest_value():
    # 51 is larger but 48 lies farther from 50
    assert duty.worst({"a": 51.0, "b": 48.0}) == ("b", 48.0)
    assert duty.worst({"b": 48.0, "a": 51.0}) == ("b", 48.0)


def test_worst_takes_the_first_on_a_tie():
    assert duty.worst({"a": 47.0, "b": 53.0}) == ("a", 47.0)
    assert duty.worst({"b": 53.0, "a": 47.0}) == ("b", 53.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "50"}, {"a": None}])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        duty.worst(values)


# ---------------------------------------------------------------- settled duty

@pytest.mark.parametrize("fraction", [0.40, 0.50, 0.57])
def test_settled_duty_known_answer(fraction):
    time, value = run_of(fraction)
    found, drift = duty.settled_duty(time, value, VDD)
    assert found == pytest.approx(100 * fraction, abs=0.05)
    assert abs(drift) < 0.05


def test_settled_duty_of_inverted_clock_is_the_complement():
    time, value = run_of(0.40)
    found, _ = duty.settled_duty(time, VDD - value, VDD)
    assert found == pytest.approx(60.0, abs=0.05)


def test_settled_duty_fails_while_still_moving():
    time = np.arange(0.0, 20e-9, 0.5 * PS)
    high = np.interp(time, [0.0, 20e-9], [0.40, 0.50]) * PERIOD
    phase = np.mod(time, PERIOD)
    value = np.where(phase < high, VDD, 0.0)
    with pytest.raises(duty.DutyError, match="not settled"):
        duty.settled_duty(time, value, VDD)


def test_settled_duty_fails_on_a_short_run():
    time, value = run_of(0.5, length=6e-9)
    with pytest.raises(duty.DutyError, match="shorter"):
        duty.settled_duty(time, value, VDD)


def test_settled_duty_fails_on_nan():
    time, value = run_of(0.5)
    value[len(value) // 2] = np.nan
    with pytest.raises(ValueError):
        duty.settled_duty(time, value, VDD)


def stepped_run(before, last, length=20e-9, switch=96):
    """High fractions BEFORE for cycles ahead of SWITCH and LAST from it on.

    Cycle 96 is the first whose rising crossing lies in the last 4 ns of a
    20 ns run, and cycles 72 to 95 fill the window before it."""
    time = np.arange(0.0, length, 0.5 * PS)
    index = np.floor(time / PERIOD)
    high = np.where(index < switch, before, last) * PERIOD
    phase = time - index * PERIOD
    value = VDD * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - high) / EDGE, 0, 1))
    return time, value


def test_settled_duty_fails_while_still_falling():
    time = np.arange(0.0, 20e-9, 0.5 * PS)
    high = np.interp(time, [0.0, 20e-9], [0.50, 0.40]) * PERIOD
    value = np.where(np.mod(time, PERIOD) < high, VDD, 0.0)
    with pytest.raises(duty.DutyError, match="not settled"):
        duty.settled_duty(time, value, VDD)


@pytest.mark.parametrize("before, last", [(0.500, 0.5035), (0.500, 0.4965), (0.4965, 0.500), (0.5035, 0.500)])
def test_settled_duty_fails_on_a_step_past_the_tolerance(before, last):
    time, value = stepped_run(before, last)
    with pytest.raises(duty.DutyError, match=re.escape(f"{100 * (last - before):+.2f} points")):
        duty.settled_duty(time, value, VDD)


@pytest.mark.parametrize("before, last", [(0.500, 0.5025), (0.500, 0.4975), (0.4975, 0.500), (0.5025, 0.500)])
def test_settled_duty_reads_the_last_window_within_the_tolerance(before, last):
    time, value = stepped_run(before, last)
    found, drift = duty.settled_duty(time, value, VDD)
    assert found == pytest.approx(100 * last, abs=0.005)
    assert drift == pytest.approx(100 * (last - before), abs=0.005)


@pytest.mark.parametrize("before, last", [(0.500, 0.5025), (0.500, 0.4975)])
def test_settled_duty_passes_a_move_of_exactly_the_tolerance(before, last):
    time, value = stepped_run(before, last)
    end = time[-1]
    move = abs(measure.duty(time, value, VDD / 2, end - 4e-9, end)
               - measure.duty(time, value, VDD / 2, end - 8e-9, end - 4e-9))
    assert move == pytest.approx(0.25, abs=0.005)
    duty.settled_duty(time, value, VDD, tolerance=move)
    with pytest.raises(duty.DutyError, match="not settled"):
        duty.settled_duty(time, value, VDD, tolerance=move * (1 - 1e-9))


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.arange(0.0, 20e-9, 0.5 * PS), np.zeros(100)),
    (np.arange(0.0, 20e-9, 0.5 * PS)[::-1], clock(np.arange(0.0, 20e-9, 0.5 * PS), PERIOD, 0.5 * PERIOD)),
])
def test_settled_duty_refuses_a_missing_or_garbled_record(time, value):
    with pytest.raises(duty.DutyError):
        duty.settled_duty(time, value, VDD)


@pytest.mark.parametrize("level, expected", [(0.68, 100.0), (0.01, 0.0)])
def test_settled_duty_of_a_stopped_clock(level, expected):
    time = np.arange(0.0, 20e-9, 1 * PS)
    value, drift = duty.settled_duty(time, np.full_like(time, level), VDD)
    assert (value, drift) == (expected, 0.0)


def test_stuck_duty_none_while_the_clock_runs():
    time = np.arange(0.0, 20e-9, 1 * PS)
    clock = np.where(np.sin(2 * np.pi * 6e9 * time) > 0, VDD, 0.0)
    assert duty.stuck_duty(time, clock, VDD, 10e-9, 20e-9) is None
    with pytest.raises(duty.DutyError):
        duty.stuck_duty(time, clock, VDD, 30e-9, 40e-9)


# ---------------------------------------------------------------- trim node

def test_trim_window_mean_and_ripple():
    time = np.arange(0.0, 20e-9, 1 * PS)
    trim = 0.35 + 0.002 * np.sin(2 * np.pi * 6e9 * time)
    mean, ripple = duty.trim_window(time, trim)
    assert mean == pytest.approx(0.35, abs=1e-4)
    assert ripple == pytest.approx(0.004, rel=0.02)


@pytest.mark.parametrize("level, headroom", [(0.02, 0.02), (0.68, VDD - 0.68), (0.30, 0.30), (0.40, VDD - 0.40)])
def test_rail_headroom_from_the_nearer_rail(level, headroom):
    time = np.arange(0.0, 20e-9, 1 * PS)
    mean, _ = duty.trim_window(time, np.full_like(time, level))
    assert duty.rail_headroom(mean, VDD) == pytest.approx(headroom)


def test_rail_headroom_garbled_input_fails():
    with pytest.raises(duty.DutyError):
        duty.rail_headroom(float("nan"), VDD)
    with pytest.raises(duty.DutyError):
        duty.trim_window(np.array([0.0]), np.array([0.3]))


# ---------------------------------------------------------------- frequency

def test_ring_frequency_known_answer():
    time = np.arange(0.0, 3e-9, 0.5 * PS)
    value = clock(time, 1 / 5.5e9, 0.45 / 5.5e9)
    assert duty.ring_frequency(time, value, VDD, 1e-9) == pytest.approx(5.5e9, rel=1e-4)


def test_ring_frequency_fails_without_oscillation():
    time = np.arange(0.0, 3e-9, 0.5 * PS)
    with pytest.raises(duty.DutyError, match="rising crossings"):
        duty.ring_frequency(time, np.zeros_like(time), VDD, 1e-9)


def test_next_point_moves_vctrl_by_the_relative_error():
    band, vctrl = duty.next_point(10, 0.30, 6.0e9 / 1.07, 6.0e9, gain=0.7)
    assert band == 10
    assert vctrl == pytest.approx(0.40, abs=1e-9)
    band, vctrl = duty.next_point(10, 0.30, 6.0e9 * 1.035, 6.0e9, gain=0.7)
    assert vctrl == pytest.approx(0.30 + (1 / 1.035 - 1) / 0.7, abs=1e-9)
    assert vctrl < 0.30


def test_next_point_changes_band_outside_the_control_range():
    assert duty.next_point(10, 0.45, 5.0e9, 6.0e9, gain=0.7) == (11, pytest.approx(0.325))
    assert duty.next_point(10, 0.20, 7.0e9, 6.0e9, gain=0.7) == (9, pytest.approx(0.325))


def test_next_point_fails_past_the_last_band():
    with pytest.raises(duty.DutyError, match="no band"):
        duty.next_point(15, 0.45, 5.0e9, 7.0e9, gain=0.7)


def test_next_point_refuses_a_negative_frequency():
    with pytest.raises(duty.DutyError):
        duty.next_point(10, 0.3, -6e9, 6e9)


# ---------------------------------------------------------------- deck

def test_deck_presets_the_trim_node_and_sets_the_band():
    text = duty.deck("h.sp", "n.sp", 6, 0.28, VDD, 2e-12, 20e-9, "x.dat", preset=0.35)
    assert f"v({duty.TRIM_NODE})=0.3500" in text
    assert "VBAND2 band2 0 {vdd}" in text and "VBAND1 band1 0 {vdd}" in text
    assert "VBAND3 band3 0 0" in text and "VBAND0 band0 0 0" in text
    assert "wrdata x.dat" in text


def test_deck_refuses_a_wrong_band():
    with pytest.raises(duty.DutyError):
        duty.deck("h.sp", "n.sp", 16, 0.28, VDD, 2e-12, 20e-9, "x.dat")


# ---------------------------------------------------------------- mismatch

NETLIST = """* cells
.subckt other A B
NX1 A B 0 0 nmos_rvt l=20n nfin=4
.ends other
.subckt outbuf VDD VSS OSC_O CLKOUT
NP1 N1 OSC_O VDD VDD pmos_rvt l=20n nfin=1
NN1 N1 OSC_O VSS VSS nmos_slvt l=100n nfin=16
R1  N1 VSS 1k
.ends outbuf
"""


def shifts(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_mismatch_draws_each_device_at_its_own_sigma():
    text = duty.mismatched(NETLIST, "outbuf", seed=3)
    generator = np.random.default_rng(3)
    expected = [generator.normal(0, 12e-3 / math.sqrt(1)), generator.normal(0, 12e-3 / math.sqrt(16))]
    assert shifts(text) == pytest.approx(expected, rel=1e-5)
    untouched = NETLIST.split(".subckt outbuf")[0]
    assert text.startswith(untouched) and "NX1 A B 0 0 nmos_rvt l=20n nfin=4\n" in text
    assert "R1  N1 VSS 1k" in text and text.rstrip().endswith(".ends outbuf")


def test_mismatch_repeats_with_its_seed_and_moves_with_another():
    assert duty.mismatched(NETLIST, "outbuf", 1) == duty.mismatched(NETLIST, "outbuf", 1)
    assert shifts(duty.mismatched(NETLIST, "outbuf", 1)) != shifts(duty.mismatched(NETLIST, "outbuf", 2))


def test_mismatch_sigma_scales_with_the_root_of_fins():
    draws = np.array([shifts(duty.mismatched(NETLIST, "outbuf", seed)) for seed in range(400)])
    assert np.std(draws[:, 0]) == pytest.approx(12e-3, rel=0.15)
    assert np.std(draws[:, 1]) == pytest.approx(3e-3, rel=0.15)


def test_mismatch_fails_without_the_cell():
    with pytest.raises(duty.DutyError, match="no subcircuit"):
        duty.mismatched(NETLIST, "nocell", 1)


def test_mismatch_fails_on_a_device_without_fins():
    garbled = NETLIST.replace("l=20n nfin=1", "l=20n")
    with pytest.raises(duty.DutyError, match="fin count"):
        duty.mismatched(garbled, "outbuf", 1)


def test_mismatch_refuses_a_second_draw():
    twice = duty.mismatched(NETLIST, "outbuf", 1)
    with pytest.raises(duty.DutyError, match="already"):
        duty.mismatched(twice, "outbuf", 2)


# ---------------------------------------------------------------- bench plan

def duty_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("duty_bench", Path(__file__).resolve().parent.parent / "benches" / "duty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square_ring(frequency):
    """OSC_D at FREQUENCY and a 50% CLKOUT over a duty run, with the trim node at mid-rail."""
    time = np.arange(0, duty.RUN_TIME, 1 / frequency / 40)
    wave = np.where((time * frequency) % 1 < 0.5, VDD, 0.0)
    return time, {"v(osc_d)": wave, "v(clkout)": wave, f"v({duty.TRIM_NODE})": np.full(time.size, VDD / 2)}


# The 4 ns windows hold whole cycles at 6.0, 6.25 and 6.5 GHz, so the duty reads 50% exactly.
@pytest.mark.parametrize("first_ghz, runs", [(6.0, ["duty_6ghz"]), (6.25, ["duty_6ghz", "freq", "duty_6ghz_tuned"])])
def test_duty_run_first_then_tuned_after_a_miss(monkeypatch, first_ghz, runs):
    bench = duty_bench()
    asked = []

    def simulate(header, netlist, folder, name, band, vctrl, vdd, step, stop, preset):
        asked.append("freq" if name.startswith("freq") else name)
        return square_ring(first_ghz * 1e9 if len(asked) == 1 else 6.0e9)

    monkeypatch.setattr(bench, "simulate", simulate)
    notes = []
    result = bench.measure_target("h", "n", "f", "6ghz", (10, 0.296), 6.0e9, VDD, 2.5e-12, notes)
    assert asked == runs
    assert result["f_ghz"] == pytest.approx(first_ghz if len(runs) == 1 else 6.0, abs=0.01)
    assert result["duty_pct"] == pytest.approx(50, abs=1)


def test_duty_run_missing_twice_fails(monkeypatch):
    bench = duty_bench()
    calls = []

    def simulate(header, netlist, folder, name, band, vctrl, vdd, step, stop, preset):
        calls.append(name)
        return square_ring(6.0e9 if name.startswith("freq") else 6.5e9)

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(duty.DutyError, match="ran at 6.5"):
        bench.measure_target("h", "n", "f", "6ghz", (10, 0.296), 6.0e9, VDD, 2.5e-12, [])
