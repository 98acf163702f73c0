# ----------------------------------------------------------------------
# test_sequence.py  start to LOCKED, tracking, lock detect and retries
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

import bus
from plant import Plant

WINDOW = 32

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
    """A jump of 2 counts in PHASE_LOCK restarts the 32 windows without a loss."""
    plant = await begin(dut, 24)
    fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 3000)
    assert fields["state"] == bus.PHASE_LOCK, history
    seen = await windows_of_e(dut, 6)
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
    """Three losses restart the band search, three more end in FAIL with reason 4."""
    plant = await begin(dut, 24)
    history = []
    losses = 0
    fields = await bus.status(dut)
    while fields["state"] != bus.FAIL and losses < 10:
        fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.FAIL}, 4000, history)
        if fields["state"] != bus.PHASE_LOCK:
            break
        await ClockCycles(dut.clk, 2 * WINDOW)
        plant.kick(4)
        losses += 1
        fields, history = await bus.trace(dut, {bus.FREQ_TRACK, bus.BAND_SEARCH, bus.FAIL},
                                          3 * WINDOW, history)
    codes = [code for index, (_, code) in enumerate(history)
             if index == 0 or history[index - 1][1] != code]
    dut._log.info("losses %d, states %s", losses, codes)
    assert fields["state"] == bus.FAIL and fields["reason"] == 4, codes
    assert losses == 6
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
async def dead_detector_never_locks(dut):
    """A dead detector 5 MHz off: no LOCKED, and each PHASE_LOCK ends in a loss."""
    plant = await begin(dut, 24, capture=False)
    seen_locked = False

    async def watch():
        nonlocal seen_locked
        while True:
            await RisingEdge(dut.clk)
            seen_locked = seen_locked or dut.locked.value == 1

    watcher = cocotb.start_soon(watch())
    for _ in range(3):
        fields, history = await bus.trace(dut, {bus.PHASE_LOCK, bus.LOCKED, bus.FAIL}, 4000)
        assert fields["state"] == bus.PHASE_LOCK, history
        plant.vctrl = plant.vctrl_for(int(dut.band.value), 24 * 250e6 + 5e6)
        fields, history = await bus.trace(dut, {bus.LOCKED, bus.FREQ_TRACK, bus.BAND_SEARCH,
                                                bus.FAIL}, 4000)
        assert fields["state"] in (bus.FREQ_TRACK, bus.BAND_SEARCH), history
    watcher.cancel()
    assert not seen_locked
