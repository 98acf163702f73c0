# ----------------------------------------------------------------------
# test_detector.py  detector characteristic and pump measurements
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from luazi import detector

PERIOD = 1 / 6.0e9
ZERO = -26e-12
SLOPE = 0.1e-3          # C/s, 0.1 fC/ps
LIMIT = 2e-15
VS_SLOPE = 8e9          # V/s, 8 mV/ps
FC = 1e15               # coulombs to fC


def triangle(offset, zero=ZERO, slope=SLOPE, limit=LIMIT, period=PERIOD):
    """Clipped linear rise about ZERO, mirrored after a quarter period, repeated every PERIOD."""
    d = (np.asarray(offset) - zero + period / 2) % period - period / 2
    d = np.where(np.abs(d) > period / 4, np.sign(d) * (period / 2 - np.abs(d)), d)
    return np.clip(slope * d, -limit, limit)


def characteristic(offsets=None, sign=1.0, **kwargs):
    if offsets is None:
        offsets = np.concatenate([np.arange(-60e-12, -10e-12, 4e-12), np.arange(0, 140e-12, 15e-12)])
        offsets = (offsets + PERIOD / 2) % PERIOD - PERIOD / 2
    charge = sign * triangle(offsets, **kwargs)
    held = 0.35 - sign * VS_SLOPE * ((offsets - ZERO + PERIOD / 2) % PERIOD - PERIOD / 2)
    return detector.Characteristic(offset_s=list(offsets), charge_c=list(charge), held_v=list(held), trim=8,
                                   oscillator_hz=1 / PERIOD, pulse_s=1.96e-9, pulse_delay_s=40e-12)


# ---------------------------------------------------------------- characteristic

def test_zero_and_slope_known():
    char = characteristic()
    assert char.zero_offset_s == pytest.approx(ZERO, abs=0.01e-12)
    assert char.charge_slope * FC / 1e12 == pytest.approx(0.1, abs=1e-7)
    assert char.sampled_slope * 1e3 / 1e12 == pytest.approx(8.0, abs=1e-6)
    assert char.gm * 1e6 == pytest.approx(0.1e-3 / (8e9 * 1.96e-9) * 1e6, abs=1e-6)


def test_saturation_both_ways():
    low, high = characteristic().saturation_c
    assert low * FC == pytest.approx(-2.0, abs=1e-6)
    assert high * FC == pytest.approx(2.0, abs=1e-6)


def test_half_slope_is_seen():
    char = characteristic(slope=SLOPE / 2)
    assert char.charge_slope * FC / 1e12 == pytest.approx(0.05, abs=1e-7)


def test_rising_zero_not_falling():
    # the falling zero lies half a period away; a swapped sign moves the lock point there
    char = characteristic(sign=-1.0)
    falling = (ZERO + PERIOD / 2 + PERIOD / 2) % PERIOD - PERIOD / 2
    assert char.zero_offset_s == pytest.approx(falling, abs=0.01e-12)


def test_zero_found_across_the_wrap():
    offsets = np.arange(-80e-12, 80e-12, 10e-12)
    zero = 78e-12
    charge = triangle(offsets, zero=zero)
    found = detector.zero_crossing(offsets, charge, PERIOD)
    assert (found - zero + PERIOD / 2) % PERIOD - PERIOD / 2 == pytest.approx(0, abs=0.5e-12)


@pytest.mark.parametrize("offsets, charge", [
    ([0, 1e-12, 2e-12], [0, 1, 2]),
    ([0, 1e-12, 1e-12, 3e-12], [0, 1, 2, 3]),
    ([0, 1e-12, float("nan"), 3e-12], [0, 1, 2, 3]),
    ([0, 50e-12, 100e-12, 170e-12], [0, 1, 2, 3]),
    ([0, 1e-12, 2e-12, 3e-12], [0, 1, 2]),
])
def test_garbled_characteristic_fails(offsets, charge):
    with pytest.raises(detector.DetectorError):
        detector.zero_crossing(offsets, charge, PERIOD)


