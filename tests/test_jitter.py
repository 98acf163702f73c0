# ----------------------------------------------------------------------
# test_jitter.py  phase noise arithmetic and loop transfer functions
# ----------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from luazi import jitter

LOOP = jitter.LoopParameters(
    slope_v_per_s = 15e-3 / 1e-12,
    gm_s          = 6.6e-6,
    pulse_s       = 1.4e-9,
    reference_hz  = 250e6,
    r_ohm         = 2e3,
    c1_f          = 100e-12,
    c2_f          = 2e-12,
    kv_hz_per_v   = 4.6e9,
    f0_hz         = 6.0e9,
)
DETECTOR = 15e9 * 6.6e-6 * 1.4e-9 * 250e6
RELATIVE_GAIN = 4.6e9 / 6.0e9
FS = 1e15


# ---------------------------------------------------------------- integration

def test_flat_phase_noise_integrates_to_its_rms():
    f = jitter.offset_grid()
    level = 1e-12
    expected = math.sqrt(level * (125e6 - 10e3)) / (2 * math.pi * 6.0e9)
    assert jitter.integrated_rms(f, np.full_like(f, level), 6.0e9) * FS == pytest.approx(296.56, abs=0.01)
    assert jitter.integrated_rms(f, np.full_like(f, level), 6.0e9) * FS == pytest.approx(expected * FS, abs=1e-6)


def test_twice_the_noise_is_root_two_the_jitter():
    f = jitter.offset_grid()
    one = jitter.integrated_rms(f, np.full_like(f, 1e-12), 6.0e9)
    two = jitter.integrated_rms(f, np.full_like(f, 2e-12), 6.0e9)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)


def test_only_the_band_counts():
    f = np.logspace(3, 9, 2001)
    inside = jitter.integrated_rms(f, np.where(f < 1e6, 1e-12, 0.0), 6.0e9)
    expected = math.sqrt(1e-12 * (1e6 - 10e3)) / (2 * math.pi * 6.0e9)
    assert inside * FS == pytest.approx(expected * FS, abs=0.01 * expected * FS)


def test_one_over_f_squared_integrates_analytically():
    f = np.logspace(4, math.log10(125e6), 4001)
    level = 1e-2
    expected = math.sqrt(level * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 6.0e9)
    assert jitter.integrated_rms(f, level / f ** 2, 6.0e9) * FS == pytest.approx(expected * FS, abs=1e-3 * expected * FS)


def test_dbc_is_half_the_double_sided_psd():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


def test_sampled_white_noise_keeps_its_variance():
    rate = 250e6
    psd = jitter.white_sample_psd(3e-6, rate)
    assert psd * rate / 2 * 1e6 == pytest.approx(3.0, abs=1e-9)


# ---------------------------------------------------------------- impulse sensitivity

def synthetic_runs(shift_of, kicks=24, period=1 / 6.0e9, spacing=3, warmup=1.2e-9, transient=0.5):
    """Crossings of three taps on both edges, every kick moving all later ones.

    Crossings within the first cycle after a kick move by only a part of the
    kick's shift, as a ring's amplitude settles."""
    targets = (np.arange(kicks) + 0.5) / kicks
    kick_times = warmup + (np.arange(kicks) * spacing + targets) * period
    stop = kick_times[-1] + (spacing + 0.5) * period
    reference = np.arange(0, stop, period / 6) + 0.1 * period
    rises = reference[::6]
    shifts = shift_of(targets, period)
    kicked = reference.copy()
    for moment, shift in zip(kick_times, shifts):
        after = reference > moment
        early = after & (reference < moment + period)
        kicked[after & ~early] += shift
        kicked[early] += transient * shift
    return reference, kicked, rises, kick_times, shifts, period, targets


