# ----------------------------------------------------------------------
# test_sequence.py  start to LOCKED, tracking, lock detect and retries
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

import bus
from plant import Plant

WINDOW       = 32
LOCK_WINDOWS = 32
LOSS_LIMIT   = 3
CLEAR_CYCLES = 8192
NUDGES       = 8
OVERRIDES    = bus.BAND_OVR | bus.TRIM_OVR

# Hand-over must leave the 1 us that the cold-start budget gives the
# detector's pull-in inside the specification's 10 us.
HAND_OVER_LIMIT = 2250


async def begin(dut, ndiv=24, control=0, **options):
    await bus.reset(dut)
    plant = Plant(dut, ndiv=ndiv, **options)
    plant.start()
    await bus.write(dut, bus.NDIV, ndiv)
    await bus.write(dut, bus.CTRL, control | bus.START)
    return plant


def entered(history, state):
    return [cycle for cycle, code in history if code == state]


@cocotb.test()
async def cold_start_every_range_end(dut):
    """N = 20, 24 and 28 from reset reach LOCKED on the exact rate, N = 28 also with a weak helper."""
    cases = [(20, 1.0, 0.75, 96), (24, 1.0, 0.75, 96), (28, 1.0, 0.75, 96), (28, 0.68, 0.6, 64)]
    for ndiv, helper_scale, kv_per_volt, gain_target in cases:
        await bus.reset(dut)
        plant = Plant(dut, ndiv=ndiv, helper_scale=helper_scale, kv_per_volt=kv_per_volt)
        plant.start()
        await bus.write(dut, bus.NDIV, ndiv)
        await bus.write(dut, bus.GAIN_TARGET, gain_target)
        await bus.write(dut, bus.CTRL, bus.START)
        fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
        dut._log.info("N = %d, helper x%.2f, states %s, band %d, trim %d", ndiv, helper_scale,
                      history, int(dut.band.value), int(dut.trim.value))
        assert fields["state"] == bus.LOCKED and dut.locked.value == 1, (ndiv, history)
        assert abs(plant.frequency_hz - ndiv * 250e6) < 2e6
        hand_over = entered(history, bus.PHASE_LOCK)[0]
        assert hand_over <= HAND_OVER_LIMIT, (ndiv, history)
        await bus.write(dut, bus.CTRL, bus.STOP)
        plant.stop()


@cocotb.test()
async def frequency_step_length(dut):
    """The first step lasts 6 cycles per count of d, at most 64, in the right direction."""
    for offset_hz, lower in ((300e6, True), (-300e6, False), (900e6, True)):
        await bus.reset(dut)
        plant = Plant(dut)
        plant.offset_hz = offset_hz
        plant.start()
        await bus.write(dut, bus.CTRL, bus.BAND_OVR | bus.TRIM_OVR | bus.START)
        for _ in range(2000):
            await RisingEdge(dut.clk)
            if dut.fdn.value == 1 or dut.fup.value == 1:
                break
        pin = dut.fdn if lower else dut.fup
        assert pin.value == 1 and dut.fup.value != dut.fdn.value, offset_hz
        count = (await bus.read(dut, bus.COUNT)) & 0xFF
        width = 1
        while pin.value == 1 and width < 200:
            await RisingEdge(dut.clk)
            if pin.value == 1:
                width += 1
        expected = min(6 * abs(count - 96), 64)
        dut._log.info("offset %.0f MHz, count %d, step of %d cycles", offset_hz / 1e6, count, width)
        assert width == expected, (offset_hz, count, width)
        await bus.write(dut, bus.CTRL, bus.STOP)
        plant.stop()


@cocotb.test()
async def helper_that_does_not_move_fails(dut):
    """A helper current with no effect ends in FAIL with reason 3."""
    plant = await begin(dut, 24, helper_scale=0.0)
    plant.offset_hz = 400e6
    fields, history = await bus.trace(dut, {bus.FAIL, bus.LOCKED}, 6000)
    assert fields["state"] == bus.FAIL and fields["reason"] == 3, history


