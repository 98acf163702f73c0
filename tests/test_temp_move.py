# ----------------------------------------------------------------------
# test_temp_move.py  the loop with band and TRIM held from another temperature
# ----------------------------------------------------------------------

import copy
import math

import pytest

from luazi import model
from test_model import GAIN, VH, VL, VM, synthetic_fit, vm_frequency
from test_model_tuning import RecordingSweep

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
"""


# ---------------------------------------------------------------- the header's temperature

def test_header_temperature_and_its_copy(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert model.header_temperature(header) == 25.0
    hot = model.header_at(header, tmp_path / "ends", 100)
    assert model.header_temperature(hot) == 100.0
    assert hot.read_text() == HEADER.replace(".temp 25", ".temp 100")
    cold = model.header_at(header, tmp_path / "ends", 0.0)
    assert model.header_temperature(cold) == 0.0
    assert header.read_text() == HEADER


@pytest.mark.parametrize("text, match", [
    (HEADER.replace(".temp 25\n", ""), "0 times"),
    (HEADER + ".temp 27\n", "2 times"),
    (HEADER.replace(".temp 25", ".temp hot"), "not a number"),
])
def test_header_without_one_numeric_temp_fails(tmp_path, text, match):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(model.ModelError, match=match):
        model.header_temperature(header)
    with pytest.raises(model.ModelError):
        model.header_at(header, tmp_path / "ends", 100)


def test_missing_header_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.header_temperature(tmp_path / "missing.spice")


# ---------------------------------------------------------------- the held loop

def bent_fit(scale=1.0, upper_gain=GAIN / 2):
    """The synthetic corner with every frequency times SCALE and the shape band's gain UPPER_GAIN above VH."""
    fit = synthetic_fit()
    tuning = copy.deepcopy(fit.tuning)
    f10 = vm_frequency(10)
    shape = [[v, f10 * (1 + GAIN * (v - VM))] for v in (0.15, VL, VM, VH)]
    top = f10 * (1 + GAIN * (VH - VM))
    shape += [[v, top + f10 * upper_gain * (v - VH)] for v in (0.50, 0.55, 0.60)]
    tuning["curves"]["10"] = shape
    tuning["vm_hz"] = {b: f * scale for b, f in tuning["vm_hz"].items()}
    tuning["curves"] = {b: [[v, f * scale] for v, f in points] for b, points in tuning["curves"].items()}
    return synthetic_fit(tuning=tuning)


def test_a_move_to_the_same_fit_is_the_loop_in_place():
    fit = bent_fit()
    own = model.dynamics(fit, 24, gain_target=64)
    moved = model.temperature_move(fit, fit, 24, gain_target=64)
    assert (moved["band"], moved["trim"], moved["reached"], moved["trim_failed"]) == (11, 5, True, False)
    assert moved["vctrl_v"] == pytest.approx(own["vctrl_v"], abs=1e-6)
    assert moved["vctrl_cal_v"] == pytest.approx(own["vctrl_v"], abs=1e-6)
    assert moved["bw_mhz"] == pytest.approx(own["bw_mhz"], abs=1e-3)
    assert moved["peaking_db"] == pytest.approx(own["peaking_db"], abs=1e-3)


def test_a_slower_ring_holds_the_band_higher_where_its_gain_is_halved():
    # Band 11 at 0.88 of its speed meets 6.0 GHz above VH, where the shape
    # band's gain is half, so the held loop has Kv / 2 and TRIM 5 of the cold end.
    cold, hot = bent_fit(), bent_fit(scale=0.88)
    moved = model.temperature_move(cold, hot, 24, gain_target=64)
    assert (moved["band"], moved["trim"]) == (11, 5)
    f_band = 0.88 / 162e-12
    top = f_band * (1 + GAIN * (VH - VM))
    expected_v = VH + (6.0e9 - top) / (f_band * GAIN / 2)
    assert moved["vctrl_v"] * 1e3 == pytest.approx(expected_v * 1e3, abs=0.5)
    assert moved["vctrl_v"] > VH > moved["vctrl_cal_v"]
    assert moved["kv_hz_per_v"] / 1e9 == pytest.approx(f_band * GAIN / 2 / 1e9, abs=0.01)
    loop = model.open_loop(hot.charge_slope(5), model.PERIOD, hot.r_ohm, hot.c1_f, hot.c2_f,
                           f_band * GAIN / 2 / 6.0e9, hot.lowpass_s)
    bandwidth, peaking = model.closed_loop_figures(loop)
    assert moved["bw_mhz"] == pytest.approx(bandwidth / 1e6, abs=0.05)
    assert moved["peaking_db"] == pytest.approx(peaking, abs=0.02)
    in_place = model.dynamics(cold, 24, gain_target=64)
    assert moved["bw_mhz"] < 0.75 * in_place["bw_mhz"]
    assert moved["peaking_db"] > in_place["peaking_db"] + 0.2