def test_sinusoidal_response_is_recovered():
    amplitude = 0.3e-12
    reference, kicked, rises, kick_times, shifts, period, targets = synthetic_runs(
        lambda phase, period: amplitude * np.sin(2 * np.pi * phase))
    found = jitter.kick_shifts(reference, kicked, kick_times, period)
    assert np.allclose(found, shifts, atol=1e-18)

    phases = jitter.kick_phases(rises, kick_times)
    assert np.allclose(phases, ((kick_times - 0.1 * period) / period) % 1.0, atol=1e-9)

    h = jitter.sensitivity(found, 2e-15, period)
    expected = -2 * np.pi * amplitude * np.sin(2 * np.pi * targets) / period / 2e-15
    assert np.allclose(h, expected, rtol=1e-6)
    assert np.sqrt(np.mean(h ** 2)) == pytest.approx(2 * np.pi * amplitude / period / 2e-15 / math.sqrt(2),
                                                    rel=1e-6)


def test_a_late_edge_is_a_phase_lag():
    assert jitter.sensitivity([1e-13], 1e-15, 1e-10)[0] < 0
    assert jitter.sensitivity([-1e-13], 1e-15, 1e-10)[0] > 0


def test_pairing_finds_each_crossing():
    reference = np.arange(10) * 1e-11
    kicked = reference + 2e-13
    assert np.allclose(jitter.pair_crossings(reference, kicked[::-1], 1e-10) * 1e12, kicked * 1e12, atol=1e-6, rtol=0)


def test_a_lost_crossing_fails():
    reference = np.arange(10) * 1e-11
    kicked = np.delete(reference, 5)
    with pytest.raises(jitter.JitterError):
        jitter.pair_crossings(reference, kicked, 6e-11)


def test_unequal_crossing_counts_fail():
    reference, kicked, _, kick_times, _, period, _ = synthetic_runs(lambda phase, period: 0 * phase)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, kicked[:-1], kick_times, period)


def test_a_kick_too_large_fails():
    reference, kicked, _, kick_times, _, period, _ = synthetic_runs(lambda phase, period: 0 * phase + period / 5)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, kicked, kick_times, period)


def test_kicks_out_of_order_fail():
    reference, kicked, _, kick_times, _, period, _ = synthetic_runs(lambda phase, period: 0 * phase)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, kicked, kick_times[::-1], period)


def test_kick_outside_the_record_fails():
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases(np.arange(5) * 1e-10, [6e-10])


# ---------------------------------------------------------------- Hajimiri and Lee

def test_thermal_part_follows_the_rms_of_the_isf():
    grid = np.arange(48) / 48
    h = 1e14 * np.cos(2 * np.pi * grid)
    white = 1e-22
    f = np.array([1e6, 1e7])
    found = jitter.ring_phase_noise(f, h, {"m": np.full(48, white)}, {"m": np.zeros(48)})
    expected = 3 * (1e14 ** 2 / 2) * white / (2 * np.pi * f) ** 2
    assert np.allclose(found, expected, rtol=1e-9, atol=0)


def test_flicker_part_follows_the_dc_of_the_effective_isf():
    grid = np.arange(48) / 48
    f = np.array([1e6, 1e7])
    coefficient = 1e-16
    even = jitter.ring_phase_noise(f, 1e14 * np.cos(2 * np.pi * grid), {}, {"m": np.full(48, coefficient)})
    assert np.allclose(even, 0, atol=1e-30)

    # a source on only in the first half of the cycle sees the ISF's half-cycle mean
    on = np.where(grid < 0.5, coefficient, 0.0)
    found = jitter.ring_phase_noise(f, 1e14 * np.cos(2 * np.pi * grid), {}, {"m": on})
    dc = np.mean(1e14 * np.cos(2 * np.pi * grid) * np.sqrt(on))
    assert dc != 0
    assert np.allclose(found, 3 * dc ** 2 / f / (2 * np.pi * f) ** 2, rtol=1e-9, atol=0)