async def windows_of_e(dut, windows):
    """Values of e over the next windows."""
    seen = []
    for _ in range(windows):
        await ClockCycles(dut.clk, WINDOW)
        seen.append(bus.signed8((await bus.read(dut, bus.COUNT)) >> 8))
    return seen


@cocotb.test()
async def lock_count_restarts(dut):
    """A jump of 2 counts in PHASE_LOCK two nudges before the check passes restarts the 32 windows without a loss."""
    plant = await begin(dut, 24)
    fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 3000)
    assert fields["state"] == bus.PHASE_LOCK, history

    # late enough that LOCKED would otherwise follow the check at once
    await after_nudges(dut, NUDGES - 2)
    seen = await windows_of_e(dut, 4)
    reference = bus.signed8(int(dut.lock.e_lock.value))

    # jump away from the side that e toggles to, so that it stays under 3
    jump = 2 if max(seen) <= reference else -2
    plant.kick(jump) if jump > 0 else plant.unkick(-jump)
    fields, after = await bus.trace(dut, {bus.LOCKED, bus.FAIL, bus.FREQ_TRACK}, 3000)
    dut._log.info("e %s, hand-over value %d, jump %d, LOCKED %d cycles later",
                  seen, reference, jump, after[-1][0])
    assert fields["state"] == bus.LOCKED, after
    assert after[-1][0] >= 31 * WINDOW, after


@cocotb.test()
async def loss_of_lock_returns(dut):
    """A jump of 4 counts in LOCKED drops LOCKED, returns to FREQ_TRACK and relocks."""
    plant = await begin(dut, 24)
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history
    await ClockCycles(dut.clk, 4 * WINDOW)
    plant.kick(4)
    fields, history = await bus.trace(dut, {bus.FREQ_TRACK, bus.FAIL}, 3 * WINDOW)
    assert fields["state"] == bus.FREQ_TRACK and dut.locked.value == 0, history
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history


@cocotb.test()
async def lock_lost_too_often(dut):
    """After one LOCKED, losses that come after each check's first nudge: the third searches the bands again, the fourth ends in FAIL 4."""
    plant = await begin(dut, 24)
    history = []
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 6000, history)
    assert fields["state"] == bus.LOCKED, history
    plant.kick(4)
    losses = 1
    fields, history = await bus.trace(dut, {bus.FREQ_TRACK, bus.FAIL}, 3 * WINDOW, history)
    while fields["state"] != bus.FAIL and losses < 10:
        fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000, history)
        if fields["state"] != bus.PHASE_LOCK:
            break

        # after a stationary stretch, so that the loss is counted at once
        await after_nudges(dut, 1)
        plant.kick(4)
        losses += 1
        fields, history = await bus.trace(dut, {bus.FREQ_TRACK, bus.BAND_SEARCH, bus.FAIL},
                                          3 * WINDOW, history)
    codes = [code for index, (_, code) in enumerate(history)
             if index == 0 or history[index - 1][1] != code]
    dut._log.info("losses %d, states %s", losses, codes)
    assert fields["state"] == bus.FAIL and fields["reason"] == 4, codes
    assert losses == 4
    assert codes.count(bus.BAND_SEARCH) == 2


@cocotb.test()
async def restart_from_locked(dut):
    """START in LOCKED runs the whole sequence again."""
    plant = await begin(dut, 24)
    fields, _ = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED
    await bus.write(dut, bus.CTRL, bus.START)
    await ClockCycles(dut.clk, 2)
    assert (await bus.status(dut))["state"] == bus.BIAS_WAIT and dut.locked.value == 0
    fields, _ = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED


