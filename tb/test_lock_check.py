# ----------------------------------------------------------------------
# test_lock_check.py  offset servo, detector check and reason 6
# ----------------------------------------------------------------------

import random

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

import bus
from plant import Plant

OVERRIDES = bus.BAND_OVR | bus.TRIM_OVR
GOAL_HZ   = 24 * 250e6

# detector check parameters, as luazi_ctrl's defaults
SERVO_BLOCK    = 16
STATION_LIMIT  = 2048
FLIP_END       = 11
RETURN_CYCLES  = 16
HOLD_BLOCK     = 32
NUDGE_END      = 144
NO_DETECTOR    = 6
FAIL_WAIT      = 2 * 32 + 4     # a failed check waits two window ticks for a loss of e

RESIDUALS_HZ = (0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6)


# ---------------------------------------------------------------- helpers
async def begin(dut, **options):
    await bus.reset(dut)
    plant = Plant(dut, ndiv=24, **options)
    plant.start()
    await bus.write(dut, bus.CTRL, OVERRIDES | bus.START)
    return plant


def state(dut):
    return int(dut.control.state.value)


async def until_state(dut, states, limit):
    for cycle in range(limit):
        await RisingEdge(dut.clk)
        if state(dut) in states:
            return cycle
    raise AssertionError(f"state {state(dut)} after {limit} cycles, waiting for {states}")


class Watch:
    """Per-cycle record of the check's outputs, LOCKED and the state."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.rows.append((state(dut), int(dut.ofs.value), int(dut.nup.value),
                              int(dut.ndn.value), int(dut.locked.value)))

    def stop(self):
        self.task.cancel()

    def cycles(self, column):
        return [index for index, row in enumerate(self.rows) if row[column]]

    def locked_ever(self):
        return any(row[4] for row in self.rows)


class Script:
    """Comparator source whose rule the test sets while it runs."""

    def __init__(self, rule):
        self.rule = rule

    def __call__(self, plant, ofs):
        return self.rule(plant, ofs)


# ---------------------------------------------------------------- servo
@cocotb.test()
async def servo_follows_the_comparator(dut):
    """A comparator at 1 moves OFS up one step a block to 63, at 0 down to 0; OFS holds outside lock."""
    for level, rail in ((1, 63), (0, 0)):
        plant = await begin(dut, comparator=Script(lambda plant, ofs: level))
        await until_state(dut, {bus.FREQ_TRACK}, 3000)
        await ClockCycles(dut.clk, 200)
        assert int(dut.ofs.value) == 32, "OFS moved before PHASE_LOCK"
        assert await bus.read(dut, bus.OFS) == 32

        await until_state(dut, {bus.PHASE_LOCK}, 3000)
        watch = Watch(dut)
        await ClockCycles(dut.clk, 10 * SERVO_BLOCK)
        codes = [row[1] for row in watch.rows]
        direction = 1 if level else -1
        assert all((b - a) * direction in (0, 1) for a, b in zip(codes, codes[1:])), codes
        assert (codes[-1] - 32) * direction in (9, 10), codes[-1]

        await ClockCycles(dut.clk, 24 * SERVO_BLOCK)
        assert int(dut.ofs.value) == rail
        assert await bus.read(dut, bus.OFS) == rail
        watch.stop()
        plant.stop()


@cocotb.test()
async def servo_settles_on_the_balance(dut):
    """With a sampled comparator the servo ends within two steps of the loop's balance."""
    plant = await begin(dut, balance_code=45.5)
    await until_state(dut, {bus.LOCKED}, 5000)
    code = int(dut.ofs.value)
    dut._log.info("OFS %d at LOCKED, balance %.1f", code, plant.balance_code)
    assert abs(code - plant.balance_code) <= 2.5