def test_independent_devices_add_in_power():
    grid = np.arange(48) / 48
    h = np.full(48, 1e14)
    f = np.array([1e6])
    one = jitter.ring_phase_noise(f, h, {}, {"a": np.full(48, 1e-16)})
    two = jitter.ring_phase_noise(f, h, {}, {"a": np.full(48, 1e-16), "b": np.full(48, 1e-16)})
    assert jitter.dbc(two[0]) - jitter.dbc(one[0]) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_mismatched_noise_phases_fail():
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([1e6], np.ones(24), {"m": np.ones(12)}, {})
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([1e6], np.ones(24), {"m": -np.ones(24)}, {})


# ---------------------------------------------------------------- loop

def test_open_loop_low_frequency_limit():
    f = 1e3
    expected = DETECTOR * RELATIVE_GAIN / ((2 * np.pi * f) ** 2 * (100e-12 + 2e-12))
    assert abs(jitter.open_loop(LOOP, f)) == pytest.approx(expected, rel=1e-3)


def test_open_loop_high_frequency_limit():
    f = 2e9
    expected = DETECTOR * RELATIVE_GAIN / ((2 * np.pi * f) ** 2 * 2e-12)
    assert abs(jitter.open_loop(LOOP, f)) == pytest.approx(expected, rel=0.02)


def pole_zero_loop(f):
    """L(s) with the filter in pole-zero form and the half-period delay, apart from the product's code."""
    s = 2j * np.pi * f
    zero_tau = 2e3 * 100e-12
    pole_tau = 2e3 * 100e-12 * 2e-12 / 102e-12
    impedance = (1 + s * zero_tau) / (s * 102e-12 * (1 + s * pole_tau))
    return DETECTOR * RELATIVE_GAIN * impedance / s * np.exp(-s * 2e-9)


# |L| and its angle, the half-period delay adding -72 degrees at 100 MHz
LOOP_POINTS = [(1e6, 20.499, -130.643), (1e7, -1.857, -115.592), (1e8, -30.124, 129.634)]


@pytest.mark.parametrize("f, gain_db, phase_deg", LOOP_POINTS)
def test_open_loop_known_answer(f, gain_db, phase_deg):
    reference = pole_zero_loop(f)
    assert 20 * np.log10(abs(reference)) == pytest.approx(gain_db, abs=0.001)
    assert np.degrees(np.angle(reference)) == pytest.approx(phase_deg, abs=0.001)

    gain = jitter.open_loop(LOOP, f)
    assert 20 * np.log10(abs(gain)) == pytest.approx(gain_db, abs=0.001)
    assert np.degrees(np.angle(gain)) == pytest.approx(phase_deg, abs=0.001)


def test_crossover_near_ten_megahertz():
    f = np.logspace(6, 8, 2001)
    crossing = f[np.argmin(np.abs(np.abs(jitter.open_loop(LOOP, f)) - 1))]
    assert 5e6 < crossing < 15e6


def test_ring_noise_passes_above_and_is_suppressed_below():
    assert abs(jitter.ring_transfer(LOOP, 1e9)) == pytest.approx(1, abs=0.01)
    assert abs(jitter.ring_transfer(LOOP, 10e3)) < 1e-3


def test_in_band_sources_pass_below_and_are_suppressed_above():
    assert abs(jitter.reference_transfer(LOOP, 10e3)) == pytest.approx(1, abs=1e-3)
    assert abs(jitter.reference_transfer(LOOP, 1e9)) < 0.01
    referred = 1 / (15e9 * 6.6e-6 * 1.4e-9 * 250e6)
    assert abs(jitter.pump_transfer(LOOP, 10e3)) == pytest.approx(referred, rel=1e-3)
    assert abs(jitter.pump_transfer(LOOP, 1e9)) < 0.01 * referred


def test_resistor_noise_peaks_near_the_bandwidth():
    low, mid, high = (abs(jitter.resistor_transfer(LOOP, f)) for f in (10e3, 8e6, 1e9))
    assert mid > 30 * low
    assert mid > 30 * high


# ring and reference transfers in dB and degrees
CLOSED_POINTS = [(1e6, -19.973, 126.278, 0.526, -4.365), (1e7, 0.203, 48.197, -1.655, -67.395),
                 (1e8, 0.172, -1.403, -29.952, 128.230)]


