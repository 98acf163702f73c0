# ----------------------------------------------------------------------
# test_model_comparator.py  plant comparator, nudge and sampled noise
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import model
from test_detector import VS_SLOPE
from test_model import controls, synthetic_fit, vctrl_for

MV_PER_PS = VS_SLOPE * 1e-9         # 8 mV/ps in the synthetic characteristic


def plant(**options):
    options.setdefault("sample_noise_s", 0.0)
    fit = synthetic_fit()
    return model.Plant(fit, 24, start_vctrl=vctrl_for(fit, 6e9), **options)


def zero():
    return synthetic_fit().characteristic().zero_offset_s


# ---------------------------------------------------------------- comparator
# The threshold sits 7 mV (PUMP_OFFSET_V) below the balance at OFS 32, so
# the sign turns between 0.75 and 1.0 ps late.
@pytest.mark.parametrize("late_ps, comp", [(-1.0, 1), (0.5, 1), (0.75, 1), (1.0, 0), (2.0, 0)])
def test_comparator_sign_at_known_error(late_ps, comp):
    loop = plant()
    assert loop.compare(controls(), zero() + late_ps * 1e-12) == comp


def test_threshold_in_mv():
    loop = plant(comparator_offset_v=3e-3)
    base = loop.threshold_v(32)
    assert (loop.threshold_v(42) - base) * 1e3 == pytest.approx(6.0, abs=1e-6)
    assert (loop.threshold_v(22) - base) * 1e3 == pytest.approx(-6.0, abs=1e-6)
    assert (loop.balance_v - base) * 1e3 == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("offset_mv, ofs, late_ps, comp", [
    (3.0, 32, 0.4, 1), (3.0, 32, 0.6, 0),       # threshold 4 mV below the balance
    (-3.0, 32, 1.1, 1), (-3.0, 32, 1.4, 0),     # 10 mV below
    (0.0, 42, 0.05, 1), (0.0, 42, 0.2, 0),      # OFS +10 steps: 1 mV below
    (0.0, 22, 1.5, 1), (0.0, 22, 1.7, 0),       # OFS -10 steps: 13 mV below
])
def test_offsets_and_trim_move_the_sign(offset_mv, ofs, late_ps, comp):
    loop = plant(comparator_offset_v=offset_mv * 1e-3)
    assert loop.compare(controls(ofs=ofs), zero() + late_ps * 1e-12) == comp


@pytest.mark.parametrize("pump_mv, shift_ps", [(15.0, 1.0), (-1.0, -1.0), (7.0, 0.0)])
def test_pump_offset_moves_its_zero(pump_mv, shift_ps):
    loop = plant(pump_offset_v=pump_mv * 1e-3)
    assert loop.pump_shift_s * 1e12 == pytest.approx(shift_ps, abs=1e-6)
    # the charge is zero at the moved point, and 0.1 fC/ps from it at the fit's own zero
    moved = loop._pump_charge(controls(ssen=1), zero() - shift_ps * 1e-12)
    own = loop._pump_charge(controls(ssen=1), zero())
    assert moved * 1e15 == pytest.approx(0.0, abs=1e-3)
    assert own * 1e15 == pytest.approx(0.1 * shift_ps, abs=1e-3)


def test_dead_sampler_holds_the_sign():
    # VS frozen at the balance, 7 mV above the threshold at OFS 32, so 11.7 steps up
    loop = plant(detector_scale=0.0, frequency_offset_hz=2e6)
    signs = {loop.step(controls(ssen=1, ofs=44))[1].comp for _ in range(300)}
    assert signs == {0}
    signs = {loop.step(controls(ssen=1, ofs=43))[1].comp for _ in range(300)}
    assert signs == {1}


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
@pytest.mark.parametrize("name, value", [("nup", 2), ("ndn", -1), ("ofs", 64), ("ofs", -1), ("ofs", 31.5)])
def test_bad_control_is_refused(name, value):
    with pytest.raises(model.ModelError):
        controls(**{name: value})


@pytest.mark.parametrize("name, value", [("sample_noise_s", -1e-12), ("pump_scale", -0.5),
                                         ("pump_offset_v", float("nan")),
                                         ("comparator_offset_v", float("inf"))])
def test_bad_option_is_refused(name, value):
    with pytest.raises(model.ModelError):
        plant(**{name: value})
