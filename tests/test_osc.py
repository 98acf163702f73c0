# ----------------------------------------------------------------------
# test_osc.py  edge and divider measurements of the oscillator bench
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import osc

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