@pytest.mark.parametrize("f, ring_db, ring_deg, reference_db, reference_deg", CLOSED_POINTS)
def test_closed_loop_known_answers(f, ring_db, ring_deg, reference_db, reference_deg):
    ring = jitter.ring_transfer(LOOP, f)
    reference = jitter.reference_transfer(LOOP, f)
    assert 20 * np.log10(abs(ring)) == pytest.approx(ring_db, abs=0.001)
    assert np.degrees(np.angle(ring)) == pytest.approx(ring_deg, abs=0.001)
    assert 20 * np.log10(abs(reference)) == pytest.approx(reference_db, abs=0.001)
    assert np.degrees(np.angle(reference)) == pytest.approx(reference_deg, abs=0.001)

    gain = pole_zero_loop(f)
    assert 20 * np.log10(abs(1 / (1 + gain))) == pytest.approx(ring_db, abs=0.001)
    assert 20 * np.log10(abs(gain / (1 + gain))) == pytest.approx(reference_db, abs=0.001)


def test_twice_the_gain_moves_the_crossover():
    doubled = jitter.LoopParameters(**{**LOOP.__dict__, "gm_s": 2 * LOOP.gm_s})
    assert abs(jitter.open_loop(doubled, 5e6)) == pytest.approx(2 * abs(jitter.open_loop(LOOP, 5e6)))


# ---------------------------------------------------------------- noise fits

def test_white_and_flicker_are_separated():
    f = np.logspace(3, 9, 13)
    white, coefficient = jitter.fit_white_flicker(f, 2e-20 + 5e-14 / f)
    assert white * 1e20 == pytest.approx(2.0, abs=2e-6)
    assert coefficient * 1e14 == pytest.approx(5.0, abs=5e-6)


def test_split_reads_the_densities_as_root_psd():
    f = np.logspace(4, 9, 6)
    flicker = np.sqrt(1e-16 / f)
    total = np.sqrt(1e-16 / f + 4e-24)
    white, coefficient = jitter.split_noise(f, total, flicker)
    assert white * 1e24 == pytest.approx(4.0, abs=4e-6)
    assert coefficient * 1e16 == pytest.approx(1.0, abs=1e-9)


# ---------------------------------------------------------------- band choice

def fake_points(frequencies):
    def measure_points(points, header, netlist, folder, vdd):
        return {(band, v): (frequencies[band] + 4.6e9 * (v - 0.325), True) for band, v in points}
    return measure_points


@pytest.mark.parametrize("first, neighbour, chosen", [(6.55e9, 6.08e9, 9), (5.45e9, 5.92e9, 11)])
def test_band_steps_towards_the_target_from_either_side(monkeypatch, first, neighbour, chosen):
    bands = {b: 3e9 + 0.3e9 * b for b in range(16)}
    bands[10], bands[chosen] = first, neighbour
    monkeypatch.setattr(jitter.osc, "measure_points", fake_points(bands))
    band, vctrl, table = jitter.find_operating_point("header", "netlist", "folder", 0.7, 4.6e9)
    assert band == chosen
    assert set(table) == {(10, 0.325), (chosen, 0.325)}
    assert bands[band] + 4.6e9 * (vctrl - 0.325) == pytest.approx(6.0e9, rel=1e-9)


def test_band_within_reach_is_kept(monkeypatch):
    bands = {b: 3e9 + 0.3e9 * b for b in range(16)}
    bands[10] = 6.3e9
    monkeypatch.setattr(jitter.osc, "measure_points", fake_points(bands))
    band, vctrl, table = jitter.find_operating_point("header", "netlist", "folder", 0.7, 4.6e9)
    assert (band, list(table)) == (10, [(10, 0.325)])
    assert vctrl == pytest.approx(0.325 - 0.3e9 / 4.6e9)


