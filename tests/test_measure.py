# ----------------------------------------------------------------------
# test_measure.py  known-answer tests for the loop measurements
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luazi.measure import (crossings, cycle_counts, cycle_error, duty, lock_figures,  # noqa: E402
                           phase_errors, power_mw, read_wrdata, worst)

VDD       = 0.7
F_OUT     = 6.0e9
T_OUT     = 1.0 / F_OUT
T_REF     = 4.0e-9
NDIV      = 24
PS        = 1e-12
TIGHT     = 0.1 * PS


# ---------------------------------------------------------------- signals

def trapezoid(time, period, high, edge, delay=0.0):
    """Clock from 0 to VDD with linear edges; high time measured at mid-swing."""
    phase = np.mod(time - delay, period)
    corners_t = [0.0, edge, high, high + edge, period]
    corners_v = [0.0, VDD, VDD, 0.0, 0.0]
    return np.interp(phase, corners_t, corners_v)


def sine(time, delay):
    return 0.5 * VDD + 0.5 * VDD * np.sin(2 * np.pi * F_OUT * (time - delay))


def write_wrdata(path, columns, header=None):
    lines = [] if header is None else [" ".join(header)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- crossings

def test_sine_rise_and_fall_half_period_apart():
    time = np.arange(0.0, 2e-9, 1.3 * PS)
    delay = 37 * PS
    rises = crossings(time, sine(time, delay), 0.5 * VDD, "rise")
    falls = crossings(time, sine(time, delay), 0.5 * VDD, "fall")

    assert np.allclose(np.diff(rises), T_OUT, atol=TIGHT, rtol=0)
    assert rises[0] == pytest.approx(delay, abs=TIGHT)
    assert falls[0] == pytest.approx(delay + T_OUT / 2, abs=TIGHT)


def test_square_edges_cross_at_mid_swing():
    time = np.arange(0.0, 20e-9, 0.7 * PS)
    delay = 113 * PS
    value = trapezoid(time, T_REF, T_REF / 2, 20 * PS, delay)
    rises = crossings(time, value, 0.5 * VDD, "rise")
    falls = crossings(time, value, 0.5 * VDD, "fall")

    assert len(rises) == 5 and len(falls) == 5
    assert np.allclose(rises, delay + 10 * PS + T_REF * np.arange(5), atol=TIGHT, rtol=0)
    assert np.allclose(falls - rises, T_REF / 2, atol=TIGHT, rtol=0)


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_rejects_unknown_edge(edge):
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0], [0.0]),
    ([0.0, 0.0], [0.0, 1.0]),
])
def test_crossings_rejects_bad_waveform(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, "rise")


# ---------------------------------------------------------------- phase

def oscillator(count, shift):
    return np.arange(count) * T_OUT + shift


@pytest.mark.parametrize("shift", [30 * PS, -30 * PS])
def test_phase_error_sign(shift):
    samples = T_REF * np.arange(1, 20)
    errors = phase_errors(samples, oscillator(24 * 21, shift))
    assert np.allclose(errors, shift, atol=1e-3 * PS, rtol=0)


