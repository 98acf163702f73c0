# ----------------------------------------------------------------------
# test_detector_read.py  held-sample read and offset placement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from luazi import detector

VDD       = 0.7
OSC_HZ    = 6.0e9
OSC_T     = 1 / OSC_HZ
EDGE_RATE = 1e10          # V/s, 10 mV/ps on both edges
RAMP      = VDD / EDGE_RATE
FLAT      = OSC_T / 2 - RAMP
FIRST     = 0.5e-9
STEP      = 0.5e-12


def trapezoid(t):
    """Rising through VDD/2 at t = 0, falling through it half a period later, 10 mV/ps each way."""
    x = np.mod(np.asarray(t) + RAMP / 2, OSC_T)
    return np.select([x < RAMP, x < RAMP + FLAT, x < 2 * RAMP + FLAT],
                     [EDGE_RATE * x, VDD, VDD - EDGE_RATE * (x - RAMP - FLAT)], 0.0)


def held_record(offsets):
    """SCK falls every 4 ns, the ring's rising crossing OFFSETS after each fall.

    VS follows OSC_S while SCK is high and holds its value from SCK's fall
    while SCK is low. The track phase after SCK rises sees the ring move on."""
    offsets = np.asarray(offsets, float)
    samples = FIRST + 4e-9 * np.arange(offsets.size + 1)
    time = np.arange(0.0, samples[-1] + 1e-9, STEP)
    phase = np.interp(time, samples, np.append(offsets, offsets[-1]))
    osc = trapezoid(time - samples[0] - phase)

    corners_t, corners_v = [0.0], [VDD]
    for s in samples:
        corners_t += [s - 5e-12, s + 5e-12, s + 2e-9 - 5e-12, s + 2e-9 + 5e-12]
        corners_v += [VDD, 0.0, 0.0, VDD]
    sck = np.interp(time, corners_t, corners_v)

    vs = osc.copy()
    for s, offset in zip(samples, np.append(offsets, offsets[-1])):
        hold = (time >= s) & (time < s + 2e-9)
        vs[hold] = float(trapezoid(-offset))
    pulse = np.zeros(time.size)
    for s in samples:
        pulse[(time >= s + 40e-12) & (time < s + 1.94e-9)] = VDD
    data = {"v(sck)": sck, "v(osc_s)": osc, "v(vs)": vs, "i(vsense)": np.zeros(time.size), "v(pulse)": pulse}
    return time, data


# ---------------------------------------------------------------- held sample

def test_held_sample_on_the_rising_edge_both_signs():
    # a late ring (positive offset) is still low at the instant
    time, data = held_record([10e-12, -10e-12, 0.0])
    _, offsets, _, held, _, _ = detector.cycle_figures(time, data, VDD, OSC_HZ)
    assert offsets[:3] == pytest.approx([10e-12, -10e-12, 0.0], abs=0.1e-12)
    assert held[:3] == pytest.approx([VDD / 2 - 0.1, VDD / 2 + 0.1, VDD / 2], abs=1e-3)


def test_held_sample_on_the_falling_edge_both_signs():
    # the falling crossing 10 ps after the instant leaves the sample high,
    # 10 ps before it leaves it low, and the offset reads the rising edges
    half = OSC_T / 2
    time, data = held_record([10e-12 - half, -10e-12 + half])
    _, offsets, _, held, _, _ = detector.cycle_figures(time, data, VDD, OSC_HZ)
    assert offsets[:2] == pytest.approx([10e-12 - half, -10e-12 + half], abs=0.1e-12)
    assert held[:2] == pytest.approx([VDD / 2 + 0.1, VDD / 2 - 0.1], abs=1e-3)


def test_held_sample_is_read_after_the_sampling_edge():
    # the track phase after SCK rises shows the ring, not the sample
    time, data = held_record([10e-12, -10e-12])
    samples, _, _, held, _, _ = detector.cycle_figures(time, data, VDD, OSC_HZ)
    rises = samples + 2e-9
    tracking = np.interp(rises + detector.HOLD_READ, time, data["v(vs)"])
    assert np.max(np.abs(tracking[:2] - held[:2])) > 0.05
    assert held[0] < held[1]


