# ----------------------------------------------------------------------
# test_model.py  fitted corner, stepped plant and loop figures
# ----------------------------------------------------------------------

import dataclasses
import json
import math

import control
import numpy as np
import pytest

from luazi import model, trim
from test_detector import characteristic

VL, VM, VH = 0.22, 0.34, 0.45
GAIN = 0.7                     # Kv/f0 per volt at VM
FC   = 1e15                    # coulombs to fC
FAST_PERIOD, UNIT = 100e-12, 15.5e-12


def vm_frequency(band):
    return 1 / (FAST_PERIOD + UNIT * (15 - band))


# The synthetic pump's DC curve: linear, 7.04 uA/V through 0.34 V, its gm at TRIM 8.
DC_GM = 0.44e-6 * 16


def synthetic_fit(**changes):
    shape = [[v, vm_frequency(10) * (1 + GAIN * (v - VM))] for v in (0.15, VL, VM, VH, 0.5)]
    tuning = {"vm_hz": {str(b): vm_frequency(b) for b in (0, 9, 10, 11, 15)},
              "curves": {"0": [[VM, vm_frequency(0)]], "9": [[VM, vm_frequency(9)]], "10": shape,
                         "11": [[VM, vm_frequency(11)]], "15": [[VM, vm_frequency(15)]]},
              "shape_band": "10", "picks": {}}
    pump = {"gm_s": [0.44e-6 * (8 + code) for code in range(16)], "balance_v": [0.34] * 16,
            "c1_v": [0.1, 0.6], "fup_a": [60e-6, 60e-6], "fdn_a": [60e-6, 60e-6],
            "nudge_v": [0.1, 0.6], "nudge_up_a": [4e-6, 2e-6], "nudge_down_a": [1e-6, 3e-6],
            "nudge_idle_a": [0.0, 0.0],
            "dc_vs_v": [0.05, 0.34, 0.65], "dc_current_a": [DC_GM * 0.29, 0.0, -DC_GM * 0.31]}
    values = dict(corner="tt", vdd=0.7, rscale=1.0, cscale=1.0,
                  detector=dataclasses.asdict(characteristic()), pump=pump,
                  ladder_v={"vl": VL, "vm": VM, "vh": VH}, hold_tau_s=80e-9, tuning=tuning,
                  lowpass_s=1e-12, logic_delay_s=50e-12, logic_switch_s=2e-12)
    values.update(changes)
    return model.CornerFit(**values)


def controls(**changes):
    values = dict(en=1, band=10, trim=8, hold=0, hsel=0, fup=0, fdn=0, ssen=0)
    values.update(changes)
    return model.Controls(**values)


def vctrl_for(fit, frequency, band=10):
    return VM + (frequency / fit.vm_frequency(band) - 1) / GAIN


# ---------------------------------------------------------------- fitted corner

def test_tuning_known():
    fit = synthetic_fit()
    assert fit.frequency(10, VM) == pytest.approx(vm_frequency(10))
    assert fit.frequency(10, 0.40) == pytest.approx(vm_frequency(10) * (1 + GAIN * 0.06), rel=1e-9)
    assert fit.frequency(12, VM) == pytest.approx(vm_frequency(12), rel=1e-9)
    assert fit.kv(10, 0.38) == pytest.approx(vm_frequency(10) * GAIN, rel=1e-6)
    assert fit.kv(10, 0.38, kv_scale=0.5) == pytest.approx(vm_frequency(10) * GAIN / 2, rel=1e-6)


def test_save_and_load(tmp_path):
    fit = synthetic_fit()
    fit.save(tmp_path / "fit.json")
    again = model.CornerFit.load(tmp_path / "fit.json")
    assert again.frequency(11, 0.3) == pytest.approx(fit.frequency(11, 0.3))
    assert again.characteristic().zero_offset_s * 1e12 == pytest.approx(fit.characteristic().zero_offset_s * 1e12,
                                                                        abs=1e-6)