def test_no_zero_fails():
    offsets = np.arange(0, 160e-12, 10e-12)
    with pytest.raises(detector.DetectorError):
        detector.zero_crossing(offsets, np.ones_like(offsets), PERIOD)


def test_slope_needs_points_near_zero():
    offsets = np.arange(-80e-12, 80e-12, 30e-12)
    with pytest.raises(detector.DetectorError):
        detector.local_slope(offsets, triangle(offsets), ZERO, PERIOD)


# ---------------------------------------------------------------- sweep waveforms

def sweep_record(offsets, charges, vdd=0.7, step=1e-12):
    """SCK falling each 4 ns, OSC_S rising at the given offsets, pump current pulses of known charge."""
    cycles = len(offsets)
    stop = 0.5e-9 + (cycles + 1) * 4e-9
    time = np.arange(0, stop, step)
    samples = 0.5e-9 + 4e-9 * np.arange(cycles + 1)
    corners_t, corners_v = [0.0], [vdd]
    for s in samples:
        corners_t += [s - 5e-12, s + 5e-12, s + 2e-9 - 5e-12, s + 2e-9 + 5e-12]
        corners_v += [vdd, 0.0, 0.0, vdd]
    sck = np.interp(time, corners_t, corners_v)
    phase = np.interp(time, samples, np.concatenate([offsets, [offsets[-1]]]))
    osc = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * 6e9 * (time - samples[0] - phase))
    pulse = np.zeros(time.size)
    current = np.zeros(time.size)
    for s, q in zip(samples, list(charges) + [0.0]):
        on = (time >= s + 40e-12) & (time < s + 40e-12 + 1.9e-9)
        pulse[on] = vdd
        current[on] = q / 1.9e-9
    held = 0.35 + 0 * time
    data = {"v(sck)": sck, "v(osc_s)": osc, "v(vs)": held, "i(vsense)": current, "v(pulse)": pulse}
    return time, data


def test_cycle_figures_known():
    offsets = np.array([-20e-12, 0.0, 15e-12])
    charges = np.array([1e-15, -2e-15, 0.5e-15])
    time, data = sweep_record(offsets, charges)
    # VS holds a level for 2 ns from each sampling instant and tracks 0.6 V between
    levels = np.array([0.31, 0.42, 0.27, 0.35])
    since = time - 0.5e-9
    cycle = np.clip(np.floor(since / 4e-9).astype(int), 0, levels.size - 1)
    data["v(vs)"] = np.where((since >= 0) & (np.mod(since, 4e-9) < 2e-9), levels[cycle], 0.6)
    samples, found, per_cycle, held, width, delay = detector.cycle_figures(time, data, 0.7, 6e9)
    assert samples[:3] == pytest.approx(0.5e-9 + 4e-9 * np.arange(3), abs=0.1e-12)
    assert held[:3] == pytest.approx(levels[:3], abs=1e-9)
    assert found[:3] == pytest.approx(offsets, abs=0.2e-12)
    assert per_cycle[:3] * FC == pytest.approx(charges * FC, abs=4e-3)
    assert width == pytest.approx(1.9e-9, abs=2e-12)
    assert delay == pytest.approx(40e-12, abs=2e-12)


def test_cycle_figures_skip_a_start_up_sck_edge():
    offsets = np.array([-20e-12, 0.0, 15e-12])
    charges = np.array([1e-15, -2e-15, 0.5e-15])
    time, data = sweep_record(offsets, charges)
    clean = detector.cycle_figures(time, data, 0.7, 6e9, after=0.25e-9)
    glitch = (time >= 6e-12) & (time <= 8e-12)
    data["v(sck)"] = np.where(time < 10e-12, np.where(glitch, 0.7, 0.0), data["v(sck)"])
    data["v(sck)"][(time >= 10e-12) & (time < 20e-12)] = 0.7
    found = detector.cycle_figures(time, data, 0.7, 6e9, after=0.25e-9)
    assert found[0] * 1e12 == pytest.approx(clean[0] * 1e12, abs=1e-3)
    assert found[2] * FC == pytest.approx(clean[2] * FC, abs=1e-6)
    with pytest.raises((detector.DetectorError, ValueError)):
        detector.cycle_figures(time, data, 0.7, 6e9)