@cocotb.test()
async def steering_settles_without_detector(dut):
    """With the detector's capture off, steering hands over inside 7.8 MHz and does not hunt."""
    worst_hz, longest = 0.0, 0
    for offset_hz in (-193e6, 66e6, 251e6):
        for helper_scale in (1.0, 0.68):
            await bus.reset(dut)
            plant = Plant(dut, capture=False, helper_scale=helper_scale)
            plant.offset_hz = offset_hz
            plant.start()
            await bus.write(dut, bus.CTRL, bus.BAND_OVR | bus.TRIM_OVR | bus.START)
            fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 2000)
            assert fields["state"] == bus.PHASE_LOCK, (offset_hz, helper_scale, history)
            error_hz = plant.frequency_hz - 6.0e9
            worst_hz = max(worst_hz, abs(error_hz))
            longest = max(longest, history[-1][0] - entered(history, bus.FREQ_TRACK)[0])
            await bus.write(dut, bus.CTRL, bus.STOP)
            plant.stop()
    dut._log.info("worst error at hand-over %.1f MHz, longest tracking %d cycles",
                  worst_hz / 1e6, longest)
    assert worst_hz < 62.5e6 / 8
    assert longest <= 1536


@cocotb.test()
async def steering_carries_a_pulled_ring_into_capture(dut):
    """A ring pulled 14 MHz a us either way by the pump's balance is steered past the rate and captured."""
    for pull_v, offset_hz in ((-1.24e-5, -120e6), (1.24e-5, -100e6), (-1.24e-5, 100e6), (1.24e-5, 120e6)):
        await bus.reset(dut)
        plant = Plant(dut, pull_v=pull_v)
        plant.offset_hz = offset_hz
        plant.start()
        await bus.write(dut, bus.CTRL, bus.BAND_OVR | bus.TRIM_OVR | bus.START)
        fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000)
        tracking = history[-1][0] - entered(history, bus.FREQ_TRACK)[0]
        dut._log.info("pull %.2g V a cycle from %+.0f MHz: state %d after %d cycles of tracking",
                      pull_v, offset_hz / 1e6, fields["state"], tracking)
        assert fields["state"] == bus.PHASE_LOCK, (pull_v, offset_hz, history)
        assert plant.captured
        await bus.write(dut, bus.CTRL, bus.STOP)
        plant.stop()


@cocotb.test()
async def dead_detector_never_locks(dut):
    """A dead pump 5 MHz off at every hand-over: no LOCKED, and FAIL with reason 6."""
    plant = await begin(dut, 24, capture=False)
    seen_locked = False
    handovers = 0

    async def watch():
        nonlocal seen_locked, handovers
        last = None
        while True:
            await RisingEdge(dut.clk)
            seen_locked = seen_locked or dut.locked.value == 1
            now = int(dut.control.state.value)
            if now == bus.PHASE_LOCK and last != bus.PHASE_LOCK:
                plant.vctrl = plant.vctrl_for(int(dut.band.value), 24 * 250e6 + 5e6)
                handovers += 1
            last = now

    watcher = cocotb.start_soon(watch())
    fields, history = await bus.trace(dut, {bus.FAIL}, 60000)
    watcher.cancel()
    dut._log.info("%d hand-overs, FAIL reason %d", handovers, fields["reason"])
    assert fields["state"] == bus.FAIL and fields["reason"] == 6, history
    assert handovers >= 1 and not seen_locked


# ---------------------------------------------------------------- lock detection at its bounds
def e_now(dut):
    return bus.signed8(int(dut.e.value))


def e_reference(dut):
    return bus.signed8(int(dut.lock.e_lock.value))


async def next_tick(dut):
    """Waits for the next window's tick, sampled mid-cycle."""
    while True:
        await FallingEdge(dut.clk)
        if dut.tick.value == 1:
            return


def jump(plant, counts):
    if counts > 0:
        plant.kick(counts)
    elif counts < 0:
        plant.unkick(-counts)


def in_lock(dut):
    return int(dut.control.state.value) in (bus.PHASE_LOCK, bus.LOCKED)


async def jump_to(dut, plant, offset, base=None):
    """Moves e to OFFSET counts from BASE (the reference) inside one window; True on a loss."""
    await next_tick(dut)
    target = (e_reference(dut) if base is None else base) + offset
    jump(plant, target - e_now(dut))
    await next_tick(dut)
    assert e_now(dut) == target, (e_now(dut), target)
    await ClockCycles(dut.clk, 3)
    return not in_lock(dut)


