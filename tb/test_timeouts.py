# ----------------------------------------------------------------------
# test_timeouts.py  time-out of every waiting state
# ----------------------------------------------------------------------

import cocotb

import bus

STATES = {
    "BIAS_WAIT":   bus.BIAS_WAIT,
    "BAND_SEARCH": bus.BAND_SEARCH,
    "GAIN_TRIM":   bus.GAIN_TRIM,
    "FREQ_TRACK":  bus.FREQ_TRACK,
    "PHASE_LOCK":  bus.PHASE_LOCK,
}
TIMEOUT_BIAS = 1024


def stay(history, state):
    """Cycles spent in state before the next entry of history."""
    for index, (cycle, code) in enumerate(history[:-1]):
        if code == state:
            return history[index + 1][0] - cycle
    return None


@cocotb.test()
async def dead_ring_times_out(dut):
    """With no PRE edges BIAS_WAIT ends in FAIL with reason 5 after its time-out."""
    await bus.reset(dut)
    dut.pre.value = 0
    await bus.write(dut, bus.CTRL, bus.START)
    fields, history = await bus.trace(dut, {bus.FAIL}, 3000)
    assert fields["state"] == bus.FAIL and fields["reason"] == 5, history
    assert [code for _, code in history] == [bus.BIAS_WAIT, bus.FAIL], history
    assert abs(stay(history, bus.BIAS_WAIT) - TIMEOUT_BIAS) <= 2, history
    assert dut.en.value == 1 and dut.hold.value == 1 and dut.ssen.value == 0
