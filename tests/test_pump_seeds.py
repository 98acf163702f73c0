# ----------------------------------------------------------------------
# test_pump_seeds.py  pump figures over mismatch seeds
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import detector


def trim(step=0.75, up=96.0, down=95.25, largest=0.9, rising=()):
    return {"step_mv": step, "up_mv": up, "down_mv": down, "largest_step_mv": largest, "rising_codes": list(rising)}


def seeds(offsets=(10.0, -10.0, 30.0, -10.0), trims=None, drifts=(2.0, -3.0, 1.0, 4.0)):
    gm = [12e-6, 13e-6, 11e-6, 12e-6]
    return detector.seed_figures(list(offsets), gm, trims or [trim() for _ in offsets], list(drifts))


# ---------------------------------------------------------------- known answers
def test_seed_figures_known():
    figures = seeds()
    # offsets 10, -10, 30, -10: mean 5, sample sigma 19.149
    assert figures["pump_offset_mean_mv"] == pytest.approx(5.0, abs=1e-9)
    assert figures["pump_offset_sigma_mv"] == pytest.approx(19.1485, abs=1e-3)
    assert figures["gm_sigma_pct"] == pytest.approx(6.8041, abs=1e-3)
    assert figures["ofs_step_mv"] == pytest.approx(0.75, abs=1e-9)
    assert figures["ofs_reach_mv"] == pytest.approx(95.25, abs=1e-9)
    assert figures["ofs_range_margin_mv"] == pytest.approx(95.25 - 5.0 - 3 * 19.1485, abs=1e-3)
    assert figures["ofs_monotonic_seeds"] == 4
    assert figures["drift_mean_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["drift_worst_mv"] == pytest.approx(4.0, abs=1e-9)


def test_margin_takes_the_mean_as_a_magnitude():
    ahead = seeds(offsets=(10.0, -10.0, 30.0, -10.0))
    behind = seeds(offsets=(-10.0, 10.0, -30.0, 10.0))
    assert behind["pump_offset_mean_mv"] == pytest.approx(-5.0, abs=1e-9)
    assert behind["ofs_range_margin_mv"] == pytest.approx(ahead["ofs_range_margin_mv"], abs=1e-9)


def test_double_spread_halves_nothing():
    wide = seeds(offsets=(20.0, -20.0, 60.0, -20.0))
    assert wide["pump_offset_sigma_mv"] == pytest.approx(38.297, abs=1e-3)
    assert wide["ofs_range_margin_mv"] == pytest.approx(95.25 - 10.0 - 3 * 38.297, abs=1e-2)


# ---------------------------------------------------------------- worst picks in both orders
@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_reach_either_side_and_order(order):
    trims = [trim(up=120.0, down=110.0), trim(up=70.0, down=130.0), trim(up=125.0, down=80.0), trim()]
    figures = seeds(trims=[trims[index] for index in order])
    assert figures["ofs_reach_mv"] == pytest.approx(70.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_largest_step_over_seeds_either_order(order):
    trims = [trim(largest=0.9), trim(largest=1.7), trim(largest=1.1), trim(largest=0.8)]
    figures = seeds(trims=[trims[index] for index in order])
    assert figures["ofs_largest_step_mv"] == pytest.approx(1.7, abs=1e-9)


@pytest.mark.parametrize("drifts, worst", [((2.0, -9.0, 1.0, 4.0), -9.0), ((9.0, -2.0, 1.0, -4.0), 9.0)])
def test_worst_drift_keeps_its_sign(drifts, worst):
    assert seeds(drifts=drifts)["drift_worst_mv"] == pytest.approx(worst, abs=1e-9)


def test_non_monotonic_seeds_counted():
    trims = [trim(), trim(rising=[127]), trim(), trim(rising=[63, 191])]
    assert seeds(trims=trims)["ofs_monotonic_seeds"] == 2


# ---------------------------------------------------------------- bad input
def test_too_few_or_unequal_seeds_fail():
    with pytest.raises(detector.DetectorError):
        detector.seed_figures([1.0, 2.0], [1e-5, 1e-5], [trim(), trim()], [0.0, 0.0])
    with pytest.raises(detector.DetectorError):
        detector.seed_figures([1.0, 2.0, 3.0], [1e-5, 1e-5], [trim()] * 3, [0.0] * 3)
    with pytest.raises(detector.DetectorError):
        detector.seed_figures([1.0, 2.0, 3.0], [1e-5] * 3, [trim()] * 2, [0.0] * 3)


def test_garbled_seed_fails():
    with pytest.raises(detector.DetectorError):
        detector.seed_figures([1.0, float("nan"), 3.0], [1e-5] * 3, [trim()] * 3, [0.0] * 3)
    with pytest.raises(detector.DetectorError):
        detector.seed_figures([1.0, 2.0, 3.0], [1e-5, 0.0, 1e-5], [trim()] * 3, [0.0] * 3)
    broken = trim()
    del broken["up_mv"]
    with pytest.raises(detector.DetectorError, match="incomplete"):
        detector.seed_figures([1.0, 2.0, 3.0], [1e-5] * 3, [trim(), broken, trim()], [0.0] * 3)


# ---------------------------------------------------------------- drift records
def write_drift(folder, balances, vref=0.34):
    vs = np.round(np.arange(0.05, 0.6501, 0.005), 6)[::-1]
    for temp, balance in zip(detector.DRIFT_TEMPS, balances):
        rows = [f"{v:.6f} {-12e-6 * (v - balance):.6e} {v:.6f} {vref:.6f}" for v in vs]
        (folder / f"drift_{temp}.dat").write_text("\n".join(rows) + "\n")


def test_balance_offsets_known(tmp_path):
    write_drift(tmp_path, (0.352, 0.331))
    cold, hot = detector.balance_offsets(tmp_path)
    assert cold == pytest.approx(12.0, abs=1e-3)
    assert hot == pytest.approx(-9.0, abs=1e-3)


def test_balance_offsets_missing_or_garbled_fail(tmp_path):
    with pytest.raises(detector.DetectorError):
        detector.balance_offsets(tmp_path)
    write_drift(tmp_path, (0.352, 0.331))
    text = (tmp_path / "drift_100.dat").read_text().splitlines()
    (tmp_path / "drift_100.dat").write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(detector.DetectorError, match="not one sweep"):
        detector.balance_offsets(tmp_path)
    (tmp_path / "drift_100.dat").write_text("\n".join(text[:-1] + ["0.05 nan 0.05 0.34"]) + "\n")
    with pytest.raises(detector.DetectorError):
        detector.balance_offsets(tmp_path)


def test_drift_deck_sets_both_temperatures():
    deck = detector.drift_deck("header.sp", "cells.sp", 0.33)
    lines = deck.splitlines()
    assert lines.index("option temp=0") < lines.index("wrdata drift_0.dat i(vctl) v(vref)") \
        < lines.index("option temp=100") < lines.index("wrdata drift_100.dat i(vctl) v(vref)")
    assert "ssen vip 0 0 0 0 0 0 0 vip 0 0 0 0 0 0 0 vctrl c1top vref pump" in deck