async def phase_lock(dut, limit=4000):
    fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.LOCKED, bus.FAIL}, limit)
    assert fields["state"] == bus.PHASE_LOCK, history
    await next_tick(dut)
    await next_tick(dut)


@cocotb.test()
async def loss_limit_in_phase_lock(dut):
    """Before LOCKED a jump of 2 counts either way holds and one of 3 is a loss."""
    plant = await begin(dut, 24, control=OVERRIDES)
    await phase_lock(dut)
    for offset in (LOSS_LIMIT - 1, 0, 1 - LOSS_LIMIT, 0):
        assert not await jump_to(dut, plant, offset), offset
        assert int(dut.control.state.value) == bus.PHASE_LOCK
    for offset in (LOSS_LIMIT, -LOSS_LIMIT):
        assert await jump_to(dut, plant, offset), offset
        await phase_lock(dut)


@cocotb.test()
async def loss_limit_in_locked(dut):
    """In LOCKED a jump of 2 counts either way holds LOCKED and one of 3 drops it."""
    plant = await begin(dut, 24, control=OVERRIDES)
    for offset in (LOSS_LIMIT, -LOSS_LIMIT):
        fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
        assert fields["state"] == bus.LOCKED, history
        for step in (LOSS_LIMIT - 1, 0, 1 - LOSS_LIMIT, 0):
            assert not await jump_to(dut, plant, step), step
            assert dut.locked.value == 1, step
        assert await jump_to(dut, plant, offset), offset
        await ClockCycles(dut.clk, 2)
        assert dut.locked.value == 0


async def after_nudges(dut, count):
    """Waits until the detector check has sent COUNT more nudges."""
    sent = 0
    while sent < count:
        await FallingEdge(dut.clk)
        sent += int(dut.nup.value) + int(dut.ndn.value)


async def windows_to_lock(dut, jump_after=None, plant=None, counts=2):
    """Ticks from the start of PHASE_LOCK until lock detection asserts LOCKED."""
    ticks = 0
    while dut.lock.locked.value != 1:
        await FallingEdge(dut.clk)
        if dut.tick.value == 1:
            ticks += 1
            if ticks == jump_after:
                jump(plant, counts)
        assert ticks <= 3 * LOCK_WINDOWS, ticks
    return ticks


@cocotb.test()
async def lock_after_32_steady_windows(dut):
    """A jump of 2 counts after the check's seventh nudge starts the stretch again and LOCKED comes on its 32nd steady window; a jump of 1 does not restart it."""
    plant = await begin(dut, 24, control=OVERRIDES)
    await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000)
    handover = e_reference(dut)
    await after_nudges(dut, NUDGES - 1)
    await next_tick(dut)
    jump(plant, 2)
    ticks = await windows_to_lock(dut)
    assert ticks == LOCK_WINDOWS + 1, ticks
    assert int(dut.control.state.value) == bus.PHASE_LOCK

    # LOCKED judges from the value latched at the restart
    await ClockCycles(dut.clk, 2)
    assert e_now(dut) == handover + 2 and e_reference(dut) == handover + 2

    # a count of one is inside the stretch, so LOCKED follows the check at once
    await bus.write(dut, bus.CTRL, OVERRIDES | bus.START)
    await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000)
    await after_nudges(dut, NUDGES - 1)
    await next_tick(dut)
    jump(plant, 1)
    passed = None
    for cycle in range(LOCK_WINDOWS * WINDOW):
        await FallingEdge(dut.clk)
        if passed is None and dut.check_passed.value == 1:
            passed = cycle
        if dut.lock.locked.value == 1:
            break
    assert passed is not None and cycle == passed + 1, (passed, cycle)


