# ----------------------------------------------------------------------
# calibrate_cases.py  self-checking cases of the logic around the model
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from scipy.stats import norm

from luazi import bringup, model, trim

import figures
from harness import (BAND_SEARCH, CAL_D, CAL_M, CLEAR, CTRL, FAIL, FREQ_TRACK, GAIN_TARGET,
                     GAIN_TRIM, IDLE, NDIV, PHASE_LOCK, START, STATUS,
                     Bench, Status, state_name)

FIT     = model.CornerFit.load(os.environ["CALIBRATE_FIT"])
RECORDS = os.environ["CALIBRATE_RECORDS"]
SEED    = 1
ROOT    = Path(__file__).resolve().parents[2]

sys.path.insert(0, str(ROOT / "scripts"))
import wait_bound  # noqa: E402

# ---------------------------------------------------------------- bounds, in reference cycles
LOCK_BOUND     = 10000     # 40 us to the first LOCKED
SETTLE_TAIL    = 500       # 2 us kept after LOCKED, to judge the settled phase
IDLE_CYCLES    = 200

# Every case that must fail runs to the logic's own longest path to a
# verdict, the bound that the bring-up wait is generated with, so that a
# case never judges a sequence that is still retrying.
RETRY_BOUND    = bringup.constants()["VERDICT_CYCLES"]
FAIL_BOUND     = RETRY_BOUND
TRIM_BOUND     = 3000      # 12 us for the nominal trim that aims the unreachable gains

# the offset servo's block, band and interval in LOCKED
_, SERVO = wait_bound.module_parameters(ROOT / "rtl" / "luazi_ctrl.sv")
SERVO_BLOCK    = int(SERVO["SERVO_BLOCK"])
SERVO_BAND     = int(SERVO["SERVO_BAND"])
SERVO_INTERVAL = int(SERVO["SERVO_INTERVAL"])

# ---------------------------------------------------------------- residual error of cold starts
# Each N takes one pair, so that the nine N cover every pair once.
START_VCTRL_V  = (0.20, 0.325, 0.45)
START_PHASE_S  = (0.0, 40e-12, -60e-12)

COLD_START_LIMIT_US = 10.0
HANDOVER_STEP_HZ    = 16e6
DEAD_OFFSET_HZ      = 5e6
DEAD_PUMP_HZ        = 1.5e6
NO_DETECTOR         = 6
LOSS_STEP_HZ        = 200e6
REFERENCE_HZ        = 250e6
E_TARGET            = 2
BURST_CYCLES        = 4
REFERENCE_PERIOD_S  = 4e-9
TRIM_HIGH_TARGET    = 29       # c* + 8 aimed at 29, so c* near 21
TRIM_LOW_TARGET     = 5        # c* + 8 aimed at 5, so c* near -3
RATE_ERROR_HZ       = 1e6      # settled frequency against N x 250 MHz after a rate change
COMPLIANCE_V        = (0.15, 0.50)   # pump compliance, design notes section 2.2

# dead-detector residuals at hand-over, None for the helper's own
DEAD_RESIDUALS = {
    "dead_detector_p0_5mhz": 0.5e6, "dead_detector_m0_5mhz": -0.5e6,
    "dead_detector_p1mhz":   1e6,   "dead_detector_m1mhz":   -1e6,
    "dead_detector_p2mhz":   2e6,   "dead_detector_m2mhz":   -2e6,
    "dead_detector_p5mhz":   5e6,   "dead_detector_m5mhz":   -5e6,
    "dead_detector_helper":  None,
}

# a dead pump 4.34 MHz off, 2.5 beats in 144 cycles, and a dead sampler
DEAD_PUMP_RESIDUALS = {"dead_pump_p4_34mhz": 4.34e6, "dead_pump_m4_34mhz": -4.34e6}
DEAD_SAMPLER_RESIDUALS = {"dead_sampler_p0_5mhz": 0.5e6, "dead_sampler_p2mhz": 2e6}

# ---------------------------------------------------------------- measured offsets
# The resized pump's offset (balance less VREF at OFS 128 and TRIM 8) over
# seeds 1 to 10, mean and sigma, and its balance's worst drift from 0 to
# 100 C at a fixed code (pump_seeds bench, runs of e9c7df6, transistors).
#   corner   mean       sigma      drift
PUMP_SEEDS = {
    "tt":  (3.98e-3,   26.9e-3,   -8.33e-3),
    "ss":  (2.41e-3,   27.0e-3,   -7.18e-3),
    "ff":  (3.80e-3,   27.9e-3,   -8.95e-3),
}
if FIT.corner not in PUMP_SEEDS:
    raise RuntimeError(f"no measured pump offset for corner {FIT.corner!r}")