def test_sampled_slope_from_the_held_read():
    offsets = np.concatenate([np.arange(-20e-12, 21e-12, 4e-12), [60e-12, -60e-12]])
    time, data = held_record(offsets)
    _, found, _, held, _, _ = detector.cycle_figures(time, data, VDD, OSC_HZ)
    found, held = found[:offsets.size], held[:offsets.size]
    slope = -detector.local_slope(found, held, 0.0, OSC_T)
    assert slope == pytest.approx(EDGE_RATE, rel=1e-3)


# ---------------------------------------------------------------- free run and placement

def free_record(frequency, anchor, delay, first=6e-9, stop=18e-9):
    time = np.arange(0.0, stop, STEP)
    osc = trapezoid((time - anchor) * frequency * OSC_T)
    falls = first + 4e-9 * np.arange(int((stop - first) / 4e-9) + 1) + delay
    corners_t, corners_v = [0.0], [VDD]
    for s in falls:
        corners_t += [s - 5e-12, s + 5e-12, s + 2e-9 - 5e-12, s + 2e-9 + 5e-12]
        corners_v += [VDD, 0.0, 0.0, VDD]
    return time, osc, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("frequency", [5.0e9, 6.013e9, 7.0e9])
def test_free_run_phase_known(frequency):
    anchor, delay = 31.7e-12, 62e-12
    time, osc, sck = free_record(frequency, anchor, delay)
    found_f, found_anchor, found_delay = detector.free_run_phase(time, osc, sck, VDD)
    assert found_f == pytest.approx(frequency, rel=2e-5)
    grid = found_anchor - anchor
    assert detector.wrap(grid, 1 / frequency) == pytest.approx(0.0, abs=0.1e-12)
    assert found_delay == pytest.approx(delay, abs=0.1e-12)


def test_free_run_phase_refuses_too_few_edges_or_no_sampling():
    time, osc, sck = free_record(6e9, 0.0, 62e-12)
    with pytest.raises(detector.DetectorError, match="too few"):
        detector.free_run_phase(time, osc, sck, VDD, fit_from=17.5e-9)
    with pytest.raises(detector.DetectorError, match="never fell"):
        detector.free_run_phase(time, osc, np.full(time.size, VDD), VDD)
    wobbly = osc.copy()
    wobbly[(time > 10e-9) & (time < 10.5e-9)] = 0.0
    with pytest.raises(detector.DetectorError):
        detector.free_run_phase(time, wobbly, sck, VDD)


@pytest.mark.parametrize("frequency, anchor", [(6.0e9, 5e-12), (5.37e9, -71e-12), (6.98e9, 120e-12)])
def test_placed_shifts_land_on_their_targets(frequency, anchor):
    delay = 62e-12
    targets = detector.target_offsets(frequency)
    shifts = detector.placed_shifts(targets, frequency, anchor, delay)
    assert shifts[:detector.SETTLE_CYCLES] == [0.0] * detector.SETTLE_CYCLES
    period = 1 / frequency
    for k, (target, shift) in enumerate(zip(targets, shifts[detector.SETTLE_CYCLES:]),
                                        start=detector.SETTLE_CYCLES):
        instant = detector.FIRST_SAMPLE + k * detector.PERIOD + delay + shift
        offset = detector.wrap(anchor - instant, period)
        assert offset == pytest.approx(target, abs=1e-15)
        assert abs(shift) <= period / 2


def test_a_later_instant_lowers_the_offset():
    # with the ring's crossing fixed, one shift 5 ps later than another
    # gives an offset 5 ps lower
    frequency, anchor, delay = 6e9, 0.0, 62e-12
    base = detector.placed_shifts([-30e-12], frequency, anchor, delay, settle=0)[0]
    moved = detector.placed_shifts([-35e-12], frequency, anchor, delay, settle=0)[0]
    assert moved - base == pytest.approx(5e-12, abs=1e-16)