def test_far_band_walks_until_within_reach(monkeypatch):
    bands = {b: 3e9 + 0.47e9 * b for b in range(16)}
    monkeypatch.setattr(jitter.osc, "measure_points", fake_points(bands))
    band, vctrl, table = jitter.find_operating_point("header", "netlist", "folder", 0.7, 4.6e9)
    assert band == 7
    assert sorted(b for b, _ in table) == [7, 8, 9, 10]


# ---------------------------------------------------------------- inputs

def test_stage_devices_follow_drains_and_sources(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring VDD VSS A\n"
                       "NP1 TAP1 TAP3 VDD VDD pmos_rvt l=20n nfin=2\n"
                       "NN1 TAP1 TAP3 FOOT VSS nmos_rvt l=20n nfin=2\n"
                       "NF1 FOOT EN VSS VSS nmos_rvt l=20n nfin=2\n"
                       "NP2 TAP2 TAP1 VDD VDD pmos_rvt l=20n nfin=2\n"
                       "C1 TAP1 VSS 1f\n"
                       ".ends ring\n")
    assert jitter.stage_devices(netlist, "ring", "tap1") == ["nf1", "nn1", "np1"]
    with pytest.raises(jitter.JitterError):
        jitter.stage_devices(netlist, "nokit_ring", "tap1")


@pytest.mark.parametrize("field, value", [("gm_s", -1.0), ("r_ohm", float("nan")), ("c1_f", "100p"),
                                          ("kv_hz_per_v", 0.0), ("pulse_s", 5e-9), ("f0_hz", True)])
def test_bad_loop_parameters_fail(field, value):
    with pytest.raises(jitter.JitterError):
        jitter.LoopParameters(**{**LOOP.__dict__, field: value})