# ---------------------------------------------------------------- stationarity
async def ramped_balance(dut, cycles_per_step):
    """The balance moves one code every CYCLES_PER_STEP from PHASE_LOCK on; returns the watch."""
    start = []

    def rule(plant, ofs):
        if not start:
            return int(ofs < 32)
        return int(ofs < 32 + (plant.cycles - start[0]) // cycles_per_step)

    plant = await begin(dut, comparator=Script(rule))
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    start.append(plant.cycles)
    return plant, Watch(dut)


@cocotb.test()
async def stationarity_bound(dut):
    """OFS moving 5 steps in 128 cycles never reaches a nudge and fails at STATION_LIMIT; 1 step passes."""
    plant, watch = await ramped_balance(dut, 24)
    left = await until_state(dut, {bus.FREQ_TRACK, bus.LOCKED, bus.FAIL}, STATION_LIMIT + 100)
    watch.stop()
    plant.stop()
    assert state(dut) == bus.FREQ_TRACK
    assert not watch.cycles(2) and not watch.locked_ever()
    assert STATION_LIMIT - 4 <= left <= STATION_LIMIT + FAIL_WAIT, left

    plant, watch = await ramped_balance(dut, 128)
    await until_state(dut, {bus.FREQ_TRACK, bus.LOCKED, bus.FAIL}, STATION_LIMIT + 400)
    watch.stop()
    plant.stop()
    nudges = watch.cycles(2)
    assert nudges and nudges[0] < STATION_LIMIT, nudges


@cocotb.test()
async def stationarity_needs_half_density(dut):
    """OFS held at its rail by a comparator that always reads 1 is not stationary."""
    await begin(dut, comparator="frozen", balance_code=80)
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    watch = Watch(dut)
    await until_state(dut, {bus.FREQ_TRACK, bus.LOCKED, bus.FAIL}, STATION_LIMIT + 100)
    watch.stop()
    assert state(dut) == bus.FREQ_TRACK
    assert int(dut.ofs.value) == 63
    assert not watch.cycles(2) and not watch.locked_ever()


# ---------------------------------------------------------------- nudge and return
@cocotb.test()
async def nudge_and_return(dut):
    """A working loop sees NUP, NDN, NUP, NDN 144 cycles apart, OFS frozen through them, then LOCKED."""
    plant = await begin(dut)
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    watch = Watch(dut)
    await until_state(dut, {bus.LOCKED, bus.FREQ_TRACK, bus.FAIL}, 4000)
    await ClockCycles(dut.clk, 2)
    watch.stop()
    assert state(dut) == bus.LOCKED
    up, down = watch.cycles(2), watch.cycles(3)
    first = up[0]
    assert up == [first, first + 2 * NUDGE_END], up
    assert down == [first + NUDGE_END, first + 3 * NUDGE_END], down
    codes = {row[1] for row in watch.rows[first:first + 4 * NUDGE_END]}
    assert len(codes) == 1, codes
    assert [sign for _, sign in plant.nudges] == [1, -1, 1, -1]


async def failed_nudge(dut, rule):
    """Runs to the end of the first check with a scripted source; returns the watch."""
    await begin(dut, comparator=Script(rule))
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    watch = Watch(dut)
    await until_state(dut, {bus.LOCKED, bus.FREQ_TRACK, bus.FAIL}, 4000)
    watch.stop()
    assert state(dut) == bus.FREQ_TRACK and not watch.locked_ever()
    return watch


def since_nudge(plant):
    return plant.cycles - plant.nudges[-1][0] if plant.nudges else None


@cocotb.test()
async def nudge_without_flip_fails(dut):
    """A sign that ignores the nudge, alternating every cycle, fails at the end of the flip window."""
    watch = await failed_nudge(dut, lambda plant, ofs: plant.cycles % 2)
    up = watch.cycles(2)
    assert len(up) == 1 and not watch.cycles(3), up
    assert len(watch.rows) - up[0] <= FLIP_END + FAIL_WAIT, (up, len(watch.rows))


@cocotb.test()
async def nudge_without_return_fails(dut):
    """A sign that flips and stays fails at the first hold block."""
    noise = random.Random(4)

    def rule(plant, ofs):
        after = since_nudge(plant)
        return 1 if after is not None else noise.random() < 0.5

    watch = await failed_nudge(dut, rule)
    up = watch.cycles(2)
    assert len(up) == 1 and not watch.cycles(3), up
    assert len(watch.rows) - up[0] <= RETURN_CYCLES + HOLD_BLOCK + FAIL_WAIT


@cocotb.test()
async def nudge_return_that_does_not_hold_fails(dut):
    """A sign that returns and then beats (a square wave of 80-cycle halves) fails in the hold."""
    noise = random.Random(5)

    def rule(plant, ofs):
        after = since_nudge(plant)
        if after is not None and after < 8:
            return 1
        if after is None or after < 40:
            return noise.random() < 0.5
        return (after // 80) % 2

    watch = await failed_nudge(dut, rule)
    up = watch.cycles(2)
    assert len(up) == 1 and not watch.cycles(3), up
    assert len(watch.rows) - up[0] <= NUDGE_END + FAIL_WAIT


# ---------------------------------------------------------------- dead detector
@cocotb.test()
async def dead_detector_ends_in_reason_6(dut):
    """A dead sampler, its comparator frozen at the balance, ends in FAIL 6 without LOCKED."""
    await begin(dut, capture=False, comparator="frozen")
    watch = Watch(dut)
    await until_state(dut, {bus.FAIL, bus.LOCKED}, 40000)
    watch.stop()
    fields = await bus.status(dut)
    states = [row[0] for row in watch.rows]
    returns = sum(1 for a, b in zip(states, states[1:]) if a == bus.PHASE_LOCK and b == bus.FREQ_TRACK)
    searches = sum(1 for a, b in zip(states, states[1:]) if a == bus.PHASE_LOCK and b == bus.BAND_SEARCH)
    dut._log.info("FAIL reason %d after %d cycles, %d returns, %d band searches after a failed check",
                  fields["reason"], len(states), returns, searches)
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields
    assert not watch.locked_ever()
    assert returns == 2 and searches == 1, (returns, searches)


async def residual_run(dut, residual_hz, comparator):
    """Hand-over, then the ring held RESIDUAL_HZ off with no capture: True if LOCKED rose."""
    plant = await begin(dut, capture=False, comparator=comparator)
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    plant.vctrl = plant.vctrl_for(int(dut.band.value), GOAL_HZ + residual_hz)
    watch = Watch(dut)
    await until_state(dut, {bus.LOCKED, bus.FREQ_TRACK, bus.BAND_SEARCH, bus.FAIL}, 4096)
    watch.stop()
    plant.stop()
    return watch.locked_ever(), len(watch.rows)


@cocotb.test()
async def e_ramp_with_dead_comparator_never_locks(dut):
    """e ramped at 0.5 to 3.0 MHz of residual either way, comparator frozen or beating: no LOCKED."""
    seen = []
    for comparator in ("frozen", "sampled"):
        for residual_hz in RESIDUALS_HZ + tuple(-r for r in RESIDUALS_HZ[::2]):
            locked, cycles = await residual_run(dut, residual_hz, comparator)
            seen.append((comparator, residual_hz / 1e6, locked, cycles))
    dut._log.info("comparator, residual MHz, LOCKED, cycles in PHASE_LOCK: %s", seen)
    assert not any(locked for _, _, locked, _ in seen), seen
