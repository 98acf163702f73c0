# ----------------------------------------------------------------------
# test_agreement.py  model against transistors on the phase step
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from luazi import model

SETTLED = -30e-12
HEIGHT  = 40e-12


def square_step(high=50, low=50, settled=SETTLED, height=HEIGHT):
    """HIGH cycles at HEIGHT above SETTLED, then LOW cycles at SETTLED.

    Against the last 50 cycles its rms about the settled value is
    HEIGHT sqrt(HIGH / (HIGH + LOW))."""
    return np.concatenate([np.full(high, settled + height), np.full(low, settled)])


def decay(start_ps, settled_ps, cycles=120, tau=8.0):
    k = np.arange(cycles)
    return (settled_ps + (start_ps - settled_ps) * np.exp(-k / tau)) * 1e-12


# ---------------------------------------------------------------- known answers

def test_same_trajectory_agrees_exactly():
    tx = decay(10.0, -30.0)
    result = model.agreement(tx, tx.copy())
    assert result["model_error_pct"] == 0.0
    assert result["model_error_max_pct"] == 0.0
    assert result["model_settled_ps"] == pytest.approx(-30.0, abs=0.01)


def test_constant_offset_is_rms_over_the_transistors_spread():
    # 4 ps everywhere against a spread of 40 ps / sqrt(2): 14.14%
    tx = square_step()
    result = model.agreement(tx, tx + 4e-12)
    assert result["model_error_pct"] == pytest.approx(100 * 4 * math.sqrt(2) / 40, rel=1e-9)
    assert result["transistor_spread_ps"] == pytest.approx(40 / math.sqrt(2), rel=1e-9)
    assert result["settled_difference_ps"] == pytest.approx(4.0, rel=1e-9)
    # the largest-difference form, against the 40 ps step
    assert result["model_error_max_pct"] == pytest.approx(10.0, rel=1e-9)


def test_doubling_the_difference_doubles_the_figure():
    tx = square_step()
    once = model.agreement(tx, tx + 3e-12)["model_error_pct"]
    twice = model.agreement(tx, tx + 6e-12)["model_error_pct"]
    assert twice == pytest.approx(2 * once, rel=1e-9)
    assert once == pytest.approx(100 * 3 * math.sqrt(2) / 40, rel=1e-9)


def test_a_model_early_or_late_gives_the_same_magnitude():
    tx = square_step()
    assert model.agreement(tx, tx - 4e-12)["model_error_pct"] == pytest.approx(
        model.agreement(tx, tx + 4e-12)["model_error_pct"], rel=1e-12)
    assert model.agreement(tx, tx - 4e-12)["settled_difference_ps"] == pytest.approx(-4.0, rel=1e-9)


def test_difference_confined_to_the_step():
    # half the step's height in its 50 high cycles alone: rms 20/sqrt(2) ps
    # over a spread of 40/sqrt(2) ps
    tx = square_step()
    md = tx.copy()
    md[:50] -= 20e-12
    assert model.agreement(tx, md)["model_error_pct"] == pytest.approx(50.0, rel=1e-9)


def test_argument_order_matters():
    # the model follows half the transistors' step: against the transistors
    # that is 50%; read the wrong way round the reference halves and it is 100%
    tx = square_step()
    md = SETTLED + 0.5 * (tx - SETTLED)
    assert model.agreement(tx, md)["model_error_pct"] == pytest.approx(50.0, rel=1e-9)
    assert model.agreement(md, tx)["model_error_pct"] == pytest.approx(100.0, rel=1e-9)


def test_settled_value_is_the_transistors_last_cycles():
    # The settled value is the mean of the transistors' last 50 cycles: one
    # cycle more would take in a high cycle and move the spread, the first
    # cycles would read the step, and the model's cycles would read its offset.
    tx = square_step()
    md = tx + 4e-12
    expected = 100 * 4 * math.sqrt(2) / 40
    assert model.agreement(tx, md, settle=50)["model_error_pct"] == pytest.approx(expected, rel=1e-9)
    shifted = 40 / 51
    spread = math.sqrt((50 * (40 - shifted) ** 2 + 50 * shifted ** 2) / 100)
    assert model.agreement(tx, md, settle=51)["model_error_pct"] == pytest.approx(100 * 4 / spread, rel=1e-9)
    assert abs(model.agreement(tx, md, settle=51)["model_error_pct"] - expected) > 0.05


def test_settled_value_is_not_zero():
    # a figure that read the error about zero would see -30 ps as spread
    tx = square_step()
    md = tx + 4e-12
    about_zero = 100 * 4 / math.sqrt(np.mean(tx ** 2) * 1e24)
    result = model.agreement(tx, md)["model_error_pct"]
    assert result == pytest.approx(100 * 4 * math.sqrt(2) / 40, rel=1e-9)
    assert abs(result - about_zero) > 1.0


def test_only_the_shared_cycles_count():
    tx = square_step()
    longer = np.concatenate([tx + 4e-12, np.full(40, 50e-12)])
    result = model.agreement(tx, longer)
    assert result["compared_cycles"] == 100
    assert result["model_error_pct"] == pytest.approx(100 * 4 * math.sqrt(2) / 40, rel=1e-9)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-12, np.nan] * 60), np.array([1e-12, np.inf] * 60),
                                 np.zeros((60, 2)), "garbled", None, ["1e-12", "x"] * 60])
def test_garbled_trajectories_fail(bad):
    with pytest.raises(model.ModelError):
        model.agreement(square_step(), bad)
    with pytest.raises(model.ModelError):
        model.agreement(bad, square_step())


def test_short_runs_fail():
    with pytest.raises(model.ModelError, match="fewer than"):
        model.agreement(square_step(high=0, low=50), square_step(high=0, low=50))
    with pytest.raises(model.ModelError, match="fewer than"):
        model.agreement(square_step(), square_step()[:50])


def test_flat_transistors_fail():
    flat = np.full(100, SETTLED)
    with pytest.raises(model.ModelError, match="no step"):
        model.agreement(flat, flat + 1e-12)


@pytest.mark.parametrize("settle", [0, -5, 2.5, True, "50"])
def test_bad_settle_count_fails(settle):
    with pytest.raises(model.ModelError, match="settle"):
        model.agreement(square_step(), square_step(), settle=settle)