def test_phase_error_settles_to_offset():
    index = np.arange(24 * 120)
    offset, start, tau = 5 * PS, 40 * PS, 20e-9
    rises = index * T_OUT + offset + start * np.exp(-index * T_OUT / tau)
    samples = T_REF * np.arange(1, 110)
    figures = lock_figures(phase_errors(samples, rises))

    assert figures["settled_mean_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["start_error_signed_ps"] == pytest.approx(40 * np.exp(-0.2), abs=1e-3)
    assert figures["phase_error_ps"] < 1e-3


# dyadic times, so that a sample exactly between two rises is a tie in floating point
def test_phase_error_tie_takes_the_later_rise():
    period = 2.0 ** -33
    rises = np.arange(64) * period
    samples = np.array([10.5, 20.5, 30.25]) * period
    errors = phase_errors(samples, rises)
    assert errors * 1e12 == pytest.approx(np.array([0.5, 0.5, -0.25]) * period * 1e12, abs=1e-9)


def test_phase_error_outside_record_raises():
    rises = oscillator(24 * 5, 30 * PS)
    with pytest.raises(ValueError, match="outside"):
        phase_errors([T_REF, 10 * T_REF], rises)
    with pytest.raises(ValueError, match="outside"):
        phase_errors([-T_REF], rises)


def test_phase_error_lost_edge_raises():
    rises = np.delete(oscillator(24 * 5, 30 * PS), 24)
    with pytest.raises(ValueError, match="period"):
        phase_errors([T_REF], rises)


# ---------------------------------------------------------------- lock

def ringing(start, count=150):
    cycle = np.arange(count)
    return (5 + start * (-0.7) ** cycle + 2 * (-1.0) ** cycle) * PS


@pytest.mark.parametrize("start, signed", [(60.0, 62.0), (-60.0, -58.0)])
def test_lock_figures_of_decaying_error(start, signed):
    figures = lock_figures(ringing(start))
    assert figures["settled_mean_ps"] == pytest.approx(5.0, abs=1e-6)
    assert figures["phase_error_ps"] == pytest.approx(2.0, abs=1e-6)
    assert figures["start_error_signed_ps"] == pytest.approx(signed, abs=1e-6)
    assert figures["start_error_ps"] == pytest.approx(abs(signed), abs=1e-6)


# one sample 3 ps off a flat tail: the figure is its distance from the tail's mean
@pytest.mark.parametrize("dip", [-3.0, 3.0])
def test_lock_figures_of_a_one_sided_excursion(dip):
    errors = np.full(150, 5.0)
    errors[120] += dip
    figures = lock_figures(errors * PS)
    assert figures["settled_mean_ps"] == pytest.approx(5.0 + dip / 50, abs=1e-9)
    assert figures["phase_error_ps"] == pytest.approx(3.0 * 49 / 50, abs=1e-9)


def test_lock_figures_rejects_short_or_nan():
    with pytest.raises(ValueError):
        lock_figures(ringing(60.0, count=50))
    errors = ringing(60.0)
    errors[70] = np.nan
    with pytest.raises(ValueError):
        lock_figures(errors)


# ---------------------------------------------------------------- count

def counted_oscillator(cycles, window=32, refs=40):
    period = window * T_REF / cycles
    return np.arange(int(refs * T_REF / period) + 10) * period + 0.3 * period


@pytest.mark.parametrize("extra", [0, 1, -1])
def test_cycle_error_counts_one_cycle(extra):
    refs = T_REF * np.arange(41)
    rises = counted_oscillator(32 * NDIV + extra)
    assert cycle_error(rises, refs, NDIV) == (abs(extra), extra)


def test_cycle_error_window_is_half_open():
    refs = T_REF * np.arange(41)
    rises = (refs[:, None] + np.arange(NDIV) * (T_REF / NDIV)).ravel()
    assert cycle_error(rises, refs, NDIV) == (0, 0)
    assert cycle_error(rises, refs, NDIV, window=8) == (0, 0)


def test_cycle_error_rejects_bad_arguments():
    refs = T_REF * np.arange(41)
    rises = counted_oscillator(32 * NDIV)
    for ndiv in (0, -24, 24.0, 2.5, True):
        with pytest.raises(ValueError):
            cycle_error(rises, refs, ndiv)
    with pytest.raises(ValueError):
        cycle_error(rises, refs[:32], NDIV)


def test_cycle_error_missing_edge_at_either_end_of_the_window():
    refs = T_REF * np.arange(41)
    rises = (refs[:, None] + (np.arange(NDIV) + 0.5) * (T_REF / NDIV)).ravel()
    first = np.delete(rises, 8 * NDIV)
    last = np.delete(rises, 40 * NDIV - 1)
    before = np.delete(rises, 8 * NDIV - 1)
    assert cycle_error(first, refs, NDIV) == (1, -1)
    assert cycle_error(last, refs, NDIV) == (1, -1)
    assert cycle_error(before, refs, NDIV) == (0, 0)


def test_cycle_counts_missing_and_extra_edges():
    refs = T_REF * np.arange(5) + 0.5 * T_OUT
    rises = np.arange(4 * NDIV + 2) * T_OUT
    assert list(cycle_counts(rises, refs)) == [NDIV] * 4
    assert list(cycle_counts(np.delete(rises, 2 * NDIV + 5), refs)) == [NDIV, NDIV, NDIV - 1, NDIV]
    extra = np.sort(np.append(rises, 3.5 * T_REF + 0.3 * T_OUT))
    assert list(cycle_counts(extra, refs)) == [NDIV, NDIV, NDIV, NDIV + 1]


def test_cycle_counts_rise_on_a_reference_instant_opens_its_interval():
    rises = np.arange(4 * NDIV + 2) * T_OUT
    refs = np.array([rises[0], rises[NDIV], rises[2 * NDIV] + 0.5 * T_OUT, rises[3 * NDIV] + 0.5 * T_OUT])
    assert list(cycle_counts(rises, refs)) == [NDIV, NDIV + 1, NDIV]
    refs = np.array([rises[0] + 0.5 * T_OUT, rises[NDIV], rises[2 * NDIV] + 0.5 * T_OUT])
    assert list(cycle_counts(rises, refs)) == [NDIV - 1, NDIV + 1]


def test_cycle_counts_record_must_span_the_intervals():
    rises = np.arange(4 * NDIV + 2) * T_OUT
    refs = T_REF * np.arange(5) + 0.5 * T_OUT
    with pytest.raises(ValueError, match="span"):
        cycle_counts(rises[1:], refs - T_OUT)
    with pytest.raises(ValueError, match="span"):
        cycle_counts(rises[:-3], refs)
    with pytest.raises(ValueError):
        cycle_counts(rises, refs[::-1])
    with pytest.raises(ValueError):
        cycle_counts(np.append(rises[:-1], np.nan), refs)


# ---------------------------------------------------------------- duty

@pytest.mark.parametrize("high, expected", [(0.4, 40.0), (0.6, 60.0)])
def test_duty_of_unequal_square(high, expected):
    time = np.arange(0.0, 2e-9, 0.9 * PS)
    value = trapezoid(time, T_OUT, high * T_OUT, 20 * PS, 17 * PS)
    assert duty(time, value, 0.5 * VDD, 100 * PS, 1.9e-9) == pytest.approx(expected, abs=0.1)


def test_duty_needs_three_cycles():
    time = np.arange(0.0, 2e-9, 0.9 * PS)
    value = trapezoid(time, T_OUT, 0.5 * T_OUT, 20 * PS)
    with pytest.raises(ValueError, match="3 whole cycles"):
        duty(time, value, 0.5 * VDD, 0.0, 2.5 * T_OUT)


# ---------------------------------------------------------------- power

def test_power_of_constant_current():
    time = np.linspace(0.0, 1e-9, 11)
    current = np.full(time.size, -1.5e-3)
    assert power_mw(time, current, VDD, 0.0, 1e-9) == pytest.approx(1.05, rel=1e-9)


def test_power_of_ramp_is_time_weighted():
    time = 2e-9 * np.geomspace(1e-3, 1.0, 60)
    current = -2e-3 * time / 2e-9
    assert power_mw(time, current, VDD, 0.5e-9, 1.5e-9) == pytest.approx(0.7, rel=1e-9)


def test_power_window_must_lie_in_record():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.full(3, -1e-3)
    with pytest.raises(ValueError, match="outside"):
        power_mw(time, current, VDD, 0.0, 3e-9)
    with pytest.raises(ValueError, match="fewer than 2"):
        power_mw(time, current, VDD, 0.2e-9, 0.8e-9)


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("values, expected", [
    ({"tt": 3.0, "ss": -5.0, "ff": 4.0}, ("ss", -5.0)),
    ({"ff": 4.0, "ss": -5.0, "tt": 3.0}, ("ss", -5.0)),
    ({"tt": 1.0, "ff": 2.0}, ("ff", 2.0)),
    ({"ff": 2.0, "tt": 1.0}, ("ff", 2.0)),
    ({"a": 2.0, "b": -2.0}, ("a", 2.0)),
    ({"b": -2.0, "a": 2.0}, ("b", -2.0)),
])
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "1.0"}])
def test_worst_rejects_bad_values(values):
    with pytest.raises(ValueError):
        worst(values)