def test_cycle_figures_missing_edge_fails():
    offsets = np.array([-20e-12, 0.0, 15e-12])
    time, data = sweep_record(offsets, np.zeros(3))
    hole = (time > 4.45e-9) & (time < 4.75e-9)
    data["v(osc_s)"] = np.where(hole, 0.0, data["v(osc_s)"])
    with pytest.raises((detector.DetectorError, ValueError)):
        detector.cycle_figures(time, data, 0.7, 6e9)


def test_cycle_figures_without_sampling_fails():
    offsets = np.array([0.0, 0.0])
    time, data = sweep_record(offsets, np.zeros(2))
    data["v(sck)"] = np.zeros(time.size)
    with pytest.raises((detector.DetectorError, ValueError)):
        detector.cycle_figures(time, data, 0.7, 6e9)


def test_reference_edges_follow_shifts():
    text = detector.reference_pwl([0.0, -10e-12], vdd_text="0.7")
    values = [float(v) for v in text[4:-1].split()]
    times = values[0::2]
    assert times[1] * 1e12 == pytest.approx((detector.FIRST_SAMPLE - 15e-12) * 1e12, abs=1e-3)
    assert times[5] * 1e12 == pytest.approx((detector.FIRST_SAMPLE + 4e-9 - 10e-12 - 15e-12) * 1e12, abs=1e-3)


@pytest.mark.parametrize("code", [-1, 16, 3.0, True, "5"])
def test_trim_code_checked(code):
    with pytest.raises(detector.DetectorError):
        detector.trim_bits(code)


def test_trim_bits_order():
    assert detector.trim_bits(8) == [1, 0, 0, 0]
    assert detector.trim_bits(1) == [0, 0, 0, 1]


# ---------------------------------------------------------------- pump at DC

def test_transconductance_known():
    vs = np.arange(0.1, 0.6, 0.005)
    current = -7e-6 * (vs - 0.34)
    gm, balance = detector.transconductance(vs, current)
    assert gm * 1e6 == pytest.approx(7.0, abs=1e-6)
    assert balance == pytest.approx(0.34, abs=1e-6)


def test_transconductance_two_zeros_fails():
    vs = np.arange(0.1, 0.6, 0.005)
    with pytest.raises(detector.DetectorError):
        detector.transconductance(vs, np.sin(40 * vs))


def test_unit_gm_and_ratio():
    gm = [0.44e-6 * (8 + code) for code in range(16)]
    pump = detector.PumpCurrents(gm_s=gm, balance_v=[0.34] * 16, c1_v=[0.1, 0.6], fup_a=[60e-6, 40e-6],
                                 fdn_a=[50e-6, 60e-6])
    with pytest.raises(detector.DetectorError, match="no nudge curves"):
        pump.nudge(0.35)
    assert pump.unit_gm() * 1e6 == pytest.approx(0.44, abs=1e-9)
    assert pump.gm_ratio(15, 8) == pytest.approx(23 / 16)
    assert pump.gm_ratio(0, 8) == pytest.approx(8 / 16)
    assert np.array(pump.helper(0.35)) * 1e6 == pytest.approx((50.0, 55.0), abs=1e-6)


# ---------------------------------------------------------------- DC curve
def dc_pump(vs, current):
    return detector.PumpCurrents(gm_s=[1e-6] * 16, balance_v=[0.34] * 16, c1_v=[0.1, 0.6], fup_a=[1e-5] * 2,
                                 fdn_a=[1e-5] * 2, dc_vs_v=vs, dc_current_a=current)


def test_dc_current_known_answer():
    # 10 uA/V through 0.34 V, held at the sweep's ends
    pump = dc_pump([0.05, 0.34, 0.65], [2.9e-6, 0.0, -3.1e-6])
    assert pump.dc_current(0.30) * 1e6 == pytest.approx(0.4, abs=1e-9)
    assert pump.dc_current(0.40) * 1e6 == pytest.approx(-0.6, abs=1e-9)
    assert pump.dc_current(0.70) * 1e6 == pytest.approx(-3.1, abs=1e-9)


