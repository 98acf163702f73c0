# ----------------------------------------------------------------------
# test_osc.py  edge and divider measurements of the oscillator bench
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from luazi import osc

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7


def sine(frequency, cycles=30, points_per_cycle=64, phase=0.3):
    time = np.arange(int(cycles * points_per_cycle)) / (frequency * points_per_cycle)
    return time, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * time + phase)


def square(frequency, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, VDD, 0.0)
    return time, value


# ---------------------------------------------------------------- known frequency

def test_sine_frequency():
    time, value = sine(6.0e9)
    edges = osc.rising_crossings(time, value, VDD / 2)
    assert osc.mean_frequency(edges) == pytest.approx(6.0e9, rel=1e-4)


def test_square_frequency():
    time, value = square(5.0e9, 6e-9)
    edges = osc.rising_crossings(time, value, VDD / 2)
    assert osc.mean_frequency(edges) == pytest.approx(5.0e9, rel=2e-3)


def test_rising_not_falling():
    time, value = sine(6.0e9, phase=0.0)
    edges = osc.rising_crossings(time, value, VDD / 2)
    slope = np.cos(2 * np.pi * 6.0e9 * edges)
    assert np.all(slope > 0.99)


# ---------------------------------------------------------------- divider

def edges_of(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


def test_divide_by_eight_passes():
    fast = edges_of(8e9, 80)
    slow = fast[3::8] + 20e-12
    assert osc.divides_exactly(fast, slow)
    assert list(osc.divider_counts(fast, slow)) == [8] * (len(slow) - 1)


def test_missing_fast_edge_flags():
    fast = np.delete(edges_of(8e9, 80), 30)
    slow = edges_of(8e9, 80)[3::8] + 20e-12
    assert not osc.divides_exactly(fast, slow)


def test_extra_slow_edge_flags():
    fast = edges_of(8e9, 80)
    slow = np.sort(np.append(fast[3::8] + 20e-12, fast[40] + 20e-12))
    assert not osc.divides_exactly(fast, slow)


def test_divide_by_four_flags():
    fast = edges_of(8e9, 80)
    assert not osc.divides_exactly(fast, fast[3::4] + 20e-12)


def test_waveform_check_on_square_pair():
    time, fast = square(8e9, 9e-9)
    _, slow = square(1e9, 9e-9, delay=30e-12)
    frequency, ok, enough = osc.measure_waveform(time, fast, slow, VDD, time[-1])
    assert frequency == pytest.approx(8e9, rel=2e-3)
    assert ok and enough
    _, wrong = square(2e9, 9e-9, delay=30e-12)
    assert not osc.measure_waveform(time, fast, wrong, VDD, time[-1])[1]


# ---------------------------------------------------------------- bad input

def test_flat_waveform_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(osc.OscError):
        osc.mean_frequency(osc.rising_crossings(time, np.zeros_like(time), VDD / 2))


def test_unequal_lengths_raise():
    with pytest.raises(osc.OscError):
        osc.rising_crossings(np.arange(5.0), np.arange(4.0), 1.0)


def test_nan_raises():
    time, value = sine(6e9)
    value[10] = np.nan
    with pytest.raises(osc.OscError):
        osc.rising_crossings(time, value, VDD / 2)


def test_truncated_run_raises():
    time, fast = square(8e9, 9e-9)
    _, slow = square(1e9, 9e-9)
    with pytest.raises(osc.OscError):
        osc.measure_waveform(time, fast, slow, VDD, 10e-9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(osc.OscError):
        osc.read_wrdata(tmp_path / "absent.dat", 2)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 nan?\n")
    with pytest.raises(osc.OscError):
        osc.read_wrdata(path, 2)


def test_short_row_raises(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12\n")
    with pytest.raises(osc.OscError):
        osc.read_wrdata(path, 2)


def test_good_file_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n")
    time, (a, b) = osc.read_wrdata(path, 2)
    assert list(time) == [0.0, 1e-12] and list(b) == [0.2, 0.4]


# ---------------------------------------------------------------- band plan figures

def test_overlap_known_value():
    ranges = {0: (5.0, 5.6), 1: (5.4, 6.0)}
    assert osc.least_overlap(ranges) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    ranges = {0: (5.0, 5.3), 1: (5.4, 6.0)}
    assert osc.least_overlap(ranges) == pytest.approx(-25.0)


def test_overlap_picks_worst_either_order():
    low_worst = {0: (5.0, 5.45), 1: (5.4, 6.3), 2: (6.0, 7.0)}
    assert osc.least_overlap(low_worst) == pytest.approx(100 * 0.05 / 0.4)
    high_worst = {0: (5.0, 5.8), 1: (5.4, 6.3), 2: (6.25, 7.0)}
    assert osc.least_overlap(high_worst) == pytest.approx(100 * 0.05 / 0.85)


def test_overlap_ignores_pairs_outside_window():
    ranges = {0: (3.0, 3.1), 1: (3.5, 3.6), 2: (5.0, 5.6), 3: (5.4, 6.0)}
    assert osc.least_overlap(ranges) == pytest.approx(50.0)


def test_overlap_without_window_pair_raises():
    with pytest.raises(osc.OscError):
        osc.least_overlap({0: (3.0, 3.5), 1: (3.4, 4.0)})


def test_overlap_reversed_bands_raise():
    with pytest.raises(osc.OscError):
        osc.least_overlap({0: (5.5, 6.0), 1: (5.2, 5.8)})


def test_band_ranges_and_missing_point():
    table = {(0, 0.15): (5.0e9, True), (0, 0.5): (5.8e9, True)}
    assert osc.band_ranges(table, [0], (0.15, 0.5)) == {0: (5.0, 5.8)}
    with pytest.raises(osc.OscError):
        osc.band_ranges(table, [0, 1], (0.15, 0.5))


def test_gain_per_volt_sign_and_scale():
    assert osc.gain_per_volt(5.5e9, 6.0e9, 6.5e9, 0.15, 0.5) == pytest.approx(1.0 / 0.35 / 6.0)
    assert osc.gain_per_volt(6.5e9, 6.0e9, 5.5e9, 0.15, 0.5) < 0


# ---------------------------------------------------------------- ngspice failures

def test_deck_with_unknown_subcircuit_raises(tmp_path):
    text = "* broken deck\nX1 a 0 nosuchcell\n.control\ntran 1p 10p\n.endc\n.end\n"
    with pytest.raises(osc.OscError):
        osc.run_deck(text, tmp_path, "broken", stop_time=10e-12, timeout=60)


def test_deck_that_never_reports_its_last_time_point_raises(tmp_path):
    text = "* no transient\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(osc.OscError):
        osc.run_deck(text, tmp_path, "silent", stop_time=1e-9, timeout=60)


def divided_pair(periods, fast=8e9, step=1e-12):
    """OSC_D square at FAST and a PRE square whose rising edges are spaced by PERIODS fast cycles."""
    stop = (sum(periods) + 8) / fast
    time = np.arange(0.0, stop, step)
    osc_d = np.where((time * fast + 0.25) % 1.0 < 0.5, VDD, 0.0)
    edges = 0.5 / fast + 20e-12 + np.cumsum([0] + list(periods)) / fast
    pre = np.zeros_like(time)
    for start, end in zip(edges, edges[1:]):
        pre[(time >= start) & (time < start + (end - start) / 2)] = VDD
    return time, osc_d, pre


def test_short_period_at_start_up_is_allowed():
    time, osc_d, pre = divided_pair([4, 4, 8, 8, 8, 8, 8, 8])
    assert osc.measure_waveform(time, osc_d, pre, VDD, time[-1])[1]


def test_short_period_after_start_up_flags():
    time, osc_d, pre = divided_pair([8, 8, 8, 4, 8, 8, 8])
    assert not osc.measure_waveform(time, osc_d, pre, VDD, time[-1])[1]


# ---------------------------------------------------------------- frequency-only runs

def test_frequency_only_known_answer():
    time, value = square(6e9, 5e-9)
    frequency, enough = osc.measure_frequency(time, value, VDD, time[-1])
    assert frequency == pytest.approx(6e9, rel=2e-3)
    assert enough


def test_frequency_only_asks_for_a_longer_run():
    time, value = square(6e9, 2e-9)
    frequency, enough = osc.measure_frequency(time, value, VDD, time[-1])
    assert frequency == pytest.approx(6e9, rel=5e-3)
    assert not enough


def test_frequency_only_truncated_or_flat_raises():
    time, value = square(6e9, 5e-9)
    with pytest.raises(osc.OscError, match="short of"):
        osc.measure_frequency(time, value, VDD, 6e-9)
    with pytest.raises(osc.OscError, match="no oscillation"):
        osc.measure_frequency(time, np.zeros_like(time), VDD, time[-1])


# ---------------------------------------------------------------- sweep seeding

def sweep_with(tmp_path, results):
    for name in ("header.sp", "cells.sp"):
        (tmp_path / name).write_text("* empty\n")
    sweep = osc.Sweep(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "osc", VDD)
    sweep.results.update(results)
    return sweep


def test_step_seeded_from_slowest_faster_point(tmp_path):
    sweep = sweep_with(tmp_path, {(5, 0.5): (6.0e9, True), (6, 0.5): (6.6e9, True), (4, 0.5): (5.4e9, True)})
    upper, lower = sweep._bounds(5, 0.15)
    assert upper == pytest.approx(6.0e9)
    assert lower == pytest.approx(6.0e9 / osc.BAND_RATIO)


def test_step_seeded_from_nearest_slower_band(tmp_path):
    sweep = sweep_with(tmp_path, {(8, 0.325): (5.6e9, None)})
    upper, _ = sweep._bounds(12, 0.325)
    assert upper == pytest.approx(5.6e9 * osc.CODE_RATIO ** 4 * osc.BAND_RATIO)
    sweep = sweep_with(tmp_path, {(8, 0.325): (5.6e9, None), (12, 0.325): (8.0e9, None)})
    upper, lower = sweep._bounds(10, 0.325)
    assert upper == pytest.approx(8.0e9)
    sweep = sweep_with(tmp_path, {(4, 0.325): (4.0e9, None), (4, 0.3): (3.9e9, None)})
    _, lower = sweep._bounds(6, 0.325)
    assert lower == pytest.approx(4.0e9 * osc.CODE_RATIO ** 2 / osc.BAND_RATIO)


def test_sweep_rejects_bad_points_and_bounds(tmp_path):
    sweep = sweep_with(tmp_path, {(5, 0.5): (6.0e9, True)})
    with pytest.raises(osc.OscError):
        sweep.measure(16, 0.5)
    with pytest.raises(osc.OscError):
        sweep.measure(3, 0.9)
    with pytest.raises(osc.OscError, match="not a range"):
        sweep.measure(3, 0.3, bounds=(5e9, 6e9))
    assert sweep.measure(5, 0.5) == (6.0e9, True)


def test_sweep_needs_its_files(tmp_path):
    with pytest.raises(osc.OscError, match="does not exist"):
        osc.Sweep(tmp_path / "none.sp", tmp_path / "none.sp", tmp_path, VDD)


# ---------------------------------------------------------------- bench plan

def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class TableSweep:
    """A sweep that answers from a table of f(band, vctrl) in GHz and logs what was asked."""

    def __init__(self, table):
        self.table = table
        self.results = {}
        self.asked = []

    def measure(self, band, vctrl, prescaler=True, bounds=None):
        self.asked.append((band, vctrl))
        self.results[(band, vctrl)] = (self.table(band, vctrl) * 1e9, True if prescaler else None)
        return self.results[(band, vctrl)]

    def frequency(self, band, vctrl, bounds=None):
        return self.measure(band, vctrl, prescaler=False, bounds=bounds)[0]


def linear_bands(band, vctrl):
    return 3.0 * 1.1 ** band * (1 + 0.8 * (vctrl - 0.15))


def test_window_bands_known_answer():
    plan = bench("osc")
    sweep = TableSweep(linear_bands)
    for band in range(16):
        sweep.measure(band, plan.HIGH)
    sweep.frequency(0, plan.LOW)
    inside = plan.window_bands(sweep)
    highs = [b for b in range(16) if linear_bands(b, 0.5) >= 5.0]
    lows = [b for b in range(16) if linear_bands(b, 0.15) <= 7.0]
    assert inside == [b for b in highs if b in lows]
    assert (max(inside) + 1, plan.LOW) in sweep.results
    assert (max(inside) + 2, plan.LOW) not in sweep.results


def test_window_bands_none_reaching_raises():
    plan = bench("osc")
    sweep = TableSweep(lambda band, vctrl: 2.0 + 0.01 * band)
    for band in range(16):
        sweep.measure(band, plan.HIGH)
    sweep.frequency(0, plan.LOW)
    with pytest.raises(osc.OscError, match="no band reaches"):
        plan.window_bands(sweep)


def test_frequency_only_skips_the_settle_cycles_asked_for():
    # 6.3 GHz for the first 10 cycles, then 6.0 GHz: four cycles of start-up
    # read a mix, twenty read the settled frequency alone
    step = 0.5e-12
    fast, slow = 1 / 6.3e9, 1 / 6.0e9
    edges = np.concatenate([np.arange(10) * fast, 10 * fast + np.arange(40) * slow])
    time = np.arange(0, edges[-1] + slow, step)
    phase = np.searchsorted(edges, time, side="right") - 1
    start = edges[np.clip(phase, 0, edges.size - 1)]
    period = np.where(phase < 10, fast, slow)
    value = np.where((time - start) < period / 2, VDD, 0.0)
    early, _ = osc.measure_frequency(time, value, VDD, time[-1])
    late, enough = osc.measure_frequency(time, value, VDD, time[-1], settle=20)
    assert late == pytest.approx(6.0e9, rel=2e-3)
    assert early > 6.05e9
    assert enough


@pytest.mark.parametrize("settle", [0, -3, 2.5, True])
def test_frequency_only_refuses_a_bad_settle(settle):
    time, value = square(6e9, 5e-9)
    with pytest.raises(osc.OscError, match="settle"):
        osc.measure_frequency(time, value, VDD, time[-1], settle=settle)


def test_frequency_only_short_run_asks_for_a_longer_one():
    # a run sized for a faster ring holds fewer edges than the settle cycles:
    # it gives the frequency of the edges there are and asks for more
    time, value = square(6e9, 2.5e-9)
    frequency, enough = osc.measure_frequency(time, value, VDD, time[-1], settle=20)
    assert frequency == pytest.approx(6e9, rel=5e-3)
    assert not enough


def test_centre_gain_known_answer():
    plan = bench("osc")
    sweep = TableSweep(linear_bands)
    for band in range(16):
        for vctrl in plan.CURVE_VCTRL:
            sweep.frequency(band, vctrl)
    centre, vctrl, gain = plan.centre_gain(sweep.results)
    middles = {band: (linear_bands(band, 0.15) + linear_bands(band, 0.5)) / 2 for band in range(16)}
    assert centre == min(middles, key=lambda band: abs(middles[band] - 6.0))
    assert gain == pytest.approx(0.8 / (1 + 0.8 * 0.175), abs=1e-6)
    assert vctrl == min((0.15, 0.325, 0.5), key=lambda v: abs(linear_bands(centre, v) - 6.0))


def test_centre_gain_picks_nearest_from_either_side():
    plan = bench("osc")
    for middles, expected in (((5.8, 6.3), 1), ((5.7, 6.2), 2)):
        table = {}
        for band, middle in enumerate(middles, start=1):
            for vctrl, shift in ((0.15, -0.2), (0.325, 0.0), (0.5, 0.2)):
                table[(band, vctrl)] = ((middle + shift) * 1e9, None)
        centre, vctrl, gain = plan.centre_gain(table)
        assert centre == expected
        assert gain == pytest.approx(0.4 / 0.35 / middles[expected - 1], abs=1e-9)


def test_centre_gain_without_middle_points_raises():
    plan = bench("osc")
    table = {(0, 0.15): (5.0e9, True), (0, 0.5): (7.0e9, True)}
    with pytest.raises(osc.OscError, match="no band was run"):
        plan.centre_gain(table)