# ---------------------------------------------------------------- reader

NAMES = ["v(ref)", "v(out)", "i(vvdd)"]


def good_columns():
    time = np.arange(6) * 1e-12
    return [time, time * 1e9, time, -time * 1e9, time, np.full(6, -1e-3)]


def test_read_wrdata_pairs(tmp_path):
    path = write_wrdata(tmp_path / "loop.txt", good_columns())
    time, vectors = read_wrdata(path, NAMES)
    assert np.allclose(time, np.arange(6) * 1e-12, rtol=1e-8, atol=0)
    assert list(vectors) == NAMES
    assert vectors["v(out)"][5] == pytest.approx(-5e-3)
    assert np.all(vectors["i(vvdd)"] == -1e-3)


def test_read_wrdata_with_header(tmp_path):
    header = ["time", "v(ref)", "time", "v(out)", "time", "i(vvdd)"]
    path = write_wrdata(tmp_path / "loop.txt", good_columns(), header)
    time, vectors = read_wrdata(path, NAMES)
    assert time.size == 6 and vectors["v(ref)"][1] == pytest.approx(1e-3)
    with pytest.raises(ValueError, match="header"):
        read_wrdata(path, ["v(out)", "v(ref)", "i(vvdd)"])


def garble(text):
    return text.replace("e-03", "e-O3", 1)