@pytest.mark.parametrize("vs, current, message", [
    (None, [1e-6, 0.0, -1e-6], "no DC curve"),
    ([0.05, 0.34], [1e-6, 0.0, -1e-6], "matching"),
    ([0.05, "x", 0.65], [1e-6, 0.0, -1e-6], "not a list of numbers"),
    ([0.05, float("nan"), 0.65], [1e-6, 0.0, -1e-6], "NaN"),
    ([0.65, 0.34, 0.05], [1e-6, 0.0, -1e-6], "does not rise"),
    ([0.05, 0.34, 0.65], [-1e-6, 0.0, 1e-6], "sourcing at low VS"),
])
def test_dc_curve_missing_or_garbled_fails(vs, current, message):
    with pytest.raises(detector.DetectorError, match=message):
        dc_pump(vs, current).dc_current(0.3)


# ---------------------------------------------------------------- nudge at DC
NUDGE_VCTRL = np.round(np.arange(0.10, 0.5501, 0.01), 3)


def test_nudge_currents_known_answer():
    up = 2e-6 + 0 * NUDGE_VCTRL
    down = 3e-6 - 2e-6 * (NUDGE_VCTRL - 0.10)
    idle = 5e-9 + 0 * NUDGE_VCTRL
    up_a, down_a = detector.nudge_currents(NUDGE_VCTRL, idle, NUDGE_VCTRL, up, NUDGE_VCTRL, down)
    pump = detector.PumpCurrents(gm_s=[1e-6] * 16, balance_v=[0.34] * 16, c1_v=[0.1, 0.6], fup_a=[1e-5] * 2,
                                 fdn_a=[1e-5] * 2, nudge_v=NUDGE_VCTRL.tolist(), nudge_up_a=up_a.tolist(),
                                 nudge_down_a=down_a.tolist(), nudge_idle_a=idle.tolist())
    up_ua, down_ua = (value * 1e6 for value in pump.nudge(0.35))
    assert up_ua == pytest.approx(2.0, abs=1e-6)
    assert down_ua == pytest.approx(2.5, abs=1e-6)


def test_nudge_swapped_sign_fails():
    up = 2e-6 + 0 * NUDGE_VCTRL
    idle = 0 * NUDGE_VCTRL
    with pytest.raises(detector.DetectorError, match="wrong way"):
        detector.nudge_currents(NUDGE_VCTRL, idle, NUDGE_VCTRL, up, NUDGE_VCTRL, -up)
    with pytest.raises(detector.DetectorError, match="wrong way"):
        detector.nudge_currents(NUDGE_VCTRL, idle, NUDGE_VCTRL, -up, NUDGE_VCTRL, up)


@pytest.mark.parametrize("idle_na, fails", [(15.0, False), (25.0, True), (-25.0, True)])
def test_nudge_idle_current(idle_na, fails):
    # 1% of the smaller of 2 and 3 uA is 20 nA
    up, down = 2e-6 + 0 * NUDGE_VCTRL, 3e-6 + 0 * NUDGE_VCTRL
    idle = idle_na * 1e-9 + 0 * NUDGE_VCTRL
    if fails:
        with pytest.raises(detector.DetectorError, match="NUP and NDN low"):
            detector.nudge_currents(NUDGE_VCTRL, idle, NUDGE_VCTRL, up, NUDGE_VCTRL, down)
    else:
        detector.nudge_currents(NUDGE_VCTRL, idle, NUDGE_VCTRL, up, NUDGE_VCTRL, down)


def test_nudge_sweeps_must_share_points():
    up = 2e-6 + 0 * NUDGE_VCTRL
    with pytest.raises(detector.DetectorError, match="share"):
        detector.nudge_currents(NUDGE_VCTRL, 0 * up, NUDGE_VCTRL + 0.005, up, NUDGE_VCTRL, up)