def test_a_faster_ring_holds_the_band_lower():
    hot, cold = bent_fit(), bent_fit(scale=1.03)
    moved = model.temperature_move(hot, cold, 24, gain_target=64)
    assert moved["vctrl_v"] < moved["vctrl_cal_v"]
    assert moved["band"] == 11


def test_a_band_that_no_longer_reaches_the_rate_counts_as_no_bandwidth():
    moved = model.temperature_move(bent_fit(), bent_fit(scale=0.7), 24, gain_target=64)
    assert moved["reached"] is False
    assert moved["bw_mhz"] == 0.0
    assert math.isnan(moved["peaking_db"])


def test_a_failed_trim_at_calibration_is_flagged_and_clamped():
    moved = model.temperature_move(bent_fit(), bent_fit(), 24, gain_target=1000000)
    assert moved["trim_failed"] is True
    assert 0 <= moved["trim"] <= 15


def test_every_direction_and_n_is_figured():
    fits = {0.0: bent_fit(), 100.0: bent_fit(scale=0.97)}
    moves = model.temperature_moves(fits, ndivs=(23, 24), gain_target=64)
    assert sorted(moves) == [(0.0, 100.0, 23), (0.0, 100.0, 24), (100.0, 0.0, 23), (100.0, 0.0, 24)]
    with pytest.raises(model.ModelError):
        model.temperature_moves({0.0: bent_fit()})


# ---------------------------------------------------------------- the worst of the moves

def move(bw, peaking):
    return {"bw_mhz": bw, "peaking_db": peaking}


def test_move_span_picks_in_both_orders():
    a, b = (0.0, 100.0, 20), (100.0, 0.0, 24)
    for first, second in ((a, b), (b, a)):
        moves = {first: move(4.3, 1.8), second: move(9.1, 0.6)}
        span = model.move_span(moves)
        assert span["bw_min"] == (4.3, first)
        assert span["bw_max"] == (9.1, second)
        assert span["peaking"] == (1.8, first)
        moves = {first: move(9.1, 0.6), second: move(4.3, 1.8)}
        span = model.move_span(moves)
        assert span["bw_min"] == (4.3, second)
        assert span["peaking"] == (1.8, second)


def test_move_span_with_an_unreached_move():
    moves = {(0.0, 100.0, 20): move(0.0, math.nan), (100.0, 0.0, 20): move(8.0, 0.9)}
    span = model.move_span(moves)
    assert span["bw_min"] == (0.0, (0.0, 100.0, 20))
    assert span["peaking"] == (0.9, (100.0, 0.0, 20))
    only = model.move_span({(0.0, 100.0, 20): move(0.0, math.nan)})
    assert math.isnan(only["peaking"][0]) and only["peaking"][1] is None
    with pytest.raises(model.ModelError):
        model.move_span({})


# ---------------------------------------------------------------- points for the end fits

def test_tuning_points_add_bands_and_shape_points_and_skip_known(monkeypatch, tmp_path):
    monkeypatch.setattr(model.osc, "Sweep", RecordingSweep)
    taps = {"vl": VL, "vm": VM, "vh": VH}
    first = model.tuning_points("header", "netlist", tmp_path, 0.7, taps, extra_v=(0.55, 0.60))
    shape = first["shape_band"]
    assert sorted(v for v, _ in first["curves"][shape]) == [0.15, VL, VM, VH, 0.50, 0.55, 0.60, 0.7]
    again = model.tuning_points("header", "netlist", tmp_path, 0.7, taps, extra_v=(0.55, 0.60),
                                bands=(3,), known=first)
    assert RecordingSweep.last.points == [(3, VM), (3, VH)]
    assert sorted(v for v, _ in again["curves"]["3"]) == [VM, VH]
    assert again["curves"][shape] == first["curves"][shape]


def test_tuning_points_refuse_bad_bands_and_a_garbled_known(monkeypatch, tmp_path):
    monkeypatch.setattr(model.osc, "Sweep", RecordingSweep)
    taps = {"vl": VL, "vm": VM, "vh": VH}
    with pytest.raises(model.ModelError, match="codes from 0 to 15"):
        model.tuning_points("header", "netlist", tmp_path, 0.7, taps, bands=(16,))
    with pytest.raises(model.ModelError, match="known tuning"):
        model.tuning_points("header", "netlist", tmp_path, 0.7, taps, known={"curves": {"10": [[0.3]]}})