def test_load_garbled(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{ not json")
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)
    with pytest.raises(model.ModelError):
        model.CornerFit.load(tmp_path / "missing.json")

    raw = dataclasses.asdict(synthetic_fit())
    del raw["hold_tau_s"]
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)

    raw = dataclasses.asdict(synthetic_fit())
    raw["ladder_v"]["vm"] = "high"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)

    raw = dataclasses.asdict(synthetic_fit())
    raw["tuning"]["curves"]["11"] = [[VM, "fast"]]
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)

    raw = dataclasses.asdict(synthetic_fit())
    raw["detector"]["charge_c"] = raw["detector"]["charge_c"][:-1]
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)

    raw = dataclasses.asdict(synthetic_fit())
    raw["tuning"]["curves"]["10"] = [[0.2, 6e9], [0.3, 5e9]]
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.CornerFit.load(path)


def test_fit_without_nudge_curves_fails(tmp_path):
    pump = dataclasses.asdict(synthetic_fit())["pump"]
    for name in ("nudge_v", "nudge_up_a", "nudge_down_a", "nudge_idle_a"):
        del pump[name]
    with pytest.raises(model.ModelError, match="no nudge curves"):
        synthetic_fit(pump=pump).check()

    raw = dataclasses.asdict(synthetic_fit())
    raw["pump"] = pump
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError, match="no nudge curves"):
        model.CornerFit.load(path)


@pytest.mark.parametrize("name, values", [
    ("nudge_up_a", [4e-6]),
    ("nudge_down_a", [1e-6, float("nan")]),
    ("nudge_up_a", [-4e-6, -2e-6]),
    ("nudge_v", [0.6, 0.1]),
    ("nudge_down_a", ["low", 3e-6]),
])
def test_garbled_nudge_curves_fail(name, values):
    pump = dataclasses.asdict(synthetic_fit())["pump"]
    pump[name] = values
    with pytest.raises(model.ModelError, match="nudge"):
        synthetic_fit(pump=pump).check()


def test_charge_scales_with_trim():
    fit = synthetic_fit()
    zero = fit.characteristic().zero_offset_s
    q8 = fit.charge(zero + 5e-12, 6e9, 8)
    assert q8 * FC == pytest.approx(0.5, abs=1e-6)
    assert fit.charge(zero + 5e-12, 6e9, 0) * FC == pytest.approx(0.25, abs=1e-6)
    assert fit.charge(zero + 5e-12, 6e9, 15) * FC == pytest.approx(0.5 * 23 / 16, abs=1e-6)
    assert fit.charge(zero - 5e-12, 6e9, 8) * FC == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("code", [-1, 16, 8.0])
def test_charge_needs_a_trim_code(code):
    fit = synthetic_fit()
    with pytest.raises(model.ModelError):
        fit.charge_slope(code)
    with pytest.raises(model.ModelError):
        fit.charge(0.0, 6e9, code)


def test_charge_saturates_and_wraps():
    fit = synthetic_fit()
    zero = fit.characteristic().zero_offset_s
    assert fit.charge(zero + 35e-12, 6e9, 8) * FC == pytest.approx(2.0, abs=1e-6)
    assert fit.charge(zero - 35e-12, 6e9, 8) * FC == pytest.approx(-2.0, abs=1e-6)
    # one whole oscillator period later reads the same
    assert fit.charge(zero + 5e-12 + 1 / 6e9, 6e9, 8) * FC == pytest.approx(0.5, abs=1e-6)
    # half a period away is the falling zero, at 5 GHz as at 6 GHz
    assert fit.charge(zero + 0.5 / 5e9 - 1e-13, 5e9, 8) == pytest.approx(0, abs=0.05e-15)


# ---------------------------------------------------------------- filter, exactly

