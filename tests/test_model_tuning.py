# ----------------------------------------------------------------------
# test_model_tuning.py  ring tuning curves beyond the measured points
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import model
from test_model import GAIN, VH, VL, VM, synthetic_fit, vm_frequency

# Band 10 at tt on the oscillator deck (transistors), from the design review's
# reading of a rate change from N = 24 to 20. VM and VH are the ladder's taps.
TT_VM, TT_VH = 0.325, 0.4285
TT_BAND10 = [(0.037, 5.584e9), (0.10, 5.587e9), (0.15, 5.603e9), (0.223, 5.72e9),
             (TT_VM, 6.20e9), (TT_VH, 6.62e9), (0.50, 6.85e9), (0.70, 7.25e9)]


def tt_fit():
    tuning = {"vm_hz": {"9": 6.20e9 / 1.095, "10": 6.20e9, "11": 6.20e9 * 1.095},
              "curves": {"9": [[TT_VM, 6.20e9 / 1.095]], "10": [list(p) for p in TT_BAND10],
                         "11": [[TT_VM, 6.20e9 * 1.095], [TT_VH, 6.62e9 * 1.095]]},
              "shape_band": "10", "picks": {"24": 10}}
    return synthetic_fit(tuning=tuning, ladder_v={"vl": 0.223, "vm": TT_VM, "vh": TT_VH})


# ---------------------------------------------------------------- beyond the measured ends

def test_frequency_is_held_at_the_measured_ends():
    fit = synthetic_fit()
    low = vm_frequency(10) * (1 + GAIN * (0.15 - VM))
    high = vm_frequency(10) * (1 + GAIN * (0.50 - VM))
    assert fit.frequency(10, 0.15) == pytest.approx(low, rel=1e-9)
    for v in (0.10, 0.037, 0.0):
        assert fit.frequency(10, v) == pytest.approx(low, rel=1e-9)
    for v in (0.55, 0.70):
        assert fit.frequency(10, v) == pytest.approx(high, rel=1e-9)
    assert fit.kv(10, 0.05) == 0.0
    assert fit.kv(10, 0.65) == 0.0
    assert fit.tuning_span() == (0.15, 0.50)


def test_inside_the_ends_the_curve_is_unchanged():
    fit = synthetic_fit()
    for v in (0.16, VL, VM, VH, 0.49):
        expected = vm_frequency(10) * (1 + GAIN * (v - VM))
        assert fit.frequency(10, v) == pytest.approx(expected, rel=1e-6)


def test_other_bands_follow_the_held_shape():
    fit = synthetic_fit()
    ratio = fit.frequency(10, 0.0) / fit.frequency(10, VM)
    assert fit.frequency(11, 0.0) / fit.frequency(11, VM) == pytest.approx(ratio, rel=1e-9)
    assert fit.frequency(11, 0.0) < fit.frequency(11, 0.15) * (1 + 1e-12)


def test_measured_saturation_is_followed():
    fit = tt_fit()
    for v, f in TT_BAND10:
        assert fit.frequency(10, v) == pytest.approx(f, rel=1e-6)
    assert fit.frequency(10, 0.0) == pytest.approx(5.584e9, rel=1e-6)
    assert fit.frequency(10, 0.05) == pytest.approx(5.585e9, abs=2e6)
    assert fit.tuning_span() == (0.037, 0.70)


def test_band_10_at_tt_cannot_reach_5_ghz():
    # The end slope below VL once put band 10 at 5.0 GHz at 0.037 V.
    fit = tt_fit()
    assert fit.frequency(10, 0.037) > 5.5e9
    with pytest.raises(model.ModelError, match="does not reach 5 GHz"):
        model.lock_vctrl(fit, 10, 20)
    lock = model.lock_vctrl(fit, 10, 24)
    assert 0.223 < lock < TT_VM
    assert fit.frequency(10, lock) == pytest.approx(6.0e9, rel=1e-6)


def test_shape_band_must_rise():
    fit = tt_fit()
    fit.tuning["curves"]["10"][0][1] = 5.60e9
    with pytest.raises(model.ModelError, match="does not rise"):
        fit.check()


# ---------------------------------------------------------------- points asked of the oscillator deck

class RecordingSweep:
    """Stands in for osc.Sweep: a linear ring in the band code and VCTRL, each point recorded."""

    def __init__(self, header, netlist, folder, vdd, settle):
        self.points = []
        RecordingSweep.last = self

    def frequency(self, band, vctrl, bounds=None):
        self.points.append((band, vctrl))
        return vm_frequency(band) * (1 + GAIN * (vctrl - VM))


def test_tuning_points_reach_the_compliance_ends_and_vdd(monkeypatch, tmp_path):
    monkeypatch.setattr(model.osc, "Sweep", RecordingSweep)
    taps = {"vl": VL, "vm": VM, "vh": VH}
    tuning = model.tuning_points("header", "netlist", tmp_path, 0.7, taps)
    shape = tuning["shape_band"]
    voltages = sorted(v for v, _ in tuning["curves"][shape])
    assert voltages == [0.15, VL, VM, VH, 0.50, 0.7]
    points = RecordingSweep.last.points
    assert len(points) == len(set(points))
    others = [v for b, v in points if str(b) != shape]
    assert min(others) >= VM and max(others) <= VH


# ---------------------------------------------------------------- scalar interpolation
@pytest.mark.parametrize("x", [-1.0, 0.1, 0.15, 0.2, 0.275, 0.3, 0.4999, 0.5, 0.9])
def test_scalar_interpolation_is_np_interp(x):
    xp, fp = [0.1, 0.2, 0.3, 0.5], [2.0, 3.0, 5.0, 4.0]
    assert model.interp_scalar(x, xp, fp) == float(np.interp(x, xp, fp))


def test_scalar_interpolation_known_answer():
    # 3 at 0.2 rising to 5 at 0.3: 4.5 three quarters of the way, ends held
    assert model.interp_scalar(0.275, [0.1, 0.2, 0.3], [2.0, 3.0, 5.0]) == pytest.approx(4.5, abs=1e-12)
    assert model.interp_scalar(0.0, [0.1, 0.2, 0.3], [2.0, 3.0, 5.0]) == 2.0
    assert model.interp_scalar(0.4, [0.1, 0.2, 0.3], [2.0, 3.0, 5.0]) == 5.0
