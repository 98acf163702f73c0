# ----------------------------------------------------------------------
# test_servo.py  balance search, slope at lock and seed span
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from luazi import detector, model, servo
from test_model import delayed_loop_by_hand, synthetic_fit, GAIN

MV, PS = 1e-3, 1e-12


def linear_die(balance_code, step_mv=2.0):
    """Lock point less threshold (V): zero at BALANCE_CODE, falling STEP_MV a code."""
    return lambda code: (balance_code - code) * step_mv * MV


# ---------------------------------------------------------------- search
@pytest.mark.parametrize("balance", [3.4, 25.3, 127.6, 128.2, 200.7, 251.5])
def test_search_finds_the_code_nearest_balance(balance):
    found = servo.search(linear_die(balance))
    assert found.code == round(balance)
    assert not found.railed
    assert found.steps <= 10


def test_search_with_a_good_guess_takes_few_probes():
    found = servo.search(linear_die(141.3), start=128, step_guess_v=1.9 * MV)
    assert found.code == 141
    assert found.steps <= 4


def test_search_reads_only_the_sign_for_its_bracket():
    # a die with a gap of 12 mV at code 64 and a flat half code at 65
    def die(code):
        value = (70.4 - code) * 1.5 * MV
        return value + (12 * MV if code < 64 else 0.0)
    found = servo.search(die)
    assert found.code == 70
    values = dict(found.probes)
    assert values[70] > 0 and values[71] <= 0


def test_search_sign_follows_the_comparator():
    # Lock point above the threshold must move the code up: a die balanced
    # at 30 read with the sign swapped would rail at 0.
    found = servo.search(linear_die(200))
    assert found.code == 200
    swapped = servo.search(lambda code: -linear_die(200)(code))
    assert swapped.railed and swapped.code in (0, 255)


def test_search_rails_high_and_low():
    high = servo.search(linear_die(300.0))
    low = servo.search(linear_die(-40.0))
    assert (high.code, high.railed) == (255, True)
    assert (low.code, low.railed) == (0, True)
    assert dict(high.probes)[255] > 0
    assert dict(low.probes)[0] <= 0


def test_search_rails_on_a_dead_trim():
    found = servo.search(lambda code: -1.8 * MV)
    assert (found.code, found.railed) == (0, True)