def test_pump_deck_sweeps_the_nudge():
    deck = detector.pump_deck("header.sp", "cells.sp", 0.33, 0.7)
    assert "fup fdn nup ndn o7 o6 o5 o4 o3 o2 o1 o0 vctrl c1top vref pump" in deck
    tail = deck[deck.index("wrdata fdn.dat"):].splitlines()
    assert tail[1:4] == ["alter vfdn dc = 0", "alter vssen dc = 0", "alter vpulse dc = 0.7"]
    sweeps = [line for line in tail if line.startswith("dc ")]
    assert sweeps == ["dc vctl 0.55 0.1 -0.01"] * 3
    order = [line for line in tail if line.startswith(("alter vnup", "alter vndn", "wrdata nudge"))]
    assert order == ["wrdata nudge_idle.dat i(vctl)", "alter vnup dc = 0.7", "wrdata nudge_up.dat i(vctl)",
                     "alter vnup dc = 0", "alter vndn dc = 0.7", "wrdata nudge_down.dat -i(vctl)"]
    # the helpers and the nudge run at trim code 0 and OFS at mid-code
    helpers = deck[deck.index("wrdata ofs.dat"):deck.index("wrdata fup.dat")]
    assert "alter vtcode dc = 0" in helpers
    assert "Vocode ocode 0 128" in deck and "alter vocode" not in deck


def test_pump_deck_sweeps_every_code():
    deck = detector.pump_deck("header.sp", "cells.sp", 0.33, 0.7)
    lines = deck.splitlines()
    for code in range(16):
        at = lines.index(f"alter vtcode dc = {code}")
        assert lines[at + 1:at + 3] == ["dc vvs 0.65 0.05 -0.005", f"wrdata gm_{code:02d}.dat i(vctl)"]
    at = lines.index("wrdata ofs.dat i(vctl)")
    assert lines[at - 2:at] == ["alter vtcode dc = 8", "dc vocode 0 272 1 vvs 0.05 0.65 0.03"]


def bit_levels(deck, prefix, control, value, vdd=0.7):
    """Evaluate the deck's B sources for the bits driven from CONTROL held at VALUE."""
    levels = {}
    for line in deck.splitlines():
        if line.startswith(prefix):
            name, node, _, _, _, expression = line.split(None, 5)
            expression = expression.replace("{vdd}", str(vdd)).replace(f"V({control})", str(value))
            levels[node] = eval(expression, {"floor": math.floor, "abs": abs})
    return levels


@pytest.mark.parametrize("code", [0, 5, 8, 10, 15])
def test_trim_bits_from_the_code_source(code):
    levels = bit_levels(detector.pump_deck("h", "n", 0.33, 0.7), "Bt", "tcode", code)
    assert [levels[f"t{bit}"] for bit in (3, 2, 1, 0)] == \
        [pytest.approx(0.7 * bit, abs=1e-12) for bit in detector.trim_bits(code)]


@pytest.mark.parametrize("code", [0, 1, 127, 128, 129, 165, 170, 240, 255])
def test_ofs_bits_known_on_both_passes(code):
    deck = detector.pump_deck("h", "n", 0.33, 0.7)
    for value in [code] + ([(4080 - code) / 15] if code % 15 == 0 else []):
        levels = bit_levels(deck, "Bo", "ocode", value)
        assert [levels[f"o{bit}"] for bit in range(7, -1, -1)] == \
            [pytest.approx(0.7 * ((code >> bit) & 1), abs=1e-12) for bit in range(7, -1, -1)]


# ---------------------------------------------------------------- balance trim
TRIM_VS = np.round(np.arange(0.05, 0.6501, 0.03), 3)


def trim_currents(step_mv, centre=0.34, gm=12e-6, bend=0.0, cube=0.0):
    """Output currents of a pump whose balance falls STEP_MV a code from CENTRE at code 128."""
    balances = centre - step_mv * 1e-3 * (np.arange(256) - 128)
    x = TRIM_VS[None, :] - balances[:, None]
    return balances, -gm * (x + bend * x ** 2 + cube * x ** 3)


def test_ofs_balances_known():
    balances, currents = trim_currents(1.0, bend=2.0, cube=4.0)
    found = detector.ofs_balances(TRIM_VS, currents)
    assert np.max(np.abs(found - balances)) * 1e3 == pytest.approx(0.0, abs=1e-6)


