# ----------------------------------------------------------------------
# test_model_comparator.py  plant comparator, nudge and sampled noise
# ----------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from luazi import detector, model
from test_detector import VS_SLOPE
from test_model import controls, synthetic_fit, vctrl_for

MV_PER_PS = VS_SLOPE * 1e-9         # 8 mV/ps in the synthetic characteristic

# A made-up balance trim: 1 mV a code down from mid-code, 0.5 mV a code up.
TRIM_MV = {"ofs_step_mv": 0.75, "ofs_down_mv": 127.0, "ofs_up_mv": 64.0, "ofs_largest_step_mv": 1.2}


def plant(trim=TRIM_MV, **options):
    options.setdefault("sample_noise_s", 0.0)
    options.setdefault("comparator_noise_v", 0.0)
    fit = synthetic_fit()
    if trim is not None:
        fit.pump.update(trim)
    return model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), **options)


def zero():
    return synthetic_fit().characteristic().zero_offset_s


# ---------------------------------------------------------------- comparator
# The threshold sits 7 mV (PUMP_OFFSET_V) below the balance at mid-code, so
# the sign turns between 0.75 and 1.0 ps late.
@pytest.mark.parametrize("late_ps, comp", [(-1.0, 1), (0.5, 1), (0.75, 1), (1.0, 0), (2.0, 0)])
def test_comparator_sign_at_known_error(late_ps, comp):
    loop = plant()
    assert loop.compare(controls(), zero() + late_ps * 1e-12) == comp


def test_threshold_in_mv():
    loop = plant(comparator_offset_v=3e-3)
    assert (loop.balance_v - loop.threshold_v()) * 1e3 == pytest.approx(4.0, abs=1e-6)
    assert (loop.threshold_v() - plant().threshold_v()) * 1e3 == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("offset_mv, late_ps, comp", [
    (3.0, 0.4, 1), (3.0, 0.6, 0),       # threshold 4 mV below the balance
    (-3.0, 1.1, 1), (-3.0, 1.4, 0),     # 10 mV below
])
def test_comparator_offset_moves_the_sign(offset_mv, late_ps, comp):
    loop = plant(comparator_offset_v=offset_mv * 1e-3)
    assert loop.compare(controls(), zero() + late_ps * 1e-12) == comp


@pytest.mark.parametrize("ofs", [0, 127, 129, 255])
def test_trim_leaves_the_comparator_alone(ofs):
    loop = plant()
    for late_ps, comp in ((0.75, 1), (1.0, 0)):
        assert loop.compare(controls(ofs=ofs), zero() + late_ps * 1e-12) == comp


# OFS 138 lowers the balance 10 mV, 8 mV/ps puts the zero 1.25 ps later; OFS
# 118 raises it 5 mV, 0.625 ps earlier; code 0 reaches 64 mV up and code 192
# 64 mV down, whose zeros stay on the characteristic's linear part.
@pytest.mark.parametrize("ofs, lowered_mv, later_ps", [
    (128, 0.0, 0.0), (138, 10.0, 1.25), (118, -5.0, -0.625), (192, 64.0, 8.0), (0, -64.0, -8.0)])
def test_trim_moves_the_pump_zero(ofs, lowered_mv, later_ps):
    loop = plant()
    assert loop.ofs_trim().lowering_v(ofs) * 1e3 == pytest.approx(lowered_mv, abs=1e-9)
    assert loop.balance_shift_v(ofs) * 1e3 == pytest.approx(-lowered_mv, abs=1e-9)
    moved = loop._pump_charge(controls(ssen=1, ofs=ofs), zero() + later_ps * 1e-12)
    assert moved * 1e15 == pytest.approx(0.0, abs=1e-3)
    if ofs != 128:
        own = loop._pump_charge(controls(ssen=1, ofs=ofs), zero())
        assert own * 1e15 == pytest.approx(-0.1 * later_ps, abs=1e-3)


