# ----------------------------------------------------------------------
# test_lock_check.py  offset servo, detector check and reason 6
# ----------------------------------------------------------------------

import random
import re
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

import bus
from gaps import gaps
from plant import Plant

OVERRIDES = bus.BAND_OVR | bus.TRIM_OVR
GOAL_HZ   = 24 * 250e6

# servo and detector check parameters, as luazi_ctrl's defaults
OFS_START      = 128
OFS_TOP        = 255
OFS_TRY        = 64
TRY_CODES      = (OFS_START, OFS_START + OFS_TRY, OFS_START - OFS_TRY)
SERVO_BLOCK    = 16
SERVO_INTERVAL = 4096
SLEW_RUN       = 32
STATION_CYCLES = 128
STATION_LIMIT  = 2048
FLIP_END       = 11
RETURN_CYCLES  = 16
HOLD_BLOCK     = 32
NUDGE_END      = 144
NUDGES         = 8
NO_DETECTOR    = 6
LOST_TOO_OFTEN = 4
FAIL_WAIT      = 2 * 32 + 4     # a failed check waits two window ticks for a loss of e

RESIDUALS_HZ = (0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6)


def verdict_cycles():
    """The logic's longest path to a verdict, as the bring-up wait reads it."""
    text = (Path(__file__).resolve().parents[1] / "sw" / "luazi_wait.h").read_text()
    found = re.findall(r"^#define LUAZI_VERDICT_CYCLES\s+(\d+)u$", text, re.MULTILINE)
    assert len(found) == 1, "sw/luazi_wait.h gives no LUAZI_VERDICT_CYCLES"
    return int(found[0])


VERDICT_CYCLES = verdict_cycles()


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
    """Per-cycle record of the state, OFS, the nudges, LOCKED and CEN."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.rows.append((state(dut), int(dut.ofs.value), int(dut.nup.value),
                              int(dut.ndn.value), int(dut.locked.value), int(dut.cen.value)))

    def stop(self):
        self.task.cancel()

    def cycles(self, column):
        return [index for index, row in enumerate(self.rows) if row[column]]

    def locked_ever(self):
        return any(row[4] for row in self.rows)

    def enabled_outside_phase_lock(self):
        """Rows before LOCKED whose CEN differs from the state being PHASE_LOCK."""
        return [index for index, row in enumerate(self.rows)
                if row[0] != bus.LOCKED and row[5] != (row[0] == bus.PHASE_LOCK)]


def runs(flags):
    """(start, length) of every run of ones in FLAGS."""
    found, start = [], None
    for index, flag in enumerate(list(flags) + [0]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index - start))
            start = None
    return found


class Script:
    """Comparator source whose rule the test sets while it runs."""

    def __init__(self, rule):
        self.rule = rule

    def __call__(self, plant, ofs):
        return self.rule(plant, ofs)


# ---------------------------------------------------------------- servo
@cocotb.test()
async def servo_follows_the_comparator(dut):
    """OFS starts at 128, a one-sided sign slews it a code a cycle to 255 or 0, the check fails there, and OFS takes 192."""
    for level, rail in ((1, OFS_TOP), (0, 0)):
        plant = await begin(dut, comparator=Script(lambda plant, ofs: level))
        await until_state(dut, {bus.FREQ_TRACK}, 3000)
        await ClockCycles(dut.clk, 200)
        assert int(dut.ofs.value) == OFS_START, "OFS moved before PHASE_LOCK"
        assert await bus.read(dut, bus.OFS) == OFS_START

        await until_state(dut, {bus.PHASE_LOCK}, 3000)
        watch = Watch(dut)
        left = await until_state(dut, {bus.FREQ_TRACK, bus.LOCKED, bus.FAIL}, STATION_LIMIT)
        watch.stop()
        assert state(dut) == bus.FREQ_TRACK
        assert not watch.cycles(2) and not watch.locked_ever()

        codes = [row[1] for row in watch.rows if row[0] == bus.PHASE_LOCK]
        direction = 1 if level else -1
        steps = [index for index, (a, b) in enumerate(zip(codes, codes[1:])) if a != b]
        assert all((b - a) * direction in (0, 1) for a, b in zip(codes, codes[1:])), codes
        assert len(steps) == abs(rail - OFS_START), len(steps)
        # a block step after the first block, then the slew from SLEW_RUN on
        assert steps[0] <= SERVO_BLOCK + 2, steps[:3]
        assert steps[1:] == list(range(steps[1], steps[-1] + 1)), steps
        assert steps[1] <= SLEW_RUN + 2, steps[:3]
        assert left <= steps[-1] + 2 * STATION_CYCLES + FAIL_WAIT, (left, steps[-1])

        # no balance found, so the first try code follows
        assert codes[-1] == rail
        await ClockCycles(dut.clk, 20)
        assert int(dut.ofs.value) == OFS_START + OFS_TRY
        assert await bus.read(dut, bus.OFS) == OFS_START + OFS_TRY
        plant.stop()


@cocotb.test()
async def servo_settles_on_the_balance(dut):
    """With a sampled comparator the servo ends within two steps of the loop's balance."""
    plant = await begin(dut, balance_code=141.5)
    await until_state(dut, {bus.LOCKED}, 5000)
    code = int(dut.ofs.value)
    dut._log.info("OFS %d at LOCKED, balance %.1f", code, plant.balance_code)
    assert abs(code - plant.balance_code) <= 2.5