def garble_late(text):
    lines = text.splitlines()
    lines[4] = lines[4].replace("e-12", "x-12", 1)
    return "\n".join(lines) + "\n"


def truncate(text):
    return text[: text.rfind("  ")] + "\n"


def disagree(text):
    lines = text.splitlines()
    tokens = lines[3].split()
    tokens[2] = "9.99999999e-12"
    lines[3] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def backwards(text):
    lines = text.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("spoil, message", [
    (garble, "line 1: .* not a number"),
    (garble_late, "line 5: .* not a number"),
    (truncate, "columns"),
    (disagree, "disagrees"),
    (backwards, "line 4: time 2e-12 goes back from 3e-12"),
    (lambda text: "", "no data"),
    (lambda text: "\n\n", "no data"),
    (lambda text: text.replace("0.00000000e+00", "\x00\x01\x02", 1), "not a number"),
    (lambda text: text.replace("-1.00000000e-03", "nan", 1), "finite"),
])
def test_read_wrdata_rejects_bad_file(tmp_path, spoil, message):
    path = write_wrdata(tmp_path / "loop.txt", good_columns())
    path.write_text(spoil(path.read_text()))
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, NAMES)


def test_read_wrdata_merges_one_printed_time(tmp_path):
    # ngspice prints three points of one instant at a breakpoint; the last stands
    time = np.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0]) * 1e-12
    out = np.array([0.0, 1.0, 2.0, 2.5, 2.25, 3.0]) * 1e-3
    columns = [time, out, time, -out, time, np.full(6, -1e-3)]
    read_time, vectors = read_wrdata(write_wrdata(tmp_path / "loop.txt", columns), NAMES)
    assert np.allclose(read_time, np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12, rtol=1e-8, atol=0)
    assert np.allclose(vectors["v(ref)"], np.array([0.0, 1.0, 2.25, 3.0]) * 1e-3, rtol=1e-8, atol=0)
    assert np.allclose(vectors["v(out)"], -vectors["v(ref)"], rtol=1e-8, atol=0)
    assert vectors["i(vvdd)"].size == 4


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_read_wrdata_wrong_vector_count(tmp_path):
    path = write_wrdata(tmp_path / "loop.txt", good_columns())
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, NAMES[:2])