# The synthetic pump is linear at 0.1 fC/ps over 8 mV/ps, 0.0125 fC a mV, so a
# balance 10 mV low takes 0.125 fC from every cycle, also where the charge
# has saturated, and a time shift of the characteristic would not.
@pytest.mark.parametrize("late_ps", [-30.0, -22.0, -5.0, 0.0, 10.0, 24.0, 34.0])
@pytest.mark.parametrize("low_mv, change_fc", [(10.0, -0.125), (-10.0, 0.125), (20.0, -0.25)])
def test_balance_moves_the_charge_at_every_phase(late_ps, low_mv, change_fc):
    nominal = plant()
    moved = plant(pump_offset_v=model.PUMP_OFFSET_V - low_mv * 1e-3)
    error = zero() + late_ps * 1e-12
    now = controls(ssen=1)
    change = moved._pump_charge(now, error) - nominal._pump_charge(now, error)
    assert change * 1e15 == pytest.approx(change_fc, abs=1e-6)


def test_balance_moves_the_mean_over_a_beat():
    # within 30 ps of the zero the held sample, 40 mV up, stays on the DC curve
    errors = zero() + np.linspace(-30e-12, 30e-12, 121)
    now = controls(ssen=1)
    nominal, low = plant(), plant(pump_offset_v=model.PUMP_OFFSET_V - 40e-3)
    mean = lambda loop: np.mean([loop._pump_charge(now, error) for error in errors])
    assert (mean(low) - mean(nominal)) * 1e15 == pytest.approx(-0.5, abs=1e-6)


def test_trim_code_moves_the_charge_as_the_offset_does():
    # OFS 138 lowers the balance 10 mV, as a pump offset 10 mV lower does
    error = zero() + 30e-12
    by_code = plant()._pump_charge(controls(ssen=1, ofs=138), error)
    by_offset = plant(pump_offset_v=model.PUMP_OFFSET_V - 10e-3)._pump_charge(controls(ssen=1), error)
    assert by_code * 1e15 == pytest.approx(by_offset * 1e15, abs=1e-9)


def test_balance_shift_needs_the_dc_curve():
    fit = synthetic_fit()
    fit.pump.update(TRIM_MV)
    del fit.pump["dc_current_a"]
    nominal = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), sample_noise_s=0.0)
    assert nominal._pump_charge(controls(ssen=1), zero() + 1e-12) * 1e15 == pytest.approx(0.1, abs=1e-6)
    shifted = model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), sample_noise_s=0.0, pump_offset_v=0.0)
    with pytest.raises(model.ModelError, match="DC curve"):
        shifted._pump_charge(controls(ssen=1), zero())


def test_trim_read_from_the_pump_record():
    loop = plant(trim=dict(TRIM_MV, ofs_down_mv=254.0))
    assert loop.ofs_trim().down_v * 1e3 == pytest.approx(254.0, abs=1e-9)
    assert loop.balance_shift_v(129) * 1e3 == pytest.approx(-2.0, abs=1e-9)


def test_mid_code_needs_no_trim_record():
    loop = plant(trim=None)
    assert loop.step(controls(ssen=1))[1].comp in (0, 1)
    with pytest.raises(model.ModelError, match="balance trim"):
        loop.step(controls(ssen=1, ofs=129))


@pytest.mark.parametrize("ofs", [0, 128, 255])
def test_quiet_dead_sampler_holds_the_sign(ofs):
    # VS frozen where the pump balances at mid-code, 7 mV above the threshold
    loop = plant(detector_scale=0.0, frequency_offset_hz=2e6)
    signs = {loop.step(controls(ssen=1, ofs=ofs))[1].comp for _ in range(100)}
    assert signs == {1}
    loop = plant(detector_scale=0.0, frequency_offset_hz=2e6, pump_offset_v=-1e-3)
    signs = {loop.step(controls(ssen=1, ofs=ofs))[1].comp for _ in range(100)}
    assert signs == {0}