def test_trim_figures_known():
    balances, currents = trim_currents(0.75)
    trim = detector.trim_figures(detector.ofs_balances(TRIM_VS, currents))
    assert trim["step_mv"] == pytest.approx(0.75, abs=1e-4)
    assert trim["up_mv"] == pytest.approx(96.0, abs=1e-3)
    assert trim["down_mv"] == pytest.approx(95.25, abs=1e-3)
    assert trim["largest_step_mv"] == pytest.approx(0.75, abs=1e-4)
    assert trim["rising_codes"] == []
    detector.check_monotonic(trim)


def test_trim_figures_double_step():
    trim = detector.trim_figures(trim_currents(1.5)[0])
    assert trim["step_mv"] == pytest.approx(1.5, abs=1e-6)
    assert trim["up_mv"] == pytest.approx(192.0, abs=1e-6)


def test_trim_largest_step_both_orders():
    balances = trim_currents(0.5)[0]
    for wide in (3, 200):
        uneven = balances.copy()
        uneven[wide + 1:] -= 1.2e-3
        trim = detector.trim_figures(uneven)
        assert trim["largest_step_mv"] == pytest.approx(1.7, abs=1e-6)


def test_trim_rising_with_code_fails():
    balances = trim_currents(-0.75)[0]
    trim = detector.trim_figures(balances)
    assert trim["step_mv"] == pytest.approx(-0.75, abs=1e-6)
    assert len(trim["rising_codes"]) == 255
    with pytest.raises(detector.DetectorError, match="not monotonic"):
        detector.check_monotonic(trim)


def test_trim_one_step_back_fails():
    balances = trim_currents(0.75)[0]
    balances[128:] += 1.0e-3
    trim = detector.trim_figures(balances)
    assert trim["rising_codes"] == [127]
    with pytest.raises(detector.DetectorError, match="from OFS 127 to 128"):
        detector.check_monotonic(trim)


def sweep_passes(currents):
    """The rising and return passes of the OFS sweep from one row of currents a code."""
    return np.concatenate([currents.T, currents.T[:, 240::-15]], axis=1)


def test_both_passes_known():
    _, currents = trim_currents(0.75)
    passes = sweep_passes(currents)
    assert passes.shape == (TRIM_VS.size, 273)
    passes[:, 256:] += 1e-9
    rising = detector.both_passes(passes)
    assert rising.shape == (TRIM_VS.size, 256)
    assert (rising[3, 10] - currents[10, 3]) * 1e9 == pytest.approx(0.0, abs=1e-6)


def test_passes_that_disagree_fail():
    _, currents = trim_currents(0.75)
    passes = sweep_passes(currents)
    # the step is 9 nA and the current at OFS 180 and VS 0.17 V is 1.57 uA, so 5.4 nA is allowed
    passes[4, 260] += 5.0e-9
    detector.both_passes(passes)
    passes[4, 260] += 3.0e-9
    with pytest.raises(detector.DetectorError, match="differ by 8.000 nA at OFS 180 and its VS point 4"):
        detector.both_passes(passes)
    with pytest.raises(detector.DetectorError, match="not 273"):
        detector.both_passes(passes[:, :-1])


def test_trim_balance_outside_the_grid_fails():
    _, currents = trim_currents(0.75)
    with pytest.raises(detector.DetectorError, match="crosses zero 0 times"):
        detector.ofs_balances(TRIM_VS, currents + 1e-5)


@pytest.mark.parametrize("count", [255, 257])
def test_trim_figures_need_every_code(count):
    with pytest.raises(detector.DetectorError):
        detector.trim_figures(np.linspace(0.4, 0.3, count))


def test_read_blocks_known(tmp_path):
    codes = np.arange(4)
    path = tmp_path / "ofs.dat"
    rows = [f"{code} {1e-6 * (block - code)}" for block in range(3) for code in codes]
    path.write_text("\n".join(rows) + "\n")
    blocks = detector.read_blocks(path, codes, 3)
    assert blocks.shape == (3, 4)
    assert blocks[2, 0] * 1e6 == pytest.approx(2.0, abs=1e-9)
    assert blocks[0, 3] * 1e6 == pytest.approx(-3.0, abs=1e-9)


