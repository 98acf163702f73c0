# ----------------------------------------------------------------------
# test_detector_gain.py  detector gain at the lock point against its peak
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from luazi import detector

PERIOD = 1 / 6.0e9
AMPLITUDE = 2e-15      # C
CENTRE = -30e-12       # steepest point of the sine


def sweep_offsets(zero=CENTRE):
    """The sweep's own offsets, moved so that their dense part centres on ZERO."""
    start, stop, _ = detector.DENSE_OFFSETS
    move = zero - (start + stop) / 2
    return [detector.wrap(value + move, PERIOD) for value in detector.target_offsets(1 / PERIOD)]


def sine(offsets, shift):
    """A sine characteristic lowered by SHIFT of its amplitude, so its rising zero moves up the sine."""
    x = 2 * math.pi * (np.asarray(offsets) - CENTRE) / PERIOD
    return AMPLITUDE * (np.sin(x) - shift)


def characteristic(offsets, charge, held=None):
    held = [0.3] * len(offsets) if held is None else list(held)
    return detector.Characteristic(offset_s=list(offsets), charge_c=list(charge), held_v=held, trim=8,
                                   oscillator_hz=1 / PERIOD, pulse_s=1.96e-9, pulse_delay_s=40e-12)


def gain_pct(char):
    return char.gain_ratio * 100


# ---------------------------------------------------------------- known answers

# A peak read where the points lie 25 ps apart comes out up to 4% low, so a
# zero far from the peak reads up to 4% of itself high, never low.
@pytest.mark.parametrize("shift", [0.0, 0.6, -0.6, 0.8])
def test_sine_with_offset(shift):
    zero = CENTRE + math.asin(shift) * PERIOD / (2 * math.pi)
    offsets = sweep_offsets(zero)
    char = characteristic(offsets, sine(offsets, shift))
    assert char.zero_offset_s * 1e12 == pytest.approx(zero * 1e12, abs=0.2)
    expected = 100 * math.sqrt(1 - shift ** 2)
    assert expected - 0.5 <= gain_pct(char) <= expected * 1.04 + 0.5


def test_peak_found_on_either_side():
    # The lock point lies below the steepest point for a positive shift and
    # above it for a negative one.
    for shift, side in ((0.6, 1), (-0.6, -1)):
        zero = CENTRE + math.asin(shift) * PERIOD / (2 * math.pi)
        offsets = sweep_offsets(zero)
        at, slope = characteristic(offsets, sine(offsets, shift)).steepest
        assert at * 1e12 == pytest.approx(CENTRE * 1e12, abs=4)
        assert np.sign(zero - at) == side
        assert slope * 1e3 == pytest.approx(2 * math.pi / PERIOD * AMPLITUDE * 1e3, rel=0.05)


def test_order_of_the_record_does_not_matter():
    offsets = sweep_offsets(CENTRE + math.asin(0.6) * PERIOD / (2 * math.pi))
    charge = sine(offsets, 0.6)
    forward = gain_pct(characteristic(offsets, charge))
    backward = gain_pct(characteristic(offsets[::-1], charge[::-1]))
    assert backward == pytest.approx(forward, abs=1e-9)


def test_falling_side_does_not_count():
    # A sawtooth that rises over two thirds of the period and falls twice as
    # steeply: the largest slope is the rising one, so the ratio is 100%,
    # where the slope's magnitude would give 50%.
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 90, endpoint=False)
    phase = (offsets - CENTRE) / PERIOD % 1
    rise = 2 / 3
    charge = np.where(phase < rise, phase / rise, (1 - phase) / (1 - rise)) * 2 * AMPLITUDE - AMPLITUDE
    char = characteristic(offsets, charge)
    assert gain_pct(char) == pytest.approx(100, abs=0.5)


def test_swapped_sign_reads_the_other_zero():
    # With the charge's sign swapped the loop locks on the sine's other side,
    # where a shift of 0.6 still leaves 80%, and the rising zero lies half a
    # period from the steepest point less the arcsine.
    shift = 0.6
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 120, endpoint=False)
    swapped = characteristic(offsets, -sine(offsets, shift))
    expected = CENTRE + PERIOD / 2 - math.asin(shift) * PERIOD / (2 * math.pi)
    assert swapped.zero_offset_s * 1e12 == pytest.approx(detector.wrap(expected, PERIOD) * 1e12, abs=0.2)
    assert gain_pct(swapped) == pytest.approx(80, abs=1.0)


def test_flat_lock_point_reads_low():
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 120, endpoint=False)
    char = characteristic(offsets, sine(offsets, 0.95))
    assert gain_pct(char) == pytest.approx(100 * math.sqrt(1 - 0.95 ** 2), abs=2.0)
    assert gain_pct(char) < 45


def test_sampled_ratio_leaves_out_the_pump():
    # The held sample falls as a sine about its steepest point, while the
    # charge bends with the pump, so the two ratios differ.
    shift = 0.6
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 120, endpoint=False)
    x = 2 * math.pi * (offsets - CENTRE) / PERIOD
    held = 0.35 - 0.2 * np.sin(x)
    charge = AMPLITUDE * (np.sin(x) - shift) * (1 + 0.3 * np.sin(x))
    char = characteristic(offsets, charge, held)
    assert char.sampled_ratio * 100 == pytest.approx(80, abs=1.0)
    assert abs(gain_pct(char) - 80) > 3


# ---------------------------------------------------------------- garbled input

def test_gap_wider_than_a_fifth_fails():
    offsets = list(np.linspace(-60e-12, 40e-12, 30))
    with pytest.raises(detector.DetectorError):
        characteristic(offsets, sine(offsets, 0.0)).gain_ratio


def test_nan_fails():
    offsets = sweep_offsets()
    charge = sine(offsets, 0.0)
    charge[3] = float("nan")
    with pytest.raises(detector.DetectorError):
        characteristic(offsets, charge).gain_ratio


def test_too_few_points_fail():
    offsets = [-60e-12, -20e-12, 20e-12]
    with pytest.raises(detector.DetectorError):
        detector.steepest(offsets, sine(offsets, 0.0), PERIOD)


def test_record_longer_than_a_period_fails():
    offsets = np.linspace(-PERIOD / 2, PERIOD * 0.6, 60)
    with pytest.raises(detector.DetectorError):
        detector.steepest(offsets, sine(offsets, 0.0), PERIOD)