def density(loop, cycles=4000, **changes):
    return float(np.mean([loop.step(controls(ssen=1, **changes))[1].comp for _ in range(cycles)]))


# A dead sampler's VS sits at the pump's balance, pump_offset_v above VREF, so
# 0 and +-1 mV against a 1 mV noise give densities of 50%, 84% and 16%.
@pytest.mark.parametrize("offset_mv, ones", [(0.0, 0.500), (1.0, 0.841), (-1.0, 0.159), (2.0, 0.977)])
def test_dead_sampler_sign_density(offset_mv, ones):
    loop = plant(detector_scale=0.0, frequency_offset_hz=2e6, pump_offset_v=offset_mv * 1e-3,
                 comparator_noise_v=1e-3, seed=3)
    assert density(loop) == pytest.approx(ones, abs=0.025)


def test_comparator_noise_by_default():
    loop = model.Plant(synthetic_fit(), 24, detector_scale=0.0, pump_offset_v=0.0)
    assert loop.comparator_noise * 1e3 == pytest.approx(1.0, abs=1e-9)
    assert density(loop, cycles=2000) == pytest.approx(0.5, abs=0.04)


def test_comparator_noise_is_seeded_apart():
    # the comparator's noise leaves the sampled noise's sequence alone
    quiet = plant(sample_noise_s=1e-12, seed=5)
    noisy = plant(sample_noise_s=1e-12, comparator_noise_v=1e-3, seed=5)
    for _ in range(20):
        quiet.step(controls(ssen=1))
        noisy.step(controls(ssen=1))
    assert noisy.sampled_s == quiet.sampled_s
    again = plant(detector_scale=0.0, pump_offset_v=0.0, comparator_noise_v=1e-3, seed=5)
    first = plant(detector_scale=0.0, pump_offset_v=0.0, comparator_noise_v=1e-3, seed=5)
    assert [again.step(controls())[1].comp for _ in range(50)] == \
        [first.step(controls())[1].comp for _ in range(50)]


def crossing_s():
    """Late error at which the quiet comparator turns, found by bisection."""
    loop = plant()
    early, late = zero(), zero() + 2e-12
    for _ in range(60):
        middle = (early + late) / 2
        if loop.compare(controls(), middle):
            early = middle
        else:
            late = middle
    return early


# The ring runs at exactly 6 GHz with the pump off, so the noiseless error
# stays where it starts; only the sampled noise of 1 ps moves the sign. Fed
# the noiseless error instead, the comparator would give 0% or 100%.
@pytest.mark.parametrize("beyond_ps, ones", [(0.0, 0.500), (1.0, 0.159), (-1.0, 0.841)])
def test_comparator_follows_the_noisy_sample(beyond_ps, ones):
    start = crossing_s() + beyond_ps * 1e-12
    loop = plant(pump_scale=0.0, sample_noise_s=1e-12, start_phase_s=start, seed=7)
    signs, errors = [], []
    for _ in range(4000):
        state = loop.step(controls(ssen=1))[1]
        signs.append(state.comp)
        errors.append(state.phase_error_s)
    assert np.ptp(errors) * 1e15 < 1.0
    assert np.mean(errors) * 1e12 == pytest.approx(start * 1e12, abs=1e-3)
    assert float(np.mean(signs)) == pytest.approx(ones, abs=0.025)


# ---------------------------------------------------------------- balance and its residual
# With the pump's offset at 20 mV and the comparator's at 3 mV, the trim's
# 1 mV a code lowering leaves 17 mV at mid-code, 7 at OFS 138 and 0 at 145.
@pytest.mark.parametrize("ofs, residual_mv", [(128, 17.0), (138, 7.0), (145, 0.0), (118, 22.0)])
def test_balance_residual_in_mv(ofs, residual_mv):
    loop = plant(pump_offset_v=20e-3, comparator_offset_v=3e-3)
    assert loop.balance_residual_v(ofs) * 1e3 == pytest.approx(residual_mv, abs=1e-9)