def test_read_blocks_garbled(tmp_path):
    codes = np.arange(4)
    path = tmp_path / "ofs.dat"
    with pytest.raises(detector.DetectorError):
        detector.read_blocks(path, codes, 3)
    path.write_text("\n".join(f"{code} 1e-6" for code in list(codes) * 2) + "\n")
    with pytest.raises(detector.DetectorError, match="not 3 sweeps"):
        detector.read_blocks(path, codes, 3)
    path.write_text("\n".join(f"{code} 1e-6" for code in [0, 1, 3, 2] * 3) + "\n")
    with pytest.raises(detector.DetectorError, match="expected points"):
        detector.read_blocks(path, codes, 3)
    path.write_text("\n".join(f"{code} nan" for code in list(codes) * 3) + "\n")
    with pytest.raises(detector.DetectorError, match="NaN"):
        detector.read_blocks(path, codes, 3)
    path.write_text("0 1e-6\n1 oops\n")
    with pytest.raises(detector.DetectorError):
        detector.read_blocks(path, codes, 3)


OP_PRINT = """Doing analysis at TEMP = 100.000000
vbn = 3.349459e-01
vbp = 3.406255e-01
vref = 3.378179e-01
vip = 6.650000e-01
xpump.da = 4.636815e-01
xpump.ng = 2.176716e-01
vip#branch = -1.2e-05
"""


def test_operating_point_known():
    found = detector.operating_point(OP_PRINT)
    assert sorted(found) == ["vbn", "vbp", "vref", "xpump.da", "xpump.ng"]
    assert found["xpump.da"] * 1e3 == pytest.approx(463.6815, abs=1e-4)
    lines = detector.nodeset_lines(found).splitlines()
    assert lines == [".nodeset v(vbn)=0.334946 v(vbp)=0.340626 v(vref)=0.337818 v(xpump.da)=0.463682 "
                     "v(xpump.ng)=0.217672"]


@pytest.mark.parametrize("text", ["", OP_PRINT.replace("xpump.", "xother."), OP_PRINT.replace("vref =", "vrf =")])
def test_operating_point_missing_fails(text):
    with pytest.raises(detector.DetectorError):
        detector.operating_point(text)


def test_pump_deck_carries_the_nodeset():
    deck = detector.pump_deck("h", "n", 0.33, 0.7, {"vbn": 0.33, "xpump.da": 0.46})
    assert ".nodeset v(vbn)=0.33 v(xpump.da)=0.46\n.control" in deck
    assert ".nodeset" not in detector.pump_deck("h", "n", 0.33, 0.7)
    op = detector.pump_op_deck("h", "n", 0.33, 0.7)
    assert op.endswith(".control\nop\nprint all\n.endc\n.end\n") and "dc " not in op
    moved = detector.pump_op_deck("h", "n", 0.43, 0.7, 0.33)
    assert "Vvs    vs    0 0.4300" in moved and "Vctl   vctrl 0 0.3300" in moved


def test_read_sweep_garbled(tmp_path):
    path = tmp_path / "gm.dat"
    path.write_text("0.1 1e-6\n0.2 nan\n0.3 2e-6\n")
    with pytest.raises(detector.DetectorError):
        detector.read_sweep(path)
    with pytest.raises(detector.DetectorError):
        detector.read_sweep(tmp_path / "missing.dat")
    path.write_text("0.1 1e-6 3\n0.2 1e-6 3\n0.3 2e-6 3\n")
    with pytest.raises(detector.DetectorError):
        detector.read_sweep(path)


# ---------------------------------------------------------------- seeded runs
def fake_runs(monkeypatch, tmp_path, outcomes):
    """Replace ngspice.run by one that follows OUTCOMES in turn, logging each deck it gets."""
    decks = []

    def run(deck, folder, name, timeout=None):
        decks.append(deck)
        outcome = outcomes[len(decks) - 1]
        (tmp_path / f"{name}.log").write_text(outcome or "fine\n")
        if outcome:
            raise detector.ngspice.SimulationError(f"ngspice reported '{outcome.strip()}' on {name}.sp")
        return "fine\n"
    monkeypatch.setattr(detector.ngspice, "run", run)
    return decks