@cocotb.test()
async def reference_follows_settled_e(dut):
    """Before LOCKED the reference takes e once it holds a window within one count of hand-over."""
    plant = await begin(dut, 24, control=OVERRIDES)
    for sign in (1, -1):
        fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000)
        assert fields["state"] == bus.PHASE_LOCK, history
        await next_tick(dut)
        handover = e_reference(dut)

        # one count off, held for a window: the reference follows
        jump(plant, sign)
        await next_tick(dut)
        await ClockCycles(dut.clk, 2)
        assert e_reference(dut) == handover
        await next_tick(dut)
        await ClockCycles(dut.clk, 2)
        assert e_reference(dut) == handover + sign

        # held two counts from hand-over: the reference stays
        assert not await jump_to(dut, plant, 2 * sign, base=handover)
        await next_tick(dut)
        await ClockCycles(dut.clk, 2)
        assert e_reference(dut) == handover + sign

        # judged from the reference: two counts hold, three are a loss
        assert not await jump_to(dut, plant, 2 * sign)
        assert await jump_to(dut, plant, LOSS_LIMIT * sign)

    # a count that does not hold for a window is not taken
    fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000)
    assert fields["state"] == bus.PHASE_LOCK, history
    await next_tick(dut)
    handover = e_reference(dut)
    jump(plant, 1)
    await next_tick(dut)
    jump(plant, 2)
    await next_tick(dut)
    assert e_now(dut) == handover + 3
    await ClockCycles(dut.clk, 3)
    assert not in_lock(dut)


# ---------------------------------------------------------------- retries
@cocotb.test()
async def losses_soon_after_locked_keep_the_count(dut):
    """Losses soon after LOCKED keep the retry count: two returns, a band search, then FAIL 4."""
    plant = await begin(dut, 24, control=OVERRIDES)
    history = []
    routes = []
    for loss in range(4):
        fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000, history)
        assert fields["state"] == bus.LOCKED, (loss, history)
        await next_tick(dut)
        plant.kick(4)
        fields, history = await bus.trace(dut, {bus.FREQ_TRACK, bus.BAND_SEARCH, bus.FAIL},
                                          3 * WINDOW, history)
        routes.append(fields["state"])
    dut._log.info("states after each loss %s", routes)
    assert routes == [bus.FREQ_TRACK, bus.FREQ_TRACK, bus.BAND_SEARCH, bus.FAIL], routes
    assert fields["reason"] == 4, fields


@cocotb.test()
async def tracking_failure_after_loss_searches_again(dut):
    """A tracking failure after a loss searches the bands again; a second one ends in FAIL 3."""
    plant = await begin(dut, 24)
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history

    # the ring jumps 200 MHz with the helper dead, then the helper recovers
    plant.helper_scale = 0.0
    plant.offset_hz = 200e6
    fields, history = await bus.trace(dut, {bus.BAND_SEARCH, bus.FAIL}, 6000)
    codes = [code for _, code in history]
    assert fields["state"] == bus.BAND_SEARCH, history
    assert codes[:2] == [bus.LOCKED, bus.FREQ_TRACK], history
    plant.helper_scale = 1.0
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history
    assert abs(plant.frequency_hz - 6.0e9) < 2e6

    # LOCKED held for CLEAR_CYCLES clears the return and search counts
    assert int(dut.control.returns.value) == 1 and int(dut.control.searches.value) == 1
    await ClockCycles(dut.clk, CLEAR_CYCLES + 4)
    assert int(dut.control.state.value) == bus.LOCKED
    assert int(dut.control.returns.value) == 0 and int(dut.control.searches.value) == 0

    # the same once more with a helper that stays dead
    plant.helper_scale = 0.0
    plant.offset_hz = 400e6
    fields, history = await bus.trace(dut, {bus.FAIL}, 12000)
    codes = [code for index, (_, code) in enumerate(history)
             if index == 0 or history[index - 1][1] != code]
    dut._log.info("states after the second jump %s", codes)
    assert fields["state"] == bus.FAIL and fields["reason"] == 3, codes
    assert codes.count(bus.BAND_SEARCH) == 1, codes
    assert codes[:3] == [bus.LOCKED, bus.FREQ_TRACK, bus.BAND_SEARCH], codes