@pytest.mark.parametrize("ofs", [128, 150, 100])
def test_residual_is_the_zero_charge_sample_against_the_threshold(ofs):
    loop = plant(pump_offset_v=20e-3, comparator_offset_v=3e-3)
    now = controls(ssen=1, ofs=ofs)
    early, late = zero() - 10e-12, zero() + 10e-12
    for _ in range(60):
        middle = (early + late) / 2
        if loop._pump_charge(now, middle) < 0:
            early = middle
        else:
            late = middle
    held = loop.held_v(now, early)
    assert (held - loop.threshold_v()) * 1e3 == pytest.approx(loop.balance_residual_v(ofs) * 1e3, abs=0.01)


def test_pump_offset_step():
    loop = plant(pump_offset_v=20e-3)
    loop.disturb(pump_offset_v=-8e-3)
    assert loop.balance_residual_v(128) * 1e3 == pytest.approx(12.0, abs=1e-9)
    assert loop.balance_shift_v(128) * 1e3 == pytest.approx(12.0 - model.PUMP_OFFSET_V * 1e3, abs=1e-9)
    with pytest.raises(model.ModelError):
        loop.disturb(pump_offset_v=float("nan"))


def test_comparator_holds_while_cen_is_low():
    # a 2 MHz beat with the pump dead: the sign flips within 125 cycles while enabled
    loop = plant(pump_scale=0.0, frequency_offset_hz=2e6)
    enabled = [loop.step(controls(ssen=1, cen=1))[1].comp for _ in range(20)]
    held = [loop.step(controls(ssen=1, cen=0))[1].comp for _ in range(200)]
    assert held == [enabled[-1]] * 200
    after = [loop.step(controls(ssen=1, cen=1))[1].comp for _ in range(125)]
    assert set(after) == {0, 1}


def test_comparator_starts_low():
    loop = plant(pump_scale=0.0)
    assert loop.step(controls(ssen=1, cen=0))[1].comp == 0


def test_dead_pump_beats():
    # a 2 MHz beat repeats every 125 reference cycles
    loop = plant(pump_scale=0.0, frequency_offset_hz=2e6)
    signs = np.array([loop.step(controls(ssen=1))[1].comp for _ in range(500)])
    rising = np.flatnonzero(np.diff(signs) > 0)
    assert len(rising) >= 3
    assert np.all(np.abs(np.diff(rising) - 125) <= 1), rising


# ---------------------------------------------------------------- nudge
# The synthetic pump sources 4 uA at 0.1 V falling to 2 uA at 0.6 V with NUP,
# and sinks 1 uA rising to 3 uA with NDN.
def made_up_nudge(vctrl):
    return 4e-6 - 4e-6 * (vctrl - 0.1), 1e-6 + 4e-6 * (vctrl - 0.1)


@pytest.mark.parametrize("vctrl, up_fc, down_fc", [(0.35, 5.88, -3.92), (0.20, 7.056, -2.744)])
def test_nudge_charge_in_fc(vctrl, up_fc, down_fc):
    loop = plant()
    pulse = loop.pulse[1] - loop.pulse[0]
    assert pulse * 1e9 == pytest.approx(1.96, abs=1e-6)
    loop.x[1] = vctrl
    assert loop.nudge_charge(controls(nup=1)) * 1e15 == pytest.approx(up_fc, abs=1e-3)
    assert loop.nudge_charge(controls(ndn=1)) * 1e15 == pytest.approx(down_fc, abs=1e-3)
    assert loop.nudge_charge(controls()) == 0.0
    assert loop.nudge_charge(controls(en=0, nup=1)) == 0.0


def test_nudge_held_beyond_the_sweep():
    loop = plant()
    loop.x[1] = 0.05
    assert loop.nudge_charge(controls(nup=1)) * 1e15 == pytest.approx(4.0 * 1.96, abs=1e-3)
    loop.x[1] = 0.65
    assert loop.nudge_charge(controls(ndn=1)) * 1e15 == pytest.approx(-3.0 * 1.96, abs=1e-3)