def test_seeded_run_retries_unseeded_once(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["singular matrix\n", None])
    assert detector.run_seeded(lambda start: f"deck {start}", {"vbn": 0.3}, tmp_path, "pump_dc") == "fine\n"
    assert decks == ["deck {'vbn': 0.3}", "deck None"]
    assert "seeded: singular matrix" in (tmp_path / "pump_dc_retries.txt").read_text()


def test_seeded_run_fails_when_all_three_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["singular matrix\n", "timestep too small\n", "singular matrix\n"])
    with pytest.raises(detector.DetectorError, match="failed seeded, unseeded and shunted"):
        detector.run_seeded(lambda start: "deck\n.control\n.endc\n", {"vbn": 0.3}, tmp_path, "pump_dc")
    assert (tmp_path / "pump_dc_retries.txt").read_text().count("\n") == 3


def test_the_third_run_is_unseeded_with_a_shunt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["singular matrix\n", "singular matrix\n", None])
    deck = lambda start: f"* {start}\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert detector.run_seeded(deck, {"vbn": 0.3}, tmp_path, "pump_dc") == "fine\n"
    assert decks[2] == "* None\nR1 a 0 1k\n.option rshunt=1e9\n.control\nop\n.endc\n.end\n"
    assert "rshunt" not in decks[0] + decks[1]


def test_a_deck_without_one_control_line_gets_no_shunt(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["singular matrix\n", "singular matrix\n", None])
    with pytest.raises(detector.DetectorError, match="no single .control"):
        detector.run_seeded(lambda start: "deck", {"vbn": 0.3}, tmp_path, "pump_dc")


def test_seeded_run_other_errors_are_not_retried(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["no such vector\n", None])
    with pytest.raises(detector.ngspice.SimulationError, match="no such vector"):
        detector.run_seeded(lambda start: "deck", {"vbn": 0.3}, tmp_path, "pump_dc")
    assert len(decks) == 1


# ---------------------------------------------------------------- beat
def test_beat_targets_walk_later_through_one_period():
    targets = detector.beat_targets(PERIOD, 8)
    assert len(targets) == 8
    steps = np.diff(np.unwrap(np.asarray(targets) * 2 * np.pi / PERIOD)) * PERIOD / (2 * np.pi)
    assert steps * 1e12 == pytest.approx([PERIOD / 8 * 1e12] * 7, abs=1e-6)
    detector.check_beat(targets, PERIOD, 8)


def test_beat_with_a_gap_fails():
    targets = detector.beat_targets(PERIOD, 8)
    with pytest.raises(detector.DetectorError, match="gap"):
        detector.check_beat(targets[:4] + [targets[3] + 1e-13] * 4, PERIOD, 8)
    with pytest.raises(detector.DetectorError, match="7 cycles"):
        detector.check_beat(targets[:7], PERIOD, 8)
    with pytest.raises(detector.DetectorError, match="at least 4"):
        detector.beat_targets(PERIOD, 3)


def test_beat_mean_charge_known():
    beat = detector.Beat(offset_s=[0.0, 1e-12, 2e-12, 3e-12], charge_c=[1e-15, -3e-15, 2e-15, 4e-15],
                         oscillator_hz=6e9, trim=8, ofs=200)
    assert beat.mean_charge_c * 1e15 == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("code, nodes", [(128, "vip 0 0 0 0 0 0 0"), (200, "vip vip 0 0 vip 0 0 0"),
                                         (1, "0 0 0 0 0 0 0 vip")])
def test_ofs_bits_most_significant_first(code, nodes):
    assert detector.ofs_bits(code) == nodes


@pytest.mark.parametrize("code", [-1, 256, 12.0, True])
def test_ofs_bits_refuse_a_bad_code(code):
    with pytest.raises(detector.DetectorError):
        detector.ofs_bits(code)