def test_search_ends_on_a_sign_change_of_a_die_that_is_not_monotonic():
    # A DAC whose sign turns every 8 codes still leaves the search on a
    # neighbouring up and down pair, where a servo would dither too.
    found = servo.search(lambda code: (1 if (code // 8) % 2 else -1) * MV, start=100)
    values = dict(found.probes)
    assert not found.railed
    low = found.code if values[found.code] > 0 else found.code - 1
    assert values[low] > 0 >= values[low + 1]


@pytest.mark.parametrize("bad", [float("nan"), None, "1.0", True])
def test_search_refuses_a_garbled_probe(bad):
    with pytest.raises(servo.ServoError):
        servo.search(lambda code: bad)


@pytest.mark.parametrize("start", [-1, 256, 12.5, True])
def test_search_refuses_a_bad_start(start):
    with pytest.raises(servo.ServoError):
        servo.search(linear_die(100), start=start)


# ---------------------------------------------------------------- lock point
def test_lock_offset_known():
    per_volt = -18.8e-15 / MV          # C per V, the charge falling as VS rises
    held, balance, threshold = 2 * MV, -3 * MV, 1 * MV
    charge = per_volt * (held - balance)
    assert servo.lock_offset(held, charge, threshold, per_volt) / MV == pytest.approx(-4.0, abs=1e-9)


def test_lock_offset_above_the_threshold_is_positive():
    per_volt = -18.8e-15 / MV
    charge = per_volt * (0.0 - 6 * MV)
    assert servo.lock_offset(0.0, charge, 1 * MV, per_volt) / MV == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("args", [(0.0, 0.0, 0.0, 18.8e-12), (float("nan"), 0.0, 0.0, -18.8e-12),
                                  (0.0, None, 0.0, -18.8e-12), (0.0, 0.0, 0.0, 0.0)])
def test_lock_offset_refuses_bad_input(args):
    with pytest.raises(servo.ServoError):
        servo.lock_offset(*args)


# ---------------------------------------------------------------- slope
def test_slope_of_a_line():
    shift = np.arange(4) * 1.0 * PS + 90 * PS
    held = (shift - 91.5 * PS) * 5.0 * MV / PS
    assert servo.line_slope(shift, held) * PS / MV == pytest.approx(5.0, abs=1e-6)


def test_slope_at_the_lock_point_of_a_sine():
    amplitude, frequency = 286 * MV, 6e9
    peak = amplitude * 2 * math.pi * frequency * PS / MV
    shift = (np.arange(4) - 1.5) * PS
    held = amplitude * np.sin(2 * math.pi * frequency * shift)
    assert servo.line_slope(shift, held) * PS / MV == pytest.approx(peak, abs=0.005 * peak)
    # a lock point further up the wave has less slope, as sqrt(1 - (v/A)^2)
    centre = 20 * PS
    level = amplitude * math.sin(2 * math.pi * frequency * centre)
    held = amplitude * np.sin(2 * math.pi * frequency * (shift + centre))
    expected = peak * math.sqrt(1 - (level / amplitude) ** 2)
    assert servo.line_slope(shift + centre, held) * PS / MV == pytest.approx(expected, abs=0.005 * peak)


def test_slope_refuses_a_falling_edge_and_garbled_records():
    shift = np.arange(4) * PS
    held = (shift - 1.5 * PS) * 5 * MV / PS
    with pytest.raises(servo.ServoError):
        servo.line_slope(shift, -held)
    with pytest.raises(servo.ServoError):
        servo.line_slope(shift, np.where(held > 0, np.nan, held))
    with pytest.raises(servo.ServoError):
        servo.line_slope(shift[:2], held[:2])
    with pytest.raises(servo.ServoError):
        servo.line_slope(np.zeros(4), held)


def test_lock_shift_follows_the_window_line():
    window = servo.window_figures(128, window_cycles())
    assert servo.lock_shift(window, 2.5 * MV) / PS == pytest.approx(93.5, abs=1e-9)
    assert servo.lock_shift(window, 42.5 * MV) / PS == pytest.approx(101.5, abs=1e-9)


# ---------------------------------------------------------------- placement and window
def test_rising_crossing_of_a_sine():
    period = 1 / servo.OSC_HZ
    shift = np.arange(12) * period / 12
    held = 0.12 * np.sin(2 * math.pi * (shift - 50 * PS) / period)
    crossing, slope = servo.rising_crossing(shift, held)
    assert crossing / PS == pytest.approx(50.0, abs=1.0)
    assert slope * PS / MV == pytest.approx(0.12 * 2 * math.pi / (period / PS) / MV, rel=0.1)


def test_rising_crossing_refuses_two_crossings_or_none():
    period = 1 / servo.OSC_HZ
    shift = np.arange(12) * period / 12
    with pytest.raises(servo.ServoError):
        servo.rising_crossing(shift, np.sin(4 * math.pi * shift / period))
    with pytest.raises(servo.ServoError):
        servo.rising_crossing(shift, np.full(12, 0.01))


def window_cycles(threshold_mv=2.0, balance_mv=-6.0, per_mv=-18.8e-15):
    shift = 90 * PS + np.arange(7) * PS
    held = (np.arange(7) - 3) * 5.0 * MV
    decided = (held > threshold_mv * MV).astype(int)
    charge = per_mv * (held / MV - balance_mv)
    return servo.Cycles(shift, held, decided, charge)


def test_window_figures_known():
    window = servo.window_figures(128, window_cycles())
    assert window.threshold_v / MV == pytest.approx(2.5, abs=1e-9)
    assert window.resolution_v / MV == pytest.approx(5.0, abs=1e-9)
    assert window.balance_v / MV == pytest.approx(-6.0, abs=1e-9)
    assert window.charge_per_v * MV / 1e-15 == pytest.approx(-18.8, abs=1e-9)
    assert window.slope_v_per_s * PS / MV == pytest.approx(5.0, abs=1e-9)
    assert window.shift_at(2.5 * MV) / PS == pytest.approx(93.5, abs=1e-9)


def test_window_refuses_a_pump_of_the_wrong_sign_and_an_unbracketed_threshold():
    with pytest.raises(servo.ServoError):
        servo.window_figures(128, window_cycles(per_mv=18.8e-15))
    with pytest.raises(servo.ServoError):
        servo.window_figures(128, window_cycles(threshold_mv=40))


def test_recentre_moves_the_window_toward_the_threshold():
    assert servo.recentre(window_cycles()) is None
    up, slope = servo.recentre(window_cycles(threshold_mv=40))
    down, _ = servo.recentre(window_cycles(threshold_mv=-40))
    # the window spans 30 mV at 5 mV/ps about 93 ps, so it moves 30 mV (6 ps)
    assert up / PS == pytest.approx(99.0, abs=1e-6)
    assert down / PS == pytest.approx(87.0, abs=1e-6)
    assert slope * PS / MV == pytest.approx(5.0, abs=1e-6)


def synthetic_record(shifts, held_mv, charge_fc, comp, vdd=0.7):
    """A waveform record of the deck's signals, one sampling instant a shift."""
    time = np.linspace(0, servo.FIRST + (len(shifts) + 0.2) * servo.PERIOD + 0.1e-9, 200001)
    instants = [servo.FIRST + k * servo.PERIOD + shift for k, shift in enumerate(shifts)]
    sck = np.full(time.size, vdd)
    vs = np.full(time.size, 0.35)
    comp_wave = np.zeros(time.size)
    current = np.zeros(time.size)
    for k, instant in enumerate(instants):
        sck[(time >= instant) & (time < instant + servo.PERIOD / 2)] = 0.0
        vs[time >= instant] = 0.35 + held_mv[k] * MV
        comp_wave[time >= instant + 0.5e-9] = vdd * comp[k]
        pulse = (time >= instant + 0.3e-9) & (time < instant + 1.3e-9)
        current[pulse] = charge_fc[k] * 1e-15 / 1e-9
    data = {"v(sck)": sck, "v(vs)": vs, "v(vref)": np.full(time.size, 0.35), "v(comp)": comp_wave,
            "v(pulse)": np.zeros(time.size), "i(vsense)": current}
    return time, data


def test_read_cycles_known():
    shifts = [0.0, 5 * PS, 10 * PS]
    time, data = synthetic_record(shifts, [-3.0, 1.0, 4.0], [0.2, -0.05, -0.3], [0, 1, 1])
    cycles = servo.read_cycles(time, data, 0.7, shifts)
    assert np.allclose(cycles.held_v / MV, [-3.0, 1.0, 4.0], atol=1e-6)
    assert list(cycles.decided) == [0, 1, 1]
    assert np.allclose(cycles.charge_c / 1e-15, [0.2, -0.05, -0.3], atol=1e-3)
    assert np.allclose(cycles.sample_v / MV, [347.0, 351.0, 354.0], atol=1e-6)


def test_read_cycles_refuses_a_missing_cycle_or_wrong_shifts():
    shifts = [0.0, 5 * PS, 10 * PS]
    time, data = synthetic_record(shifts, [-3.0, 1.0, 4.0], [0.2, -0.05, -0.3], [0, 1, 1])
    with pytest.raises(servo.ServoError):
        servo.read_cycles(time, data, 0.7, shifts + [0.0])
    with pytest.raises(servo.ServoError):
        servo.read_cycles(time, data, 0.7, [0.0, 20 * PS, 10 * PS])


# ---------------------------------------------------------------- pump deck at a code
def test_pump_deck_at_sets_the_code(monkeypatch):
    text = servo.pump_deck_at("header.sp", "cells.sp", 0.33, 0.7, 150)
    assert [line.split() for line in text.split("\n") if line.startswith("Vocode")] == [["Vocode", "ocode", "0", "150"]]
    assert all(f"wrdata gm_{trim:02d}.dat" in text for trim in range(16))
    assert "dc vocode" not in text and text.rstrip().endswith(".endc\n.end")
    monkeypatch.setattr(detector, "pump_deck", lambda *args: "Xpump vip 0 vbn vbp\n.end\n")
    with pytest.raises(servo.ServoError):
        servo.pump_deck_at("header.sp", "cells.sp", 0.33, 0.7, 150)


def test_ofs_bits_refuse_a_bad_code():
    for bad in (-1, 256, 3.0, True):
        with pytest.raises(servo.ServoError):
            servo.ofs_bits(bad)


# ---------------------------------------------------------------- loop over the seeds
def test_charge_scale_known():
    assert servo.charge_scale(11e-6, 10e-6, 5.0e9, 4.0e9) == pytest.approx(1.375, abs=1e-12)
    for bad in ((0.0, 10e-6, 5e9, 4e9), (11e-6, 10e-6, float("nan"), 4e9), (11e-6, None, 5e9, 4e9)):
        with pytest.raises(servo.ServoError):
            servo.charge_scale(*bad)


def test_dynamics_scales_the_charge_slope():
    fit = synthetic_fit()
    base = model.dynamics(fit, 24, gain_target=64)
    doubled = model.dynamics(fit, 24, gain_target=64, charge_scale=2.0)
    f_band = 1 / 162e-12
    kd = 2 * 0.1e-3 * (8 + 5) / 16
    grid = np.logspace(5, 9, 40001)
    loop = delayed_loop_by_hand(grid, kd, GAIN * f_band / 6e9)
    closed = np.abs(loop / (1 + loop))
    k = int(np.argmax(closed < 1 / math.sqrt(2)))
    bandwidth = np.interp(1 / math.sqrt(2), closed[[k, k - 1]], grid[[k, k - 1]])
    assert doubled["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-4)
    assert 1.5 < doubled["bw_mhz"] / base["bw_mhz"] < 2.5
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.dynamics(fit, 24, gain_target=64, charge_scale=bad)


def loops(values):
    return {seed: {ndiv: {"bw_mhz": bw, "peaking_db": peaking} for ndiv, (bw, peaking) in by_n.items()}
            for seed, by_n in values}


def test_seed_span_both_orders():
    rows = [(1, {20: (12.0, 0.9), 24: (10.0, 0.8), 28: (8.5, 0.7)}),
            (2, {20: (13.5, 0.6), 24: (11.0, 1.2), 28: (7.5, 0.5)})]
    forward = servo.seed_span(loops(rows))
    backward = servo.seed_span(loops(list(reversed(rows))))
    assert forward == backward
    (low, low_seed, low_n), (high, high_seed, high_n), (peak, peak_seed, peak_n) = forward
    assert (low, low_seed, low_n) == (7.5, 2, 28)
    assert (high, high_seed, high_n) == (13.5, 2, 20)
    assert (peak, peak_seed, peak_n) == (1.2, 2, 24)
    swapped = servo.seed_span(loops([(1, {20: (7.0, 1.3)}), (2, {20: (14.5, 0.2)})]))
    assert (swapped[0][1], swapped[1][1], swapped[2][1]) == (1, 2, 1)


@pytest.mark.parametrize("garbled", [{}, {1: {}}, {1: {20: {"bw_mhz": 10.0}}},
                                     {1: {20: {"bw_mhz": float("nan"), "peaking_db": 0.5}}},
                                     {1: {20: {"bw_mhz": "ten", "peaking_db": 0.5}}},
                                     {1: {20: {"bw_mhz": -3.0, "peaking_db": 0.5}}}])
def test_seed_span_refuses_missing_or_garbled_figures(garbled):
    with pytest.raises(servo.ServoError):
        servo.seed_span(garbled)


def carry_die(balance_code, step_mv=0.75, carry_mv=0.04):
    """A die whose step at the major carry (127 to 128) is far under the mean step."""
    def die(code):
        steps = code * step_mv - (step_mv - carry_mv) * (code >= 128)
        return (balance_code * step_mv - (step_mv - carry_mv) * (balance_code >= 128) - steps) * MV
    return die


@pytest.mark.parametrize("balance, guess", [(122.6, None), (122.6, 0.75), (131.2, 0.75), (60.4, 0.9)])
def test_search_is_not_thrown_by_a_small_step_at_the_carry(balance, guess):
    found = servo.search(carry_die(balance), start=128, step_guess_v=guess and guess * MV)
    assert found.code == round(balance)
    assert found.steps <= (5 if guess else 9)


# ---------------------------------------------------------------- open-loop preset deck
def test_open_loop_deck_holds_the_pump_and_comparator_off(monkeypatch, tmp_path):
    from luazi import loop, ngspice

    decks = []

    def capture(text, *args, **kwargs):
        decks.append(text)
        raise ngspice.SimulationError("captured")

    monkeypatch.setattr(ngspice, "run", capture)
    with pytest.raises(ngspice.SimulationError):
        loop.open_loop("header.sp", "cells.sp", tmp_path, loop.Preset(band=5, trim=7, vctrl=0.33), {"tap1": 0.0},
                       "open0")
    line = [row.split() for row in decks[0].split("\n") if row.startswith("Xpll")][0]
    ports = "VDD VSS REF EN BAND3 BAND2 BAND1 BAND0 TRIM3 TRIM2 TRIM1 TRIM0 HOLD HSEL1 HSEL0 FUP FDN SSEN".split()
    assert line[1 + ports.index("SSEN")] == "0"
    assert line[1 + len(ports) + 2 + 8] == "0"          # CEN, after NUP, NDN and OFS7..OFS0