def test_garbled_phase_noise_fails():
    f = jitter.offset_grid()
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(f, np.full(f.size - 1, 1e-12), 6e9)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(f, np.full(f.size, -1e-12), 6e9)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(f, np.full(f.size, np.nan), 6e9)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(f[f < 1e8], np.full(np.count_nonzero(f < 1e8), 1e-12), 6e9)
    with pytest.raises(jitter.JitterError):
        jitter.open_loop(LOOP, [0.0, 1e6])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_table(tmp_path / "absent.dat", ["total"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency onoise_spectrum\n1e4 3e-11\n1e5 x\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_table(garbled, ["total"])
    short = tmp_path / "short.dat"
    short.write_text("1e4 3e-11\n1e5 2e-11\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_table(short, ["total", "flicker"])


def test_estimate_needs_its_inputs(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(tmp_path / "absent.spice", tmp_path / "absent.spice", tmp_path, LOOP)
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    with pytest.raises(jitter.JitterError):
        jitter.estimate(header, header, tmp_path, {"gm_s": 6.6e-6})


def test_kicks_may_add_up_past_the_crossing_spacing():
    reference, kicked, _, kick_times, shifts, period, _ = synthetic_runs(
        lambda phase, period: 0 * phase + period / 40)
    paired = jitter.pair_crossings(reference, kicked, period)
    assert np.allclose(jitter.kick_shifts(reference, paired, kick_times, period), shifts, atol=1e-18)
    assert kicked[-1] - reference[-1] > period / 6


def test_scatter_of_a_clean_step_is_zero_and_of_a_ragged_one_is_not():
    reference, kicked, _, kick_times, _, period, _ = synthetic_runs(lambda phase, period: 1e-13 + 0 * phase)
    assert jitter.settled_scatter(reference, kicked, kick_times, period) == pytest.approx(0, abs=1e-20)
    ragged = kicked.copy()
    ragged[-2] += 1e-14
    assert jitter.settled_scatter(reference, ragged, kick_times, period) > 1e-15


def test_a_crossing_inside_the_next_pulse_is_left_out():
    reference, kicked, _, kick_times, shifts, period, _ = synthetic_runs(lambda phase, period: 1e-13 + 0 * phase)
    inside = np.argmin(np.abs(reference - (kick_times[5] - 0.4e-12)))
    reference[inside] = kick_times[5] - 0.4e-12
    kicked[inside] = reference[inside] + 5 * 1e-13 + 2e-14
    assert np.allclose(jitter.kick_shifts(reference, kicked, kick_times, period), shifts, atol=1e-18)
    assert jitter.settled_scatter(reference, kicked, kick_times, period) == pytest.approx(0, abs=1e-20)


# ---------------------------------------------------------------- table and plot

def plot_script():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "scripts" / "plot_phase_noise.py"
    spec = importlib.util.spec_from_file_location("plot_phase_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_csv_round_trip_through_the_plot_reader(tmp_path):
    f = jitter.offset_grid(points=11)
    flat = np.full(f.size, 2e-10)
    result = jitter.Estimate(rms_s=0.0, frequency_hz=6e9, by_source={"ring": flat, "pump": 2 * flat},
                             offsets_hz=f, rms_by_source_s={}, ring_free_rad2=flat, ring_free_dbc={},
                             details={})
    path = tmp_path / "phase_noise.csv"
    jitter.write_csv(result, path)
    columns = plot_script().read_table(path)
    assert list(columns) == ["offset_hz", "ring_free", "ring", "pump", "total"]
    assert columns["ring"][0] == pytest.approx(-100.0)
    assert columns["pump"][0] == pytest.approx(-100.0 + 10 * math.log10(2), abs=1e-3)
    assert columns["total"][0] == pytest.approx(-100.0 + 10 * math.log10(3), abs=1e-3)


def test_plot_reader_refuses_garbled_tables(tmp_path):
    reader = plot_script().read_table
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("offset_hz,ring,total\n1e4,-100,-99\n1e5,x,-99\n")
    with pytest.raises(ValueError):
        reader(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("offset_hz,ring\n1e4,-100\n1e5,-110\n")
    with pytest.raises(ValueError):
        reader(headless)
    with pytest.raises(OSError):
        reader(tmp_path / "absent.csv")


# ---------------------------------------------------------------- kick runs at a smaller step
def _fake_runs(monkeypatch, failures):
    steps = []

    def run(deck, folder, name, stop_time=None, timeout=None):
        step = float(re.search(r"^tran (\S+)", deck, re.M).group(1))
        steps.append((name, step))
        if failures:
            failures.pop(0)
            raise jitter.ngspice.StepFailure("timestep too small")

    monkeypatch.setattr(jitter.ngspice, "run", run)
    monkeypatch.setattr(jitter.measure, "read_wrdata", lambda path, names: (np.zeros(3), {}))
    return steps


def test_a_step_failure_reruns_both_kick_runs_smaller(monkeypatch, tmp_path):
    steps = _fake_runs(monkeypatch, [True])
    jitter.kick_runs("h", "n", tmp_path, 5, 0.3, 0.7, 1e-12, 5e-9, [2e-9])
    assert [name for name, _ in steps] == ["isf_reference", "isf_reference", "isf_kicked"]
    assert steps[1][1] * 1e12 == pytest.approx(2 / 3, abs=1e-3)
    assert steps[2][1] * 1e12 == pytest.approx(2 / 3, abs=1e-3)


def test_step_failures_at_every_step_fail(monkeypatch, tmp_path):
    steps = _fake_runs(monkeypatch, [True] * 3)
    with pytest.raises(jitter.JitterError, match="down to 0.500 ps"):
        jitter.kick_runs("h", "n", tmp_path, 5, 0.3, 0.7, 1e-12, 5e-9, [2e-9])
    assert len(steps) == 3


def test_another_simulation_error_is_not_retried(monkeypatch, tmp_path):
    def run(deck, folder, name, stop_time=None, timeout=None):
        raise jitter.ngspice.SimulationError("singular matrix")

    monkeypatch.setattr(jitter.ngspice, "run", run)
    with pytest.raises(jitter.JitterError, match="singular"):
        jitter.kick_runs("h", "n", tmp_path, 5, 0.3, 0.7, 1e-12, 5e-9, [2e-9])