# ---------------------------------------------------------------- rate change
@cocotb.test()
async def ndiv_write_in_locked(dut):
    """A legal NDIV in LOCKED searches the bands again and locks at the new rate; an illegal one does nothing."""
    plant = await begin(dut, 24)
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history
    band_before = int(dut.band.value)

    await bus.write(dut, bus.NDIV, 20)
    plant.ndiv = 20
    fields = await bus.status(dut)
    assert fields["state"] == bus.BAND_SEARCH and fields["reason"] == 0, fields
    assert dut.locked.value == 0 and dut.en.value == 1 and dut.hold.value == 1
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history
    assert [code for _, code in history][:2] == [bus.BAND_SEARCH, bus.GAIN_TRIM], history
    assert abs(plant.frequency_hz - 5.0e9) < 2e6
    assert int(dut.band.value) != band_before

    # illegal: refused, ERR set, the lock untouched
    await bus.write(dut, bus.NDIV, 29)
    for _ in range(2 * WINDOW):
        fields = await bus.status(dut)
        assert fields["state"] == bus.LOCKED and fields["err"] == 1, fields
    assert await bus.read(dut, bus.NDIV) == 20

    # legal while ERR is set: taken, and acted on
    await bus.write(dut, bus.NDIV, 28)
    plant.ndiv = 28
    assert (await bus.status(dut))["state"] == bus.BAND_SEARCH
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED and fields["err"] == 1, history
    assert abs(plant.frequency_hz - 7.0e9) < 2e6


@cocotb.test()
async def ndiv_write_in_every_state(dut):
    """NDIV in BAND_SEARCH, GAIN_TRIM, FREQ_TRACK, PHASE_LOCK and FAIL starts band search afresh."""
    plant = await begin(dut, 24)
    for state in (bus.BAND_SEARCH, bus.GAIN_TRIM, bus.FREQ_TRACK, bus.PHASE_LOCK):
        fields = await bus.wait_state(dut, {state}, 4000, poll=0)
        assert fields["state"] == state, fields
        if state == bus.BAND_SEARCH:
            while int(dut.band.value) == 8:
                await FallingEdge(dut.clk)
        await bus.write(dut, bus.NDIV, 24)
        fields = await bus.status(dut)
        assert fields["state"] == bus.BAND_SEARCH, (state, fields)
        await ClockCycles(dut.clk, 6)
        assert int(dut.band.value) == 8, state
        assert dut.hold.value == 1 and dut.hsel.value == 0, state

    # FAIL: a helper that does not move, then a new rate
    plant.helper_scale = 0.0
    plant.offset_hz = 400e6
    fields, history = await bus.trace(dut, {bus.FAIL, bus.LOCKED}, 8000)
    assert fields["state"] == bus.FAIL and fields["reason"] == 3, history
    plant.helper_scale = 1.0
    await bus.write(dut, bus.NDIV, 24)
    fields = await bus.status(dut)
    assert fields["state"] == bus.BAND_SEARCH and fields["fail"] == 0 and fields["reason"] == 0
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history


@cocotb.test()
async def ndiv_write_before_band_search(dut):
    """NDIV in IDLE starts nothing, and in BIAS_WAIT the wait goes on with the new rate."""
    await bus.reset(dut)
    plant = Plant(dut, ndiv=20)
    plant.start()
    await bus.write(dut, bus.NDIV, 20)
    await ClockCycles(dut.clk, 20)
    assert (await bus.status(dut))["state"] == bus.IDLE and dut.en.value == 0

    await bus.write(dut, bus.CTRL, bus.START)
    await ClockCycles(dut.clk, 20)
    await bus.write(dut, bus.NDIV, 20)
    fields, history = await bus.trace(dut, {bus.BAND_SEARCH, bus.FAIL}, 400)
    assert [code for _, code in history] == [bus.BIAS_WAIT, bus.BAND_SEARCH], history
    assert history[1][0] >= 50, history
    fields, history = await bus.trace(dut, {bus.LOCKED, bus.FAIL}, 4000)
    assert fields["state"] == bus.LOCKED, history
    assert abs(plant.frequency_hz - 5.0e9) < 2e6