def test_target_offsets_cover_one_period():
    for frequency in (5.0e9, 6.0e9, 7.0e9):
        period = 1 / frequency
        targets = np.sort(detector.target_offsets(frequency))
        assert targets.max() - targets.min() < period
        gaps = np.diff(np.append(targets, targets[0] + period))
        assert gaps.max() < 26e-12
        near = targets[(targets > -40e-12) & (targets < -20e-12)]
        assert near.size >= 4


# ---------------------------------------------------------------- free run on frequency

class Stop(Exception):
    pass


def steered(monkeypatch, tmp_path, kv_true=4.5e9, f_at=lambda v: 6.0e9 + 4.5e9 * (v - 0.30)):
    """Run sweep() with the simulator replaced: each free run rings at F_AT(VCTRL of its deck)."""
    runs = []

    def fake_steps(make_deck, folder, name, stop):
        text = make_deck(3e-12)
        vctrl = float(text.split("v(vring)=")[1].split()[0])
        runs.append(vctrl)
        return 3e-12

    def fake_read(path, names):
        frequency = f_at(runs[-1])
        time, osc, sck = free_record(frequency, 10e-12, 62e-12)
        return time, {"v(osc_s)": osc, "v(sck)": sck}

    def fake_run(*args, **kwargs):
        raise Stop

    monkeypatch.setattr(detector, "_run_steps", fake_steps)
    monkeypatch.setattr(detector.measure, "read_wrdata", fake_read)
    monkeypatch.setattr(detector.ngspice, "run", fake_run)
    monkeypatch.setattr(detector.Path, "unlink", lambda self: None)
    return runs


def test_free_run_steers_vctrl_onto_the_target(monkeypatch, tmp_path):
    runs = steered(monkeypatch, tmp_path)
    with pytest.raises(Stop):
        detector.sweep(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "run", VDD, 10, 0.29,
                       target_hz=6.0e9, kv_hz_per_v=3.0e9)
    assert runs[0] == pytest.approx(0.29)
    assert abs(6.0e9 + 4.5e9 * (runs[-1] - 0.30) - 6.0e9) <= detector.FREE_ERROR_HZ
    assert 2 <= len(runs) <= detector.FREE_ATTEMPTS


def test_free_run_without_a_target_keeps_vctrl(monkeypatch, tmp_path):
    runs = steered(monkeypatch, tmp_path)
    with pytest.raises(Stop):
        detector.sweep(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "run", VDD, 10, 0.29)
    assert runs == [pytest.approx(0.29)]


def test_free_run_that_cannot_reach_the_target_fails(monkeypatch, tmp_path):
    steered(monkeypatch, tmp_path, f_at=lambda v: 5.5e9)
    with pytest.raises(detector.DetectorError):
        detector.sweep(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "run", VDD, 10, 0.29,
                       target_hz=6.0e9, kv_hz_per_v=3.0e9)
    with pytest.raises(detector.DetectorError, match="positive Kv"):
        detector.sweep(tmp_path / "h.sp", tmp_path / "c.sp", tmp_path / "run", VDD, 10, 0.29, target_hz=6.0e9)


# ---------------------------------------------------------------- slope at the zero

def bent(offset, zero=-26e-12):
    """A held-sample curve with curvature: 9 mV/ps at ZERO, steeper later."""
    d = np.asarray(offset) - zero
    return 0.35 - 9e9 * d - 2e20 * d ** 2


def test_slope_is_the_derivative_at_the_zero_for_a_bent_curve():
    offsets = np.arange(-60e-12, 0e-12, 4.5e-12)
    slope = detector.local_slope(offsets, bent(offsets), -26e-12, OSC_T)
    assert slope == pytest.approx(-9e9, rel=0.01)