PUMP_MEAN_V, PUMP_SIGMA_V, PUMP_DRIFT_V = PUMP_SEEDS[FIT.corner]

# The comparator's offset over seeds 1 to 10 at ss (make comparator-seeds,
# run of 535752f, transistors), the only corner measured, taken at all.
COMPARATOR_SIGMA_V  = 3.314e-3
OFFSET_NDIVS        = (20, 24, 28)
TEMPERATURE_NDIV    = 24


# ---------------------------------------------------------------- helpers
class Case:
    """Figures and verdict of one case, written out before the verdict is raised."""

    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.misses = []

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)

    def close(self, bench=None):
        notes = list(self.misses)
        fault = sys.exc_info()[1]
        if fault is not None:
            notes.insert(0, f"raised {type(fault).__name__}: {fault}")
        if bench is not None:
            notes += sequence(bench)
        figures.write_record(RECORDS, self.name, self.figures, notes)
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses)


def sequence(bench, limit=60):
    """State changes with time, e, d, band and trim, for the record of a case."""
    lines = []
    last = None
    rates = getattr(bench, "rates", [])
    for index, status in enumerate(bench.trace.state):
        if status is None:
            continue
        ndiv = next((n for start, n in reversed(rates) if start <= index), None)
        count = bench.trace.count[index]
        outputs = bench.trace.outputs[index]
        key = (status.state, status.locked, status.fail, outputs["ssen"])
        if key == last:
            continue
        last = key
        e = d = "-"
        if count is not None:
            e = count[1]
            d = count[0] - 4 * ndiv if ndiv else "-"
        lines.append(f"{bench.trace.time_s[index] * 1e6:8.3f} us  {state_name(status.state):<11}"
                     f" locked {int(status.locked)} fail {int(status.fail)} reason {status.reason}"
                     f" e {e} d {d} band {outputs['band']} trim {outputs['trim']}"
                     f" ssen {outputs['ssen']} vctrl {bench.trace.vctrl_v[index]:.4f} V")
    if len(lines) > limit:
        lines = lines[:limit // 2] + ["..."] + lines[-limit // 2:]
    return lines


async def open_bench(dut, ndiv, **plant_options):
    plant_options.setdefault("seed", SEED)
    plant_options.setdefault("pump_offset_v", PUMP_MEAN_V)
    plant = model.Plant(FIT, ndiv, **plant_options)
    bench = Bench(dut, plant)
    bench.ndiv = ndiv
    bench.rates = [(0, ndiv)]
    await bench.start()
    return bench


async def calibrate(bench, ndiv):
    """Writes NDIV and GAIN_TARGET, then START, as bring-up would."""
    await bench.write(NDIV, ndiv)
    await bench.write(GAIN_TARGET, trim.GAIN_TARGET)
    await bench.write(CTRL, START)


async def trim_counts(bench, case):
    """CAL_M and CAL_D as the logic left them, and c* by the shared trim rule."""
    c_mid = await bench.read_register(CAL_M)
    delta = await bench.read_register(CAL_D)
    delta = delta - 65536 if delta >= 32768 else delta
    case.figures.update(cal_m=c_mid, cal_d=delta)
    try:
        c_star = trim.unclamped(c_mid, c_mid + delta, trim.GAIN_TARGET)
        case.figures["c_star"] = round(c_star, 3)
    except trim.TrimError:
        c_star = None
    return c_mid, delta, c_star


def state_now(bench):
    return bench.status.state if bench.status is not None else -1


def is_locked(bench):
    return bench.trace.outputs[-1]["locked"] == 1


def locked_or_failed(bench):
    return is_locked(bench) or state_now(bench) == FAIL


def entered(bench, state):
    return any(s == state for s in bench.states())


def settled_figures(bench, case, time_name="settle_us", since_s=None):
    """Time from SINCE_S (reset release by default) to a settled phase, and the phase itself."""
    since_s = bench.release_s if since_s is None else since_s
    first = bench.trace.since(since_s)
    times = bench.trace.array("time_s")[first:]
    phases = bench.trace.array("phase_s")[first:]
    periods = bench.trace.array("period_s")[first:]
    try:
        start_s = figures.cold_start_time(times, phases, since_s, periods)
        case.figures[time_name] = round(start_s * 1e6, 4)
        case.figures["settled"] = 1
        settled = figures.settled_phase(phases, periods)
        case.figures["settled_phase_ps"] = round(settled * 1e12, 3)
        deviation = figures.deviations(phases[-figures.TAIL_CYCLES:], settled,
                                       periods[-figures.TAIL_CYCLES:])
        case.figures["phase_error_ps"] = round(float(np.max(np.abs(deviation))) * 1e12, 3)
        return start_s
    except figures.NotSettled as fault:
        # An unsettled run counts as the whole bound the case allows, so that
        # a run cut short by FAIL can never print a passing time.
        case.figures[time_name] = round(LOCK_BOUND * REFERENCE_PERIOD_S * 1e6, 4)
        case.figures["settled"] = 0
        case.check(False, f"phase not settled: {fault}")
        return None


def captured(bench, cycles=50, spread_s=1e-12):
    """The detector has pulled in: the last CYCLES phases lie within SPREAD_S of each other."""
    phases = np.asarray(bench.trace.phase_s[-cycles:], dtype=float)
    return phases.size == cycles and bool(np.all(np.isfinite(phases))) \
        and float(np.ptp(phases)) < spread_s


# ---------------------------------------------------------------- cold starts
async def cold_start(dut, ndiv):
    index = ndiv - 20
    vctrl = START_VCTRL_V[index % 3]
    phase = START_PHASE_S[index // 3 % 3]
    case = Case(f"cold_start_n{ndiv}")
    case.figures.update(start_vctrl_v=vctrl, start_phase_ps=phase * 1e12)
    bench = await open_bench(dut, ndiv, start_vctrl=vctrl, start_phase_s=phase)
    try:
        await calibrate(bench, ndiv)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(locked, f"LOCKED not asserted in {LOCK_BOUND} cycles")
        if locked:
            case.figures["locked_us"] = round((bench.now_s() - bench.release_s) * 1e6, 4)
            case.figures["ofs"] = bench.trace.outputs[-1]["ofs"]
            await bench.run(SETTLE_TAIL)
            held = bench.output("locked")[-SETTLE_TAIL:]
            case.check(held.all(), "LOCKED fell after it was asserted")
        code = bench.trace.outputs[-1]["trim"]
        case.figures["band"] = bench.trace.outputs[-1]["band"]
        case.figures["trim"] = code
        c_mid, delta, _ = await trim_counts(bench, case)
        try:
            expected = trim.trim_code(c_mid, c_mid + delta, trim.GAIN_TARGET)
            case.check(code == expected, f"TRIM {code} where the trim rule gives {expected}")
        except trim.TrimError as fault:
            case.check(False, f"the trim rule refuses the logic's counts: {fault}")
        start_s = settled_figures(bench, case, time_name="us")
        if start_s is not None:
            case.check(start_s * 1e6 <= COLD_START_LIMIT_US,
                       f"cold start {start_s * 1e6:.2f} us over {COLD_START_LIMIT_US} us")
    finally:
        case.close(bench)


def cold_start_case(ndiv):
    async def case(dut):
        await cold_start(dut, ndiv)
    return cocotb.test(name=f"cold_start_n{ndiv}")(case)


for _ndiv in range(20, 29):
    globals()[f"cold_start_n{_ndiv}"] = cold_start_case(_ndiv)


# ---------------------------------------------------------------- unreachable gain
async def nominal_code(dut, case, ndiv=24):
    """c* of the nominal ring at NDIV, from the logic's own counts, to aim the unreachable gains."""
    bench = await open_bench(dut, ndiv)
    await calibrate(bench, ndiv)
    await bench.run(TRIM_BOUND, until=lambda b: state_now(b) >= FREQ_TRACK)
    # A nominal trim out of range still leaves its counts, and aims as well.
    trimmed = state_now(bench) in (FREQ_TRACK, FAIL) and bench.status.reason in (0, 2)
    if not trimmed:
        raise AssertionError(f"nominal calibration ended in {state_name(state_now(bench))},"
                             f" reason {bench.status.reason}")
    nominal = Case("nominal")
    _, _, c_star = await trim_counts(bench, nominal)
    if c_star is None:
        raise AssertionError(f"the trim rule refuses the nominal counts {nominal.figures}")
    case.figures["nominal_c_star"] = round(c_star, 3)
    return c_star


async def unreachable_gain(dut, name, target):
    # c* + 8 goes as 1/kv_scale, so the scale is chosen to put c* + 8 at TARGET
    case = Case(name)
    bench = None
    try:
        try:
            c_star = await nominal_code(dut, case)
        except AssertionError as fault:
            case.check(False, f"no nominal trim to aim from: {fault}")
            return
        kv_scale = round((c_star + 8) / target, 4)
        case.figures["kv_scale"] = kv_scale
        bench = await open_bench(dut, 24, kv_scale=kv_scale)
        await calibrate(bench, 24)
        await bench.run(FAIL_BOUND, until=lambda b: state_now(b) == FAIL)
        await bench.run(IDLE_CYCLES)
        status = Status.decode(await bench.read_register(STATUS))
        c_mid, delta, _ = await trim_counts(bench, case)
        case.figures.update(fail=int(status.fail), fail_reason=status.reason,
                            locked_ever=int(bench.output("locked").any()),
                            ssen_ever=int(bench.output("ssen").any()))
        case.check(status.state == FAIL and status.fail, f"ended in {state_name(status.state)}, not FAIL")
        case.check(status.reason == 2, f"fail reason {status.reason}, not 2")
        case.check(not bench.output("locked").any(), "LOCKED was asserted")
        case.check(not entered(bench, FREQ_TRACK), "the sequence went past GAIN_TRIM")
        try:
            code = trim.trim_code(c_mid, c_mid + delta, trim.GAIN_TARGET)
            case.check(False, f"the trim rule gives code {code} for the logic's counts")
        except trim.TrimError:
            pass
    finally:
        case.close(bench)


@cocotb.test()
async def gain_too_low(dut):
    await unreachable_gain(dut, "gain_too_low", TRIM_HIGH_TARGET)


@cocotb.test()
async def gain_too_high(dut):
    await unreachable_gain(dut, "gain_too_high", TRIM_LOW_TARGET)


# ---------------------------------------------------------------- dead detector
async def dead_detector_run(dut, name, residual_hz, **plant_options):
    """A dead detector until FAIL, the ring set RESIDUAL_HZ off at every hand-over (None leaves the helper's own)."""
    case = Case(name)
    bench = await open_bench(dut, 24, **plant_options)
    handovers = []

    def offset_at_handover(bench):
        if bench.entered_now(PHASE_LOCK):
            error = bench.plant_state.frequency_hz - bench.ndiv * REFERENCE_HZ
            if residual_hz is not None:
                bench.plant.disturb(frequency_hz=residual_hz - error)
            handovers.append(round(error / 1e6, 3))

    try:
        await calibrate(bench, 24)
        bench.hooks.append(offset_at_handover)
        # LOCKED with a dead detector is a miss whatever follows, so the run
        # stops there as well as at FAIL.
        await bench.run(RETRY_BOUND, until=lambda b: state_now(b) == FAIL or is_locked(b))
        status = bench.status
        states = bench.states()
        returns = sum(1 for a, b in zip(states, states[1:]) if a == PHASE_LOCK and b == FREQ_TRACK)
        searches = sum(1 for a, b in zip(states, states[1:]) if a != BAND_SEARCH and b == BAND_SEARCH)
        case.figures.update(handovers=len(handovers), returns=returns, band_searches=searches,
                            final_state=status.state, fail_reason=status.reason,
                            locked_ever=int(bench.output("locked").any()),
                            run_us=round((bench.now_s() - bench.release_s) * 1e6, 3),
                            bound_us=round(RETRY_BOUND * REFERENCE_PERIOD_S * 1e6, 3))
        decided = bench.output("cen")[:-1] == 1
        if decided.any():
            signs = np.asarray(bench.trace.comp[1:], dtype=float)[decided]
            case.figures["sign_density"] = round(float(np.mean(signs)), 4)
        if handovers:
            case.figures["first_residual_mhz"] = handovers[0]
        case.check(not bench.output("locked").any(), "LOCKED was asserted with a dead detector")
        case.check(returns >= 1, "control was never handed back to the helper")
        case.check(status.state == FAIL and status.reason == NO_DETECTOR,
                   f"ended in {state_name(status.state)} with reason {status.reason}, not FAIL {NO_DETECTOR}")
    finally:
        case.close(bench)


# The ring is set exactly 5 MHz off at every hand-over, so that each stretch
# of lock detection judges a dead detector 5 MHz off, not whatever residual
# the helper's own steering left.
@cocotb.test()
async def dead_detector(dut):
    await dead_detector_run(dut, "dead_detector", DEAD_OFFSET_HZ, detector_scale=0.0)


def dead_case(name, residual_hz, **plant):
    async def case(dut):
        await dead_detector_run(dut, name, residual_hz, **plant)
    return cocotb.test(name=name)(case)


for _name, _residual in DEAD_RESIDUALS.items():
    globals()[_name] = dead_case(_name, _residual, detector_scale=0.0)


# The pump is dead while the sampler and the comparator work, so the sign
# beats at the residual and a nudge moves the phase for good.
@cocotb.test()
async def dead_pump(dut):
    await dead_detector_run(dut, "dead_pump", DEAD_PUMP_HZ, pump_scale=0.0)


for _name, _residual in DEAD_PUMP_RESIDUALS.items():
    globals()[_name] = dead_case(_name, _residual, pump_scale=0.0)


# The dead sampler's VS is held on the comparator's threshold, so that every
# sign is the comparator's own noise and half of them are high.
for _name, _residual in DEAD_SAMPLER_RESIDUALS.items():
    globals()[_name] = dead_case(_name, _residual, detector_scale=0.0, pump_offset_v=0.0, comparator_offset_v=0.0)


# ---------------------------------------------------------------- offsets at 3 sigma
def rail_margin():
    """Codes that the balance's worst 0 to 100 C drift takes at the fit's own step."""
    step = bench_trim().step_v
    return math.ceil(abs(PUMP_DRIFT_V) / step)


def bench_trim():
    return model.balance_trim(FIT.pump_currents())


def offset_figures(bench, case, name="ofs"):
    """OFS now, the pump offset it reads as, and the balance left against the threshold."""
    code = bench.trace.outputs[-1]["ofs"]
    case.figures[name] = code
    case.figures[f"{name}_offset_mv"] = round(bringup.pump_offset_mv(code, bench_trim().step_v * 1e3), 3)
    case.figures[f"{name}_residual_mv"] = round(bench.plant.balance_residual_v(code) * 1e3, 3)
    return code


def away_from_rails(case, code, margin):
    case.check(margin <= code <= model.OFS_TOP - margin,
               f"OFS {code} lies within {margin} codes of a rail")


# The comparator's offset opposes the pump's, so the servo has the whole of
# both to take up and the trim's reach is tried in full.
async def offset_lock(dut, name, ndiv, sign, sigmas=3.0, comparator_sigmas=3.0, **start):
    case = Case(name)
    pump_v = PUMP_MEAN_V + sign * sigmas * PUMP_SIGMA_V
    comparator_v = -sign * comparator_sigmas * COMPARATOR_SIGMA_V
    margin = rail_margin()
    case.figures.update(pump_offset_mv=round(pump_v * 1e3, 2), comparator_offset_mv=round(comparator_v * 1e3, 2),
                        rail_margin_codes=margin)
    bench = await open_bench(dut, ndiv, pump_offset_v=pump_v, comparator_offset_v=comparator_v, **start)
    try:
        await calibrate(bench, ndiv)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(locked, f"LOCKED not asserted in {LOCK_BOUND} cycles")
        if locked:
            case.figures["locked_us"] = round((bench.now_s() - bench.release_s) * 1e6, 4)
            away_from_rails(case, offset_figures(bench, case), margin)
            await bench.run(SETTLE_TAIL)
            case.check(bench.output("locked")[-SETTLE_TAIL:].all(), "LOCKED fell after it was asserted")
        else:
            offset_figures(bench, case, "ofs_end")
        states = bench.states()
        case.figures["returns"] = sum(1 for a, b in zip(states, states[1:]) if a == PHASE_LOCK and b == FREQ_TRACK)
        case.figures["final_state"] = state_now(bench)
        start_s = settled_figures(bench, case, time_name="us")
        if start_s is not None:
            case.check(start_s * 1e6 <= COLD_START_LIMIT_US,
                       f"cold start {start_s * 1e6:.2f} us over {COLD_START_LIMIT_US} us")
    finally:
        case.close(bench)


def offset_name(ndiv, sign):
    return f"offsets_{'plus' if sign > 0 else 'minus'}_n{ndiv}"


def offset_case(ndiv, sign):
    async def case(dut):
        await offset_lock(dut, offset_name(ndiv, sign), ndiv, sign)
    return cocotb.test(name=offset_name(ndiv, sign))(case)


for _ndiv in OFFSET_NDIVS:
    for _sign in (1, -1):
        globals()[offset_name(_ndiv, _sign)] = offset_case(_ndiv, _sign)


# A die 1.5 sigma low, with the comparator at its nominal threshold, from the
# cold starts' own residual errors at every N.
LOW_SIGMAS = 1.5


def low_case(ndiv):
    async def case(dut):
        index = ndiv - 20
        await offset_lock(dut, f"offsets_low_n{ndiv}", ndiv, -1, sigmas=LOW_SIGMAS, comparator_sigmas=0.0,
                          start_vctrl=START_VCTRL_V[index % 3], start_phase_s=START_PHASE_S[index // 3 % 3])
    return cocotb.test(name=f"offsets_low_n{ndiv}")(case)


for _ndiv in range(20, 29):
    globals()[f"offsets_low_n{_ndiv}"] = low_case(_ndiv)


# ---------------------------------------------------------------- temperature step in LOCKED
def servo_tolerance_v(plant):
    """Residual that the servo's block may leave: the sign density of its dead band, plus a step.

    A block steps at SERVO_BLOCK - SERVO_BAND or more high signs of
    SERVO_BLOCK, or SERVO_BAND or fewer, so it holds while the density lies
    within that band about 50%, a residual of up to the band's edge in units
    of the comparator's whole input noise (sample and comparator)."""
    noise = math.hypot(plant.sample_noise * plant.slope, plant.comparator_noise)
    edge = norm.ppf((SERVO_BLOCK - SERVO_BAND - 1) / SERVO_BLOCK) * noise
    return edge + bench_trim().step_v


@cocotb.test()
async def temperature_step(dut):
    # Once LOCKED has held, the pump's offset moves by its worst measured
    # drift from 0 to 100 C in one step, and only the periodic block of the
    # servo in LOCKED can bring the balance back onto the threshold. The step
    # goes the way the servo already leaves the balance, so that the residual
    # it makes is never less than the drift.
    case = Case("temperature_step")
    bench = await open_bench(dut, TEMPERATURE_NDIV)
    codes = abs(PUMP_DRIFT_V) / bench_trim().step_v
    bound = (2 * math.ceil(codes) + 4) * SERVO_INTERVAL
    tolerance = servo_tolerance_v(bench.plant)
    case.figures.update(drift_mv=round(abs(PUMP_DRIFT_V) * 1e3, 2), drift_codes=round(codes, 2),
                        tolerance_mv=round(tolerance * 1e3, 3), bound_us=round(bound * REFERENCE_PERIOD_S * 1e6, 1))
    try:
        await calibrate(bench, TEMPERATURE_NDIV)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(locked, f"LOCKED not asserted in {LOCK_BOUND} cycles")
        if not locked:
            return
        await bench.run(SETTLE_TAIL)
        before = offset_figures(bench, case, "ofs_before")
        drift = math.copysign(PUMP_DRIFT_V, bench.plant.balance_residual_v(before))
        bench.plant.disturb(pump_offset_v=drift)
        step_s = bench.now_s()
        mark = len(bench.trace.time_s)
        case.figures["step_residual_mv"] = round(bench.plant.balance_residual_v(before) * 1e3, 3)

        def restored(bench):
            return abs(bench.plant.balance_residual_v(bench.trace.outputs[-1]["ofs"])) <= tolerance

        done = await bench.run(bound, until=restored)
        if done:
            case.figures["restored_us"] = round((bench.now_s() - step_s) * 1e6, 3)
            await bench.run(SERVO_INTERVAL)
        after = offset_figures(bench, case, "ofs_after")
        case.figures["codes_moved"] = after - before
        case.check(done, f"the balance stayed {case.figures['ofs_after_residual_mv']} mV off the threshold "
                   f"{bound} cycles after the step, over {tolerance * 1e3:.2f} mV")
        case.check(bench.output("locked")[mark:].all(), "LOCKED fell after the step")
        case.check(abs(bench.plant.balance_residual_v(after)) <= tolerance,
                   f"the balance left {case.figures['ofs_after_residual_mv']} mV off the threshold "
                   f"one interval later, over {tolerance * 1e3:.2f} mV")
    finally:
        case.close(bench)


# ---------------------------------------------------------------- hand-over 16 MHz off
@cocotb.test()
async def handover_16mhz(dut):
    case = Case("handover_16mhz")
    bench = await open_bench(dut, 24)
    stepped = []

    def step_at_ssen(bench):
        if not stepped and bench.trace.outputs[-1]["ssen"]:
            bench.plant.disturb(frequency_hz=HANDOVER_STEP_HZ)
            stepped.append(bench.now_s())

    try:
        await calibrate(bench, 24)
        bench.hooks.append(step_at_ssen)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(bool(stepped), "SSEN never rose")
        case.check(locked, f"LOCKED not asserted in {LOCK_BOUND} cycles")
        if locked:
            case.figures["step_to_locked_us"] = round((bench.now_s() - stepped[0]) * 1e6, 3)
            await bench.run(SETTLE_TAIL)
            case.check(bench.output("locked")[-SETTLE_TAIL:].all(), "LOCKED fell after it was asserted")
        settled_figures(bench, case)
    finally:
        case.close(bench)


# ---------------------------------------------------------------- lock at e = 2
@cocotb.test()
async def lock_at_e2(dut):
    # Once the detector has pulled in after hand-over, the ring is advanced by
    # sixteen whole cycles (two counts of e) through a short frequency burst,
    # so that the prescaler counts every extra edge. A bare phase step would
    # carry no edges, and sixteen whole cycles are invisible to the
    # sub-sampling detector, so the loop stays locked with e moved by 2.
    case = Case("lock_at_e2")
    bench = await open_bench(dut, 24)
    kicked = []
    burst_hz = 8 * E_TARGET / (BURST_CYCLES * REFERENCE_PERIOD_S)

    def kick_after_pull_in(bench):
        if not kicked and bench.state_at(-1) == PHASE_LOCK and captured(bench):
            bench.plant.disturb(frequency_hz=burst_hz)
            kicked.append(len(bench.trace.time_s))
            case.figures["e_before"] = bench.count[1]
        elif kicked and len(bench.trace.time_s) == kicked[0] + BURST_CYCLES:
            bench.plant.disturb(frequency_hz=-burst_hz)

    try:
        await calibrate(bench, 24)
        bench.hooks.append(kick_after_pull_in)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(bool(kicked), "the detector never pulled in within PHASE_LOCK")
        case.check(locked, f"LOCKED not asserted in {LOCK_BOUND} cycles")
        if locked:
            await bench.run(SETTLE_TAIL)
        tail = [c[1] for c in bench.trace.count[-SETTLE_TAIL:] if c is not None]
        e_mode = max(set(tail), key=tail.count) if tail else 0
        case.figures.update(e_settled=e_mode, e_min=min(tail, default=0), e_max=max(tail, default=0),
                            locked=int(locked))
        if kicked:
            shift = e_mode - case.figures["e_before"]
            returned = FREQ_TRACK in bench.states()[kicked[0]:]
            case.figures.update(e_shift=shift, returned_to_tracking=int(returned))
            case.check(shift == E_TARGET, f"e moved by {shift}, not {E_TARGET}")
            case.check(not returned, "the burst sent control back to FREQ_TRACK")
        settled_figures(bench, case)
    finally:
        case.close(bench)


# ---------------------------------------------------------------- loss of lock
@cocotb.test()
async def loss_of_lock(dut):
    case = Case("loss_of_lock")
    bench = await open_bench(dut, 24)
    try:
        await calibrate(bench, 24)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(locked, "LOCKED not asserted before the disturbance")
        if locked:
            await bench.run(SETTLE_TAIL)
            bench.plant.disturb(frequency_hz=LOSS_STEP_HZ)
            step_s = bench.now_s()
            step_index = len(bench.trace.time_s)
            fell = await bench.run(LOCK_BOUND, until=lambda b: not is_locked(b))
            case.check(fell, "LOCKED did not fall")
            fell_s = bench.now_s()
            returned = await bench.run(LOCK_BOUND, until=lambda b: state_now(b) == FREQ_TRACK)
            case.check(returned, "control did not return to FREQ_TRACK")
            await bench.run(LOCK_BOUND, until=locked_or_failed)
            relocked = is_locked(bench)
            case.check(relocked, "lock was not regained")
            case.figures.update(step_to_unlocked_us=round((fell_s - step_s) * 1e6, 3),
                                step_to_relocked_us=round((bench.now_s() - step_s) * 1e6, 3))
            if relocked:
                await bench.run(SETTLE_TAIL)
            states = bench.states()[step_index:]
            case.figures["band_search_after_loss"] = int(BAND_SEARCH in states)
            case.figures["final_state"] = state_now(bench)
            settled_figures(bench, case, time_name="step_to_settled_us", since_s=step_s)
    finally:
        case.close(bench)


# ---------------------------------------------------------------- rate change in LOCKED
async def rate_change(dut, old, new):
    # The write must send the sequence back to band search, and the new
    # rate is held to the cold-start limit from the write.
    case = Case(f"ndiv_{old}_to_{new}")
    bench = await open_bench(dut, old)
    try:
        await calibrate(bench, old)
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        locked = is_locked(bench)
        case.check(locked, f"LOCKED not asserted at N = {old} in {LOCK_BOUND} cycles")
        if not locked:
            return
        await bench.run(SETTLE_TAIL)
        case.figures.update(band_before=bench.trace.outputs[-1]["band"],
                            trim_before=bench.trace.outputs[-1]["trim"])

        mark = len(bench.trace.time_s)
        write_s = bench.now_s()
        await bench.write(NDIV, new)
        bench.ndiv = new
        bench.rates.append((mark, new))
        fell = not is_locked(bench) or await bench.run(IDLE_CYCLES, until=lambda b: not is_locked(b))
        case.check(fell, "LOCKED did not fall at the write")
        await bench.run(LOCK_BOUND, until=locked_or_failed)
        relocked = fell and is_locked(bench)
        case.check(relocked, f"LOCKED not asserted again at N = {new} in {LOCK_BOUND} cycles")
        if relocked:
            case.figures["write_to_locked_us"] = round((bench.now_s() - write_s) * 1e6, 4)
            await bench.run(SETTLE_TAIL)
            case.check(bench.output("locked")[-SETTLE_TAIL:].all(), "LOCKED fell after it was asserted")

        after = [state for state in bench.states()[mark:] if state != -1]
        changes = [state for index, state in enumerate(after) if index == 0 or after[index - 1] != state]
        searched = len(changes) > 1 and changes[1] == BAND_SEARCH
        case.figures["searched_again"] = int(searched)
        case.check(searched, "the write did not send the sequence to BAND_SEARCH, states "
                   + " ".join(state_name(state) for state in changes[:6]))

        outputs = bench.trace.outputs[-1]
        case.figures.update(band=outputs["band"], trim=outputs["trim"])
        c_mid, delta, _ = await trim_counts(bench, case)
        try:
            expected = trim.trim_code(c_mid, c_mid + delta, trim.GAIN_TARGET)
            case.check(outputs["trim"] == expected,
                       f"TRIM {outputs['trim']} where the trim rule gives {expected}")
        except trim.TrimError as fault:
            case.check(False, f"the trim rule refuses the logic's counts: {fault}")

        error_hz = bench.plant_state.frequency_hz - new * REFERENCE_HZ
        vctrl = bench.trace.vctrl_v[-1]
        case.figures.update(frequency_error_hz=round(error_hz, 1), vctrl_v=round(vctrl, 4))
        case.check(abs(error_hz) <= RATE_ERROR_HZ,
                   f"settled {error_hz / 1e6:+.2f} MHz from {new} x 250 MHz")
        case.check(COMPLIANCE_V[0] <= vctrl <= COMPLIANCE_V[1],
                   f"VCTRL {vctrl:.3f} V outside the pump's compliance range")

        start_s = settled_figures(bench, case, time_name="write_to_settled_us", since_s=write_s)
        if start_s is not None:
            case.check(start_s * 1e6 <= COLD_START_LIMIT_US,
                       f"{start_s * 1e6:.2f} us from the write, over {COLD_START_LIMIT_US} us")
    finally:
        case.close(bench)


@cocotb.test()
async def ndiv_24_to_20(dut):
    await rate_change(dut, 24, 20)


@cocotb.test()
async def ndiv_24_to_25(dut):
    await rate_change(dut, 24, 25)


# ---------------------------------------------------------------- NDIV refused
async def refused_ndiv(dut, value):
    case = Case(f"ndiv_{value}_refused")
    bench = await open_bench(dut, 24)
    try:
        before = await bench.read_register(NDIV)
        await bench.write(NDIV, value)
        after = await bench.read_register(NDIV)
        status = Status.decode(await bench.read_register(STATUS))
        case.figures.update(ndiv_before=before, ndiv_after=after, err=int(status.err))
        case.check(status.err, "ERR not set by an illegal NDIV")
        case.check(after == before, f"NDIV changed from {before} to {after}")

        mark = len(bench.trace.time_s)
        await bench.write(CTRL, START)
        await bench.run(IDLE_CYCLES)
        status = Status.decode(await bench.read_register(STATUS))
        started = int(bench.output("en")[mark:].any()) or int(status.state != IDLE)
        case.figures.update(started_with_err=started)
        case.check(not started, f"START was taken while ERR was set (state {state_name(status.state)})")

        # positive control: once ERR is cleared the same START is taken
        await bench.write(CTRL, CLEAR)
        cleared = Status.decode(await bench.read_register(STATUS))
        await bench.write(CTRL, START)
        await bench.run(20)
        status = Status.decode(await bench.read_register(STATUS))
        case.figures.update(err_after_clear=int(cleared.err),
                            started_after_clear=int(status.state != IDLE))
        case.check(not cleared.err, "CLEAR did not clear ERR")
        case.check(status.state != IDLE, "START after CLEAR was not taken")
    finally:
        case.close(bench)


@cocotb.test()
async def ndiv_19_refused(dut):
    await refused_ndiv(dut, 19)


@cocotb.test()
async def ndiv_29_refused(dut):
    await refused_ndiv(dut, 29)