@pytest.mark.parametrize("nudge, sign", [({"nup": 1}, 1), ({"ndn": 1}, -1)])
def test_nudge_lands_on_the_filter(nudge, sign):
    quiet, nudged = plant(pump_scale=0.0), plant(pump_scale=0.0)
    up, down = made_up_nudge(float(nudged.x[1]))
    expected_fc = (up if sign > 0 else -down) * 1.96e-9 * 1e15
    quiet.step(controls())
    nudged.step(controls(**nudge))
    fit = quiet.fit

    def stored(loop):
        return loop.x[0] * fit.c1_f + loop.x[1] * fit.c2_f

    assert (stored(nudged) - stored(quiet)) * 1e15 == pytest.approx(expected_fc, abs=0.01)


# ---------------------------------------------------------------- sampled noise
@pytest.mark.parametrize("rms_ps", [1.0, 2.5])
def test_sampled_noise_rms_in_ps(rms_ps):
    loop = plant(pump_scale=0.0, sample_noise_s=rms_ps * 1e-12, seed=11)
    noise = []
    for _ in range(4000):
        state = loop.step(controls(ssen=1))[1]
        noise.append((loop.sampled_s - state.phase_error_s) * 1e12)
    assert np.std(noise) == pytest.approx(rms_ps, abs=0.05 * rms_ps)
    assert np.mean(noise) == pytest.approx(0.0, abs=0.1)


def test_sampled_noise_is_seeded():
    runs = []
    for _ in range(2):
        loop = plant(sample_noise_s=1e-12, seed=5)
        for _ in range(20):
            loop.step(controls(ssen=1))
        runs.append(loop.sampled_s)
    assert runs[0] == runs[1]


# ---------------------------------------------------------------- refused values
@pytest.mark.parametrize("name, value", [("nup", 2), ("ndn", -1), ("ofs", 256), ("ofs", -1), ("ofs", 127.5),
                                         ("cen", 2), ("cen", -1)])
def test_bad_control_is_refused(name, value):
    with pytest.raises(model.ModelError):
        controls(**{name: value})


@pytest.mark.parametrize("name, value", [("sample_noise_s", -1e-12), ("pump_scale", -0.5),
                                         ("pump_offset_v", float("nan")),
                                         ("comparator_offset_v", float("inf")),
                                         ("comparator_noise_v", -1e-3),
                                         ("comparator_noise_v", float("nan"))])
def test_bad_option_is_refused(name, value):
    with pytest.raises(model.ModelError):
        plant(**{name: value})


# ---------------------------------------------------------------- balance trim record
def record(**changes):
    return SimpleNamespace(**dict(TRIM_MV, **changes))


def test_trim_record_in_mv():
    trim = model.balance_trim(record())
    assert (trim.step_v * 1e3, trim.down_v * 1e3, trim.up_v * 1e3, trim.largest_step_v * 1e3) == \
        pytest.approx((0.75, 127.0, 64.0, 1.2), abs=1e-9)
    assert trim.lowering_v(255) * 1e3 == pytest.approx(127.0, abs=1e-9)
    assert trim.lowering_v(0) * 1e3 == pytest.approx(-64.0, abs=1e-9)
    assert trim.lowering_v(192) * 1e3 == pytest.approx(64.0, abs=1e-9)


@pytest.mark.parametrize("changes", [
    dict(ofs_step_mv=None), dict(ofs_down_mv=-127.0), dict(ofs_up_mv=0.0), dict(ofs_down_mv=float("nan")),
    dict(ofs_up_mv="64"), dict(ofs_largest_step_mv=0.5)])
def test_trim_record_garbled_fails(changes):
    with pytest.raises(model.ModelError):
        model.balance_trim(record(**changes))