# ---------------------------------------------------------------- comparator enable
@cocotb.test()
async def cen_follows_the_state(dut):
    """CEN is low before PHASE_LOCK, high through it, and in LOCKED high for one block every 4096 cycles."""
    plant = await begin(dut)
    watch = Watch(dut)
    await until_state(dut, {bus.LOCKED}, 6000)
    await ClockCycles(dut.clk, 2 * SERVO_INTERVAL + 64)
    watch.stop()
    plant.stop()
    rows = watch.rows
    assert not watch.enabled_outside_phase_lock()
    assert any(row[0] == bus.PHASE_LOCK for row in rows)

    first = next(index for index, row in enumerate(rows) if row[0] == bus.LOCKED)
    assert all(row[0] == bus.LOCKED for row in rows[first:])
    windows = runs(row[5] for row in rows[first:])
    assert windows == [(SERVO_INTERVAL - SERVO_BLOCK, SERVO_BLOCK),
                       (2 * SERVO_INTERVAL - SERVO_BLOCK, SERVO_BLOCK)], windows


@cocotb.test()
async def servo_in_locked_takes_its_block_only(dut):
    """In LOCKED a sign that reads one way with CEN high and the other with CEN low moves OFS once a window."""
    for inside, direction in ((0, -1), (1, 1)):
        plant = await begin(dut)
        await until_state(dut, {bus.LOCKED}, 6000)

        # COMP is driven in every cycle here, though the comparator holds it
        # while CEN is low, so that a decision taken outside the block shows.
        plant.hold_idle = False
        plant.comparator = Script(lambda plant, ofs: inside if plant.cen else 1 - inside)
        watch = Watch(dut)
        await ClockCycles(dut.clk, 2 * SERVO_INTERVAL + 64)
        watch.stop()
        plant.stop()

        rows = watch.rows
        assert all(row[0] == bus.LOCKED for row in rows)
        codes = [row[1] for row in rows]
        changes = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
        assert [codes[index] - codes[index - 1] for index in changes] == [direction] * 2, changes
        windows = runs(row[5] for row in rows)
        assert [length for _, length in windows] == [SERVO_BLOCK] * 2, windows

        # the step follows the block's last decision through COMP's retiming
        assert changes == [start + SERVO_BLOCK + 1 for start, _ in windows], (changes, windows)