def test_slope_does_not_move_with_the_points_positions():
    # the same curve read at points shifted by a fraction of their spacing
    found = []
    for shift in np.linspace(0, 4.5e-12, 7):
        offsets = np.arange(-60e-12, 0e-12, 4.5e-12) + shift
        found.append(detector.local_slope(offsets, bent(offsets), -26e-12, OSC_T))
    assert max(found) - min(found) < 0.01 * 9e9


def test_slope_sign_and_scale():
    offsets = np.arange(-60e-12, 0e-12, 4.5e-12)
    assert detector.local_slope(offsets, 2 * bent(offsets), -26e-12, OSC_T) == pytest.approx(-18e9, rel=0.01)
    assert detector.local_slope(offsets, -bent(offsets), -26e-12, OSC_T) == pytest.approx(9e9, rel=0.01)


def test_slope_needs_points_past_both_edges():
    offsets = np.arange(-60e-12, -20e-12, 4.5e-12)
    with pytest.raises(detector.DetectorError, match="too few points"):
        detector.local_slope(offsets, bent(offsets), -26e-12, OSC_T)
    with pytest.raises(detector.DetectorError, match="too few points"):
        detector.local_slope(offsets + 30e-12, bent(offsets + 30e-12), -26e-12, OSC_T)


# ---------------------------------------------------------------- read order

def test_sweep_order_runs_each_dense_target_twice():
    targets = [40e-12, 15e-12, -10e-12, -20e-12, -30e-12]
    run, read = detector.sweep_order(targets, dense=3)
    assert run == [40e-12, 15e-12, -10e-12, -10e-12, -20e-12, -20e-12, -30e-12, -30e-12]
    assert list(read) == [True, True, False, True, False, True, False, True]
    assert [value for value, kept in zip(run, read) if kept] == targets


def test_sweep_order_checks_its_count():
    with pytest.raises(detector.DetectorError):
        detector.sweep_order([1e-12, 2e-12], dense=3)


def remembered(run, share, slope=-12.5e9, level=0.35):
    """Held samples of a track-and-hold whose sample keeps SHARE of the one before, held voltage linear in offset."""
    held, previous = [], level
    for offset in run:
        value = (1 - share) * (level + slope * offset) + share * previous
        held.append(value)
        previous = value
    return np.array(held)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_order_reads_the_zero_free_of_memory(order):
    # A share a of 0.16 moves the zero read by a plain sweep by a / (1 - a) of
    # the 4.5 ps step, 0.86 ps; the second cycle at each target leaves
    # a^2 / (1 - a^2) of it, 0.12 ps.
    targets = list(np.linspace(-5.5e-12, -55e-12, 12)[::order])
    slope, level, share = -12.5e9, 0.35, 0.16
    zero = -30.1e-12
    balance = level + slope * zero
    plain = remembered(targets, share, slope, level)
    run, read = detector.sweep_order(targets, dense=12)
    primed = remembered(run, share, slope, level)[read]

    def zero_read(held):
        order_by = np.argsort(held)
        return float(np.interp(balance, held[order_by], np.array(targets)[order_by]))

    step = abs(targets[1] - targets[0])
    assert (zero_read(plain) - zero) * order * 1e12 == pytest.approx(-share / (1 - share) * step * 1e12, abs=0.05)
    assert (zero_read(primed) - zero) * order * 1e12 == pytest.approx(-share ** 2 / (1 - share ** 2) * step * 1e12,
                                                                       abs=0.01)


@pytest.mark.parametrize("comparator, enable", [(True, "vip"), (False, "0")])
def test_sweep_deck_strobes_the_comparator_or_not(comparator, enable):
    text = detector.sweep_deck("h.sp", "n.sp", [0.0] * 4, 8, 10, 0.3, 20e-9, "x.dat", comparator=comparator)
    lines = [line.split() for line in text.splitlines() if line.startswith("Xcomp")]
    assert len(lines) == 1
    assert lines[0][7] == enable
    assert lines[0][-1] == "comparator"