def test_trim_record_missing_fails():
    with pytest.raises(model.ModelError, match="ofs_step_mv"):
        model.balance_trim(SimpleNamespace(ofs_down_mv=127.0, ofs_up_mv=64.0, ofs_largest_step_mv=1.2))


# A bowed trim, 0.5 mV a code below mid-code and 1 mV a code, then 1.5 mV,
# above it: the table is read as measured, not as two straight sides.
BOWED_V = [0.40 - 0.5e-3 * code for code in range(129)] + \
          [0.336 - 1e-3 * step for step in range(1, 64)] + [0.273 - 1.5e-3 * step for step in range(1, 65)]


def test_trim_record_read_from_its_table():
    trim = model.balance_trim(record(ofs_balance_v=BOWED_V))
    assert trim.lowering_v(128) * 1e3 == pytest.approx(0.0, abs=1e-9)
    assert trim.lowering_v(160) * 1e3 == pytest.approx(32.0, abs=1e-9)
    assert trim.lowering_v(200) * 1e3 == pytest.approx(63.0 + 1.5 * 9, abs=1e-9)
    assert trim.lowering_v(64) * 1e3 == pytest.approx(-32.0, abs=1e-9)
    assert model.balance_trim(record()).lowering_v(200) * 1e3 == pytest.approx(72.0, abs=1e-9)


@pytest.mark.parametrize("table, message", [
    (BOWED_V[:255], "255 OFS balances"),
    (BOWED_V[:100] + [float("nan")] + BOWED_V[101:], "OFS balance"),
    (BOWED_V[:100] + [BOWED_V[98]] + BOWED_V[101:], "fall at every code"),
    (5.0, "not a list"),
])
def test_trim_table_garbled_fails(table, message):
    with pytest.raises(model.ModelError, match=message):
        model.balance_trim(record(ofs_balance_v=table))


@pytest.mark.parametrize("ofs", [256, -1, 12.0, True])
def test_trim_code_refused(ofs):
    with pytest.raises(model.ModelError):
        model.balance_trim(record()).lowering_v(ofs)


# ---------------------------------------------------------------- beat against the transistors
def beat_at(ofs, span_ps=30.0, count=61):
    offsets = zero() + np.linspace(-span_ps, span_ps, count) * 1e-12
    return detector.Beat(offset_s=offsets.tolist(), charge_c=[0.0] * count, oscillator_hz=6e9, trim=8, ofs=ofs)


@pytest.mark.parametrize("ofs, change_fc", [(138, -0.125), (118, 0.0625), (148, -0.25)])
def test_beat_charge_follows_the_trim(ofs, change_fc):
    # 1 mV a code down and 0.5 mV a code up, 0.0125 fC a mV
    fit = synthetic_fit()
    fit.pump.update(TRIM_MV)
    beat = beat_at(ofs)
    moved = model.beat_charge(fit, beat)
    mid = model.beat_charge(fit, beat, ofs=model.OFS_CENTRE)
    assert (moved - mid) * 1e15 == pytest.approx(change_fc, abs=1e-6)


def test_beat_charge_of_a_symmetric_beat_at_mid_code():
    # the synthetic characteristic is odd about its zero, on its dense points
    fit = synthetic_fit()
    assert model.beat_charge(fit, beat_at(128, span_ps=11.0)) * 1e15 == pytest.approx(0.0, abs=1e-9)


def test_beat_charge_refuses_an_empty_or_garbled_beat():
    fit = synthetic_fit()
    fit.pump.update(TRIM_MV)
    empty = detector.Beat(offset_s=[], charge_c=[], oscillator_hz=6e9, trim=8, ofs=138)
    with pytest.raises(model.ModelError, match="no cycles"):
        model.beat_charge(fit, empty)
    garbled = beat_at(138)
    garbled.offset_s[3] = float("nan")
    with pytest.raises(model.ModelError, match="beat offset"):
        model.beat_charge(fit, garbled)