def test_helper_current_step_matches_analytic():
    fit = synthetic_fit(logic_delay_s=0.0, logic_switch_s=1e-15)
    plant = model.Plant(fit, 24, start_vctrl=0.3)
    current, r, c1, c2 = 60e-6, 2e3, 100e-12, 2e-12
    tau = r * c1 * c2 / (c1 + c2)
    for periods in (1, 5):
        if periods == 5:
            for _ in range(4):
                plant.step(controls(fup=1))
        else:
            plant.step(controls(fup=1))
        t = periods * 4e-9
        split = current * r * c2 / (c1 + c2) * (1 - math.exp(-t / tau))
        mean = 0.3 + current * t / (c1 + c2)
        assert plant.x[0] == pytest.approx(mean + c2 / (c1 + c2) * split, abs=2e-7)
        assert plant.x[1] == pytest.approx(mean - c1 / (c1 + c2) * split, abs=2e-7)


def test_pump_charge_lands_on_the_filter():
    fit = synthetic_fit()
    zero = fit.characteristic().zero_offset_s
    plant = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), start_phase_s=zero + 10e-12,
                        sample_noise_s=0.0)
    before = plant.x[0] * 100e-12 + plant.x[1] * 2e-12
    edges, state = plant.step(controls(ssen=1))
    after = plant.x[0] * 100e-12 + plant.x[1] * 2e-12
    assert state.phase_error_s == pytest.approx(zero + 10e-12, abs=0.05e-12)
    assert (after - before) * FC == pytest.approx(1.0, abs=1e-3)
    assert after > before


def test_hold_settles_with_its_time_constant():
    fit = synthetic_fit(logic_delay_s=0.0, logic_switch_s=1e-15)
    plant = model.Plant(fit, 24, start_vctrl=VM + 0.1)
    for _ in range(20):
        plant.step(controls(hold=1, en=0))
    deviation = (plant.x[0] - VM) / 0.1
    assert deviation == pytest.approx(math.exp(-80e-9 / 80e-9), rel=0.03)


def test_hold_selects_the_tap():
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=VM)
    for _ in range(300):
        plant.step(controls(hold=1, hsel=2, en=0))
    assert plant.x[0] == pytest.approx(VH, abs=1e-4)


# ---------------------------------------------------------------- ring and edges

def test_free_ring_holds_phase_and_counts():
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), start_phase_s=7e-12)
    edges = []
    for k in range(64):
        times, state = plant.step(controls())
        assert np.all((times >= 0) & (times < 4e-9))
        edges += list(times + 4e-9 * k)
        assert state.phase_error_s == pytest.approx(7e-12, abs=0.01e-12)
    assert len(edges) in (64 * 3 - 1, 64 * 3, 64 * 3 + 1)
    assert np.diff(edges) * 1e12 == pytest.approx(8 / 6e9 * 1e12, abs=1e-3)


def test_fast_ring_runs_early():
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), frequency_offset_hz=1e6)
    errors = [plant.step(controls())[1].phase_error_s for _ in range(10)]
    assert np.diff(errors) * 1e15 == pytest.approx(-1e6 / 6e9 * 4e-9 * 1e15, abs=0.67)


def test_disturbance_moves_the_phase_late():
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9))
    first = plant.step(controls())[1].phase_error_s
    plant.disturb(phase_s=10e-12)
    assert plant.step(controls())[1].phase_error_s == pytest.approx(first + 10e-12, abs=0.01e-12)


def test_stopped_ring_has_no_edges():
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=0.31)
    for _ in range(5):
        edges, state = plant.step(controls(en=0, ssen=1, fup=1))
        assert edges.size == 0
        assert state.vctrl_v == pytest.approx(0.31, abs=1e-9)
        assert math.isnan(state.phase_error_s)


def tie_table(odd_band, odd_count, even_count):
    """Monotonic VM frequencies with ODD_BAND and its even neighbour at whole counts."""
    even_band = odd_band - 1 if odd_count > even_count else odd_band + 1
    table = {odd_band: (odd_count + 0.5) / model.COUNT_TIME, even_band: (even_count + 0.5) / model.COUNT_TIME}
    low, high = min(table), max(table)
    for band in range(low - 1, -1, -1):
        table[band] = table[band + 1] * 0.95
    for band in range(high + 1, 16):
        table[band] = table[band - 1] * 1.03
    return table


