# ----------------------------------------------------------------------
# test_calibrate_compliance.py  VCTRL held to the pump's compliance range
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "tb" / "calibrate")]

import harness  # noqa: E402

from luazi import model  # noqa: E402


def state(vctrl):
    return model.State(time_s=1e-6, vctrl_v=vctrl, c1_v=vctrl, frequency_hz=6e9, phase_error_s=0.0)


def bench(status=None):
    fixture = harness.Bench(None, None)
    fixture.cycles = 2500
    fixture.status = status
    return fixture


@pytest.mark.parametrize("vctrl", [0.15, 0.151, 0.325, 0.499, 0.50])
def test_inside_the_range_passes(vctrl):
    bench().check_compliance({"en": 1}, state(vctrl))


@pytest.mark.parametrize("vctrl", [0.149, 0.037, 0.0, 0.501, 0.70])
def test_either_side_stops_the_case(vctrl):
    locked = harness.Status(state=harness.LOCKED, locked=True, fail=False, err=False, reason=0)
    with pytest.raises(harness.HarnessError, match=r"VCTRL .* at 10\.000 us \(LOCKED\) lies outside"):
        bench(locked).check_compliance({"en": 1}, state(vctrl))


def test_disabled_ring_is_not_judged():
    bench().check_compliance({"en": 0}, state(0.0))


def test_garbled_voltage_stops_the_case():
    with pytest.raises(harness.HarnessError, match="no state read yet"):
        bench().check_compliance({"en": 1}, state(float("nan")))