# ---------------------------------------------------------------- stationarity
async def ramped_balance(dut, cycles_per_step):
    """The balance moves one code every CYCLES_PER_STEP from PHASE_LOCK on; returns the watch."""
    start = []

    def rule(plant, ofs):
        if not start:
            return int(ofs < OFS_START)
        return int(ofs < OFS_START + (plant.cycles - start[0]) // cycles_per_step)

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
async def rail_with_one_sided_sign_fails(dut):
    """OFS at its rail under a sign that always reads 1 fails the check within a stretch there, with no nudge."""
    await begin(dut, comparator="frozen", balance_code=300)
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    watch = Watch(dut)
    left = await until_state(dut, {bus.FREQ_TRACK, bus.LOCKED, bus.FAIL}, STATION_LIMIT + 100)
    watch.stop()
    assert state(dut) == bus.FREQ_TRACK
    assert watch.rows[-2][1] == OFS_TOP and int(dut.ofs.value) == OFS_START + OFS_TRY
    assert not watch.cycles(2) and not watch.locked_ever()
    railed = next(index for index, row in enumerate(watch.rows) if row[1] == OFS_TOP)
    assert left <= railed + 2 * STATION_CYCLES + FAIL_WAIT, (left, railed)


# ---------------------------------------------------------------- nudge and return
@cocotb.test()
async def nudge_and_return(dut):
    """A working loop sees eight nudges, NUP first and alternating, each 144 cycles plus the LFSR's gap after the last, OFS frozen through them, then LOCKED."""
    plant = await begin(dut)
    await until_state(dut, {bus.PHASE_LOCK}, 3000)
    watch = Watch(dut)
    await until_state(dut, {bus.LOCKED, bus.FREQ_TRACK, bus.FAIL}, 6000)
    await ClockCycles(dut.clk, 2)
    watch.stop()
    assert state(dut) == bus.LOCKED
    up, down = watch.cycles(2), watch.cycles(3)
    sent = sorted(up + down)
    assert len(sent) == NUDGES and up == sent[0::2] and down == sent[1::2], (up, down)
    drawn = gaps(NUDGES)
    assert [b - a for a, b in zip(sent, sent[1:])] == [NUDGE_END + gap for gap in drawn[1:]], sent
    codes = {row[1] for row in watch.rows[sent[0]:sent[-1] + NUDGE_END]}
    assert len(codes) == 1, codes
    assert [sign for _, sign in plant.nudges] == [1, -1] * (NUDGES // 2)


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
    """A dead sampler, its sign frozen, ends in FAIL 6 without LOCKED, CEN high only in PHASE_LOCK, after 128, 192 and 64 in every pass."""
    await begin(dut, capture=False, comparator="frozen")
    watch = Watch(dut)
    await until_state(dut, {bus.FAIL, bus.LOCKED}, VERDICT_CYCLES)
    watch.stop()
    fields = await bus.status(dut)
    states = [row[0] for row in watch.rows]
    returns = sum(1 for a, b in zip(states, states[1:]) if a == bus.PHASE_LOCK and b == bus.FREQ_TRACK)
    searches = sum(1 for a, b in zip(states, states[1:]) if a == bus.PHASE_LOCK and b == bus.BAND_SEARCH)
    dut._log.info("FAIL reason %d after %d cycles, %d returns, %d band searches after a failed check",
                  fields["reason"], len(states), returns, searches)
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields
    assert not watch.locked_ever()
    assert not watch.enabled_outside_phase_lock()
    entries = [row[1] for previous, row in zip(watch.rows, watch.rows[1:])
               if row[0] == bus.PHASE_LOCK and previous[0] != bus.PHASE_LOCK]
    path = [b for a, b in zip(states, states[1:]) if a != b]
    dut._log.info("OFS at each PHASE_LOCK entry %s, states %s", entries, path)
    assert entries == list(TRY_CODES) * 4, entries
    assert returns == 10 and searches == 1, (returns, searches)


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


# ---------------------------------------------------------------- try codes and reason 6
class Kicker:
    """Moves e by KICK counts KICK_AFTER cycles into every stay in a state of
    STATES whose OFS at entry WHEN accepts, so lock detection sees a loss
    before the check's first stretch ends. Records OFS at each PHASE_LOCK
    entry."""

    KICK       = 4
    KICK_AFTER = 40

    def __init__(self, dut, plant, states=(bus.PHASE_LOCK,), when=lambda ofs: True):
        self.dut, self.plant, self.states, self.when = dut, plant, set(states), when
        self.entries = []
        self.check_failures = 0
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        previous = state(dut)
        while True:
            await RisingEdge(dut.clk)
            now = state(dut)
            if int(dut.check_fail.value):
                self.check_failures += 1
            if now != previous and now == bus.PHASE_LOCK:
                self.entries.append(int(dut.ofs.value))
            if now != previous and now in self.states and self.when(int(dut.ofs.value)):
                for _ in range(self.KICK_AFTER):
                    await RisingEdge(dut.clk)
                    self.check_failures += int(dut.check_fail.value)
                if state(dut) == now:
                    self.plant.kick(self.KICK)
            previous = state(dut)

    def stop(self):
        self.task.cancel()


def random_sign(plant, ofs):
    return plant.random.random() < 0.5


async def run_to(dut, states, limit=VERDICT_CYCLES):
    await until_state(dut, states, limit)
    return await bus.status(dut)


@cocotb.test()
async def tries_192_then_64_before_a_loss_counts(dut):
    """A die that loses e at codes 128 and 192 is tried at 64 next, locks there with no return counted, and OFS settles on its balance."""
    plant = await begin(dut, balance_code=60.0)
    kicker = Kicker(dut, plant, when=lambda ofs: ofs != OFS_START - OFS_TRY)
    fields = await run_to(dut, {bus.LOCKED, bus.FAIL})
    kicker.stop()
    plant.stop()
    dut._log.info("OFS at each PHASE_LOCK entry %s, OFS %d at LOCKED", kicker.entries, int(dut.ofs.value))
    assert fields["state"] == bus.LOCKED, fields
    assert kicker.entries == list(TRY_CODES), kicker.entries
    assert int(dut.control.returns.value) == 0 and int(dut.control.tries.value) == 0
    assert abs(int(dut.ofs.value) - 60.0) <= 2.5


@cocotb.test()
async def loss_after_a_balance_counts_at_once(dut):
    """A sign that balances but never flips fails each check after its balance: every loss is counted, OFS is never preset, and FAIL reason 6 follows."""
    plant = await begin(dut, comparator=Script(random_sign))
    watch = Watch(dut)
    tries = []

    async def sample_tries():
        while True:
            await RisingEdge(dut.clk)
            tries.append(int(dut.control.tries.value))

    sampler = cocotb.start_soon(sample_tries())
    fields = await run_to(dut, {bus.LOCKED, bus.FAIL})
    sampler.cancel()
    watch.stop()
    plant.stop()
    states = [row[0] for row in watch.rows]
    returns = sum(1 for a, b in zip(states, states[1:]) if a == bus.PHASE_LOCK and b == bus.FREQ_TRACK)
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields
    assert returns == 2 and not any(tries), (returns, max(tries))


@cocotb.test()
async def reason_6_when_e_is_lost_before_every_verdict(dut):
    """A balanced sign that never flips, with e moved 40 cycles into every PHASE_LOCK: no check reaches its verdict, and FAIL reason 6 follows."""
    plant = await begin(dut, comparator=Script(random_sign))
    kicker = Kicker(dut, plant)
    fields = await run_to(dut, {bus.LOCKED, bus.FAIL})
    kicker.stop()
    plant.stop()
    dut._log.info("FAIL reason %d, OFS at each PHASE_LOCK entry %s", fields["reason"], kicker.entries)
    assert kicker.check_failures == 0
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields
    assert kicker.entries == list(TRY_CODES) * 4, kicker.entries


async def working_then(dut, restart):
    """A working loop to LOCKED, then the detector dies and RESTART is written; returns the FAIL fields."""
    plant = await begin(dut)
    fields = await run_to(dut, {bus.LOCKED, bus.FAIL}, 6000)
    assert fields["state"] == bus.LOCKED, fields
    plant.capture = False
    plant.comparator = "frozen"
    await bus.write(dut, *restart)
    fields = await run_to(dut, {bus.FAIL, bus.LOCKED})
    plant.stop()
    return fields


@cocotb.test()
async def start_clears_the_passed_check(dut):
    """A die that passed its check, restarted by START with its detector dead, ends in FAIL 6."""
    fields = await working_then(dut, (bus.CTRL, OVERRIDES | bus.START))
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields


@cocotb.test()
async def ndiv_write_clears_the_passed_check(dut):
    """A die that passed its check, restarted by an NDIV write with its detector dead, ends in FAIL 6."""
    fields = await working_then(dut, (bus.NDIV, 24))
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields


@cocotb.test()
async def failure_after_a_passed_restart_keeps_its_reason(dut):
    """FAIL 6 from a dead detector, then START on a working one that locks, then e lost over and over: FAIL reason 4, not 6."""
    plant = await begin(dut, capture=False, comparator="frozen")
    fields = await run_to(dut, {bus.FAIL, bus.LOCKED})
    assert fields["state"] == bus.FAIL and fields["reason"] == NO_DETECTOR, fields

    plant.capture = True
    plant.comparator = "sampled"
    await bus.write(dut, bus.CTRL, OVERRIDES | bus.START)
    fields = await run_to(dut, {bus.LOCKED, bus.FAIL}, 6000)
    assert fields["state"] == bus.LOCKED, fields

    kicker = Kicker(dut, plant, states=(bus.PHASE_LOCK, bus.LOCKED))
    plant.kick(Kicker.KICK)
    fields = await run_to(dut, {bus.FAIL})
    kicker.stop()
    plant.stop()
    assert fields["state"] == bus.FAIL and fields["reason"] == LOST_TOO_OFTEN, fields