# 24 counts either side of 4N = 104, and 32 either side of 96
@pytest.mark.parametrize("ndiv, odd_band, odd_count, even_count", [(26, 9, 128, 80), (26, 9, 80, 128),
                                                                   (24, 13, 128, 64), (24, 5, 64, 128)])
def test_band_tie_keeps_the_odd_band_as_the_logic_does(ndiv, odd_band, odd_count, even_count):
    table = tie_table(odd_band, odd_count, even_count)
    assert model.count(table[odd_band]) == odd_count
    assert model.nearest_band(table.get, ndiv) == odd_band


def test_band_nearer_by_one_count_wins_over_the_odd_band():
    table = tie_table(9, 129, 80)
    assert model.nearest_band(table.get, 26) == 8
    table = tie_table(9, 80, 127)
    assert model.nearest_band(table.get, 26) == 10


def test_band_change_waits_for_the_logic_edge():
    fit = synthetic_fit(logic_delay_s=1e-9, logic_switch_s=1e-15)
    plant = model.Plant(fit, 24, start_vctrl=VM)
    plant.step(controls(band=10))
    start = plant.cycles
    plant.step(controls(band=11))
    expected = 1e-9 * vm_frequency(10) + 3e-9 * vm_frequency(11)
    assert plant.cycles - start == pytest.approx(expected, rel=1e-6)


def test_loop_pulls_to_the_zero_charge_offset():
    fit = synthetic_fit()
    zero = fit.characteristic().zero_offset_s
    errors = model.phase_trajectory(fit, 24, 10, 8, vctrl_for(fit, 6e9), zero + 20e-12, 400)
    assert errors[0] == pytest.approx(zero + 20e-12, abs=0.05e-12)
    assert errors[-1] == pytest.approx(zero, abs=0.3e-12)
    dead = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), start_phase_s=zero + 20e-12, detector_scale=0)
    for _ in range(50):
        state = dead.step(controls(ssen=1))[1]
    assert state.phase_error_s == pytest.approx(zero + 20e-12, abs=0.05e-12)


# ---------------------------------------------------------------- loop delay

def pulsed_fit(pulse_delay):
    detector = dataclasses.asdict(characteristic())
    detector["pulse_delay_s"] = pulse_delay
    return synthetic_fit(detector=detector)


def pump_response(charge, start, width, until, period=4e-9, r=2e3, c1=100e-12, c2=2e-12):
    """VCTRL's rise at UNTIL and its integral from START, for CHARGE spread evenly over WIDTH from START.

    The mean of the two plates takes the charge over (c1 + c2), and their
    difference charges through C2 and relaxes through R with c1 c2 / (c1 + c2)."""
    tau = r * c1 * c2 / (c1 + c2)
    current = charge / width
    peak = current * tau / c2 * (1 - math.exp(-width / tau))
    mean = charge / (c1 + c2)
    share = c1 / (c1 + c2)
    rise = mean + share * peak * math.exp(-(until - start - width) / tau)
    area = mean * (width / 2 + until - start - width) + share * (
        current * tau / c2 * (width - tau * (1 - math.exp(-width / tau)))
        + peak * tau * (1 - math.exp(-(until - start - width) / tau)))
    return rise, area, mean


