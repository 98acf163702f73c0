# ----------------------------------------------------------------------
# test_detector_point.py  where the model's detector sweep runs the ring
# ----------------------------------------------------------------------

import pytest

from luazi import model


def tuning(points, band="10"):
    return {"shape_band": band, "curves": {band: points, "11": [[0.34, 6.6e9]]}}


def test_point_between_measured_points():
    band, vctrl, kv = model.detector_point(tuning([[0.22, 5.7e9], [0.34, 6.1e9], [0.43, 6.4e9]]))
    assert band == 10
    assert vctrl == pytest.approx(0.22 + 0.3e9 / (0.4e9 / 0.12), rel=1e-12)
    assert kv == pytest.approx(0.4e9 / 0.12, rel=1e-12)


def test_point_beyond_the_curve_follows_its_end_segment():
    band, vctrl, kv = model.detector_point(tuning([[0.22, 6.1e9], [0.34, 6.3e9], [0.43, 6.4e9]]))
    assert kv == pytest.approx(0.2e9 / 0.12, rel=1e-12)
    assert vctrl == pytest.approx(0.22 - 0.1e9 / kv, rel=1e-12)


def test_order_of_points_does_not_matter():
    forward = model.detector_point(tuning([[0.22, 5.7e9], [0.34, 6.1e9], [0.43, 6.4e9]]))
    backward = model.detector_point(tuning([[0.43, 6.4e9], [0.22, 5.7e9], [0.34, 6.1e9]]))
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("bad", [
    {"shape_band": "10", "curves": {}},
    {"curves": {"10": [[0.3, 6e9], [0.4, 6.5e9]]}},
    tuning([[0.3, 6.0e9]]),
    tuning([[0.2, 6.2e9], [0.4, 5.9e9]]),
    tuning([[0.3, "x"], [0.4, 6.5e9]]),
    tuning([[0.45, 5.0e9], [0.50, 5.1e9]]),
])
def test_unusable_tuning_fails(bad):
    with pytest.raises(model.ModelError):
        model.detector_point(bad)