@pytest.mark.parametrize("pulse_delay, start", [(10e-12, 2.01e-9), (100e-12, 2.04e-9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_pump_pulse_follows_the_sample_half_a_period_in(pulse_delay, start, sign):
    # The sample is taken 2 ns into the period and the 1.96 ns pulse starts
    # PULSE_DELAY after it, but it is cut at the period's end, so a 100 ps
    # delay moves the pulse to end there.
    fit = pulsed_fit(pulse_delay)
    zero = fit.characteristic().zero_offset_s
    vctrl = vctrl_for(fit, 6e9)
    plant = model.Plant(fit, 24, start_vctrl=vctrl, start_phase_s=zero + sign * 10e-12,
                         sample_noise_s=0.0)
    state = plant.step(controls(ssen=1))[1]
    charge = sign * 0.1e-3 * 10e-12
    rise, _, mean = pump_response(charge, start, 1.96e-9, 4e-9)
    assert state.phase_error_s == pytest.approx(zero + sign * 10e-12, abs=1e-18)
    assert state.vctrl_v - vctrl == pytest.approx(rise, rel=1e-6)
    assert state.c1_v - vctrl == pytest.approx(mean - (rise - mean) * 2 / 100, rel=1e-6)


@pytest.mark.parametrize("pulse_delay, start", [(10e-12, 2.01e-9), (100e-12, 2.04e-9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_next_sample_sees_the_pulse(pulse_delay, start, sign):
    # The ring turns Kv times the area under VCTRL's rise from the pulse to
    # the next sample, 6 ns after the period began, and a ring that has
    # gained cycles samples early.
    fit = pulsed_fit(pulse_delay)
    zero = fit.characteristic().zero_offset_s
    vctrl = vctrl_for(fit, 6e9)
    plant = model.Plant(fit, 24, start_vctrl=vctrl, start_phase_s=zero + sign * 10e-12,
                         sample_noise_s=0.0)
    first = plant.step(controls(ssen=1))[1].phase_error_s
    second = plant.step(controls(ssen=1))[1].phase_error_s
    rise, area, _ = pump_response(sign * 0.1e-3 * 10e-12, start, 1.96e-9, 6e-9)
    kv = GAIN * vm_frequency(10)
    expected = (first * 6e9 - kv * area) / (6e9 + kv * rise)
    assert second - first == pytest.approx(expected - first, rel=1e-3)
    assert sign * (second - first) < -0.6e-12


@pytest.mark.parametrize("pulse, delay", [
    (float("nan"), 40e-12), (0.0, 40e-12), (2.1e-9, 40e-12), (1.96e-9, float("nan")), (1.96e-9, -50e-12),
])
def test_plant_refuses_a_pulse_that_misses_the_half_period(pulse, delay):
    # a pulse that starts before the sample, or none at all, would drop charge without a word
    detector = dataclasses.asdict(characteristic())
    detector.update(pulse_s=pulse, pulse_delay_s=delay)
    with pytest.raises(model.ModelError, match="pulse"):
        model.Plant(synthetic_fit(detector=detector), 24)


@pytest.mark.parametrize("frequency, start_phase", [(5.93e9, 7e-12), (6.07e9, -12e-12)])
def test_first_sample_off_the_reference_grid(frequency, start_phase):
    # Half a reference period is 11.86 or 12.14 cycles here, not a whole
    # number, so the start phase must be met at the sampling instant and not
    # at the period's start. A ring 70 MHz slow then slips 0.28 cycles a
    # period, which reads 47 ps later.
    fit = synthetic_fit()
    plant = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, frequency), start_phase_s=start_phase)
    first = plant.step(controls())[1].phase_error_s
    second = plant.step(controls())[1].phase_error_s
    assert first == pytest.approx(start_phase, abs=1e-16)
    slip = (6e9 - frequency) * 4e-9 / frequency
    assert second == pytest.approx(start_phase + slip, abs=1e-16)


@pytest.mark.parametrize("bad", [dict(band=16), dict(trim=-1), dict(hsel=4), dict(en=2), dict(fup=0.5)])
def test_bad_controls_fail(bad):
    with pytest.raises(model.ModelError):
        controls(**bad)


@pytest.mark.parametrize("ndiv", [19, 29, 24.0, True])
def test_bad_ndiv_fails(ndiv):
    with pytest.raises(model.ModelError):
        model.Plant(synthetic_fit(), ndiv)


def test_step_needs_controls():
    with pytest.raises(model.ModelError):
        model.Plant(synthetic_fit(), 24).step((1, 10, 8, 0, 0, 0, 0, 1))


# ---------------------------------------------------------------- loop figures

def test_first_order_loop_bandwidth():
    gain = 2 * math.pi * 10e6
    bandwidth, peaking = model.closed_loop_figures(control.tf([gain], [1, 0]))
    assert bandwidth == pytest.approx(10e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_second_order_peaking_known():
    # L = wn^2 / (s (s + 2 zeta wn)) gives H = wn^2 / (s^2 + 2 zeta wn s + wn^2)
    wn, zeta = 2 * math.pi * 10e6, 0.3
    bandwidth, peaking = model.closed_loop_figures(control.tf([wn ** 2], [1, 2 * zeta * wn, 0]))
    expected = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    assert peaking == pytest.approx(expected, abs=0.01)
    root = 1 - 2 * zeta ** 2 + math.sqrt((1 - 2 * zeta ** 2) ** 2 + 1)
    assert bandwidth == pytest.approx(10e6 * math.sqrt(root), rel=1e-3)


def delayed_loop_by_hand(frequency, kd, kv_over_f0, lowpass=1e-12, r=2e3, c1=100e-12, c2=2e-12, period=4e-9):
    """L(j 2 pi f) of the sampled loop with an exact half-period delay."""
    s = 2j * np.pi * np.asarray(frequency, float)
    impedance = (1 + s * r * c1) / (s * (s * r * c1 * c2 + c1 + c2))
    return kd / period * impedance * kv_over_f0 / s / (1 + s * lowpass) * np.exp(-s * period / 2)


@pytest.mark.parametrize("frequency", [1e6, 10e6, 30e6])
def test_open_loop_holds_a_half_period_delay(frequency):
    # the 2 ns delay alone is 0.38 rad at 30 MHz
    loop = model.open_loop(0.07e-3, 4e-9, 2e3, 100e-12, 2e-12, 0.7, 20e-12)
    found = complex(loop(2j * math.pi * frequency))
    expected = complex(delayed_loop_by_hand(frequency, 0.07e-3, 0.7, lowpass=20e-12))
    assert abs(found / expected - 1) < 1e-6


def test_unstable_loop_fails():
    with pytest.raises(model.ModelError):
        model.closed_loop_figures(control.tf([1e18], [1, 0, 0]) * control.tf([1], [1e-9, 1]))


def test_open_loop_gain_scales():
    slow = model.open_loop(0.05e-3, 4e-9, 2e3, 100e-12, 2e-12, 0.7, 1e-12)
    fast = model.open_loop(0.10e-3, 4e-9, 2e3, 100e-12, 2e-12, 0.7, 1e-12)
    assert abs(fast(1j * 2 * math.pi * 1e6)) == pytest.approx(2 * abs(slow(1j * 2 * math.pi * 1e6)), rel=1e-9)
    low, _ = model.closed_loop_figures(slow)
    high, _ = model.closed_loop_figures(fast)
    assert high > 1.5 * low


def test_pick_by_count_and_rule():
    fit = synthetic_fit()
    band, code, c_mid, c_high = model.pick(fit, 24)
    frequencies = {b: fit.frequency(b, VM) for b in range(16)}
    assert band == min(range(16), key=lambda b: abs(math.floor(frequencies[b] * 16e-9) - 96))
    assert c_mid == math.floor(fit.frequency(band, VM) * 128e-9)
    assert code == trim.trim_code(c_mid, c_high, trim.GAIN_TARGET)


def test_count_per_window():
    assert model.count(6.0e9) == 96
    assert model.count(6.0e9 - 1, 8) == 767


def test_worst_peaking_both_orders():
    first = {20: {"peaking_db": 0.9, "bw_mhz": 9}, 24: {"peaking_db": 1.2, "bw_mhz": 11}}
    second = dict(reversed(list(first.items())))
    assert model.worst_peaking(first) == (24, first[24])
    assert model.worst_peaking(second) == (24, first[24])
    assert model.bandwidth_span(first) == (9, 11)
    assert model.bandwidth_span(second) == (9, 11)
    with pytest.raises(model.ModelError):
        model.worst_peaking({})


def test_dynamics_of_the_synthetic_corner():
    # Band 11 runs at 1 / 162 ps at VM, 98 counts a window against 4N = 96,
    # where band 10 gives 90. Its 8-window sums are 790 at VM and 850 at VH
    # (7.7% higher), so at G = 1 the trim is round(790 / 60 - 8) = 5, and it
    # runs at 6.0 GHz 40 mV under VM.
    fit = synthetic_fit()
    result = model.dynamics(fit, 24, gain_target=64)
    f_band = 1 / 162e-12
    assert (result["band"], result["c_mid"], result["c_high"], result["trim"]) == (11, 790, 850, 5)
    assert result["trim_unclamped"] == pytest.approx(790 / 60 - 8, abs=1e-12)
    assert result["vctrl_v"] == pytest.approx(0.30, abs=1e-6)
    assert result["kv_hz_per_v"] == pytest.approx(GAIN * f_band, rel=1e-6)

    kd = 0.1e-3 * (8 + 5) / 16
    grid = np.logspace(5, 9, 40001)
    loop = delayed_loop_by_hand(grid, kd, GAIN * f_band / 6e9)
    closed = np.abs(loop / (1 + loop))
    k = int(np.argmax(closed < 1 / math.sqrt(2)))
    bandwidth = np.interp(1 / math.sqrt(2), closed[[k, k - 1]], grid[[k, k - 1]])
    assert result["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-4)
    assert result["peaking_db"] == pytest.approx(20 * math.log10(closed.max()), abs=0.002)
    assert result["peaking_db"] > 0.5


# ---------------------------------------------------------------- block measurements

def test_lag_from_edges_known():
    f0, step, lag = 6.0e9, 0.2e9, 20e-12
    start = 4e-9
    time = np.arange(0, 9e-9, 0.05e-12)
    after = np.clip(time - start, 0, None)
    cycles = f0 * time + step * (after - lag * (1 - np.exp(-after / lag)))
    edges = np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1), cycles, time)
    assert model.lag_from_edges(edges, start, 2e-9) == pytest.approx(lag, abs=0.3e-12)
    with pytest.raises(model.ModelError):
        model.lag_from_edges(edges[:3], start, 2e-9)


def test_exponential_tau_known():
    time = np.linspace(0, 500e-9, 501)
    value = 0.34 + 0.1 * np.exp(-time / 80e-9)
    assert model.exponential_tau(time, value, 0.34) * 1e9 == pytest.approx(80.0, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.exponential_tau(time, 0.34 + 0.1 * np.exp(time / 80e-9), 0.34)


def test_switching_edge_known():
    time = np.linspace(0, 1e-9, 100001)
    delay, tau = 50e-12, 3e-12
    rising = np.where(time > 100e-12 + delay, 1 - np.exp(-(time - 100e-12 - delay) / tau), 0.0)
    found = model.switching_edge(time, 60e-6 * rising, 100e-12, 0.0, 60e-6, True)
    assert np.array(found) * 1e12 == pytest.approx((50.0, 3.0), abs=3e-3)
    found = model.switching_edge(time, 60e-6 * (1 - rising), 100e-12, 0.0, 60e-6, False)
    assert np.array(found) * 1e12 == pytest.approx((50.0, 3.0), abs=3e-3)


def test_corner_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    with pytest.raises(model.ModelError):
        model.corner_environment()


def test_corner_environment_garbled(monkeypatch):
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_RSCALE", "1.x"),
                       ("SIGNOFF_CSCALE", "1.0")):
        monkeypatch.setenv(key, value)
    with pytest.raises(model.ModelError):
        model.corner_environment()


# ---------------------------------------------------------------- trim rule

def test_trim_rule_known():
    assert trim.unclamped(768, 827, 96) == pytest.approx(1.5 * 768 / 59 - 8)
    assert trim.trim_code(768, 827, 96) == 12
    with pytest.raises(trim.TrimError):
        trim.trim_code(768, 775, 96)
    with pytest.raises(trim.TrimError):
        trim.trim_code(768, 1200, 96)
    with pytest.raises(trim.TrimError):
        trim.trim_code(768, 827, 200)
    with pytest.raises(trim.TrimError):
        trim.trim_code(768.0, 827, 96)


# ---------------------------------------------------------------- stepped against small-signal

def scaled_to_periods(system, period):
    """The same transfer function with time in reference periods, which keeps its coefficients in range."""
    numerator = np.array(system.num[0][0], float)
    denominator = np.array(system.den[0][0], float)
    numerator = numerator * period ** -np.arange(numerator.size - 1, -1, -1.0)
    denominator = denominator * period ** -np.arange(denominator.size - 1, -1, -1.0)
    return control.tf(numerator / denominator[0], denominator / denominator[0])


def test_small_phase_step_follows_the_linear_loop():
    fit = synthetic_fit()
    zero = fit.characteristic().zero_offset_s
    band, code, step = 10, 8, 2e-12
    vctrl = model.lock_vctrl(fit, band, 24)
    plant = model.Plant(fit, 24, start_vctrl=vctrl, start_phase_s=zero, sample_noise_s=0.0)
    locked = controls(ssen=1, band=band, trim=code)
    for _ in range(50):
        plant.step(locked)
    plant.disturb(phase_s=step)
    stepped = np.array([plant.step(locked)[1].phase_error_s for _ in range(150)]) - zero

    loop = model.open_loop(fit.charge_slope(code), 4e-9, 2e3, 100e-12, 2e-12, fit.kv(band, vctrl) / 6e9,
                           fit.lowpass_s)
    sensitivity = scaled_to_periods(control.feedback(1, loop), 4e-9)
    _, linear = control.step_response(sensitivity, np.arange(150) + 0.5)
    assert stepped[0] * 1e12 == pytest.approx(step * 1e12, abs=1e-3 * abs(step) * 1e12)
    assert np.sqrt(np.mean((stepped - step * linear) ** 2)) < 0.05 * step


def test_loop_parameters_for_the_jitter_estimate(monkeypatch):
    import collections
    import sys
    import types

    stub = types.ModuleType("luazi.jitter")
    stub.LoopParameters = collections.namedtuple(
        "LoopParameters", "slope_v_per_s gm_s pulse_s reference_hz r_ohm c1_f c2_f kv_hz_per_v f0_hz")
    monkeypatch.setitem(sys.modules, "luazi.jitter", stub)
    fit = synthetic_fit(rscale=1.2, cscale=1.1)
    loop = model.loop_parameters(fit, 12)
    char = fit.characteristic()
    assert loop.slope_v_per_s == pytest.approx(char.sampled_slope)
    assert loop.slope_v_per_s * loop.gm_s * loop.pulse_s == pytest.approx(fit.charge_slope(12))
    assert loop.gm_s == pytest.approx(char.gm * 20 / 16)
    assert (loop.r_ohm, loop.c1_f * 1e12, loop.c2_f * 1e12) == pytest.approx((2.4e3, 110.0, 2.2), abs=1e-6)
    assert loop.f0_hz == 6.0e9 and loop.reference_hz == 250e6
    band = model.pick(fit, 24)[0]
    assert loop.kv_hz_per_v == pytest.approx(fit.kv(band, model.lock_vctrl(fit, band, 24)))


def test_fit_corner_refuses_ladder_taps_without_all_three(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0",
                       "SIGNOFF_CSCALE": "1.0"}.items():
        monkeypatch.setenv(key, value)
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    with pytest.raises(model.ModelError, match="ladder taps"):
        model.fit_corner(header, netlist, tmp_path / "fit", taps={"vm": 0.34, "vh": 0.43})
