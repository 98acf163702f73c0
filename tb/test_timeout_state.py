# ----------------------------------------------------------------------
# test_timeout_state.py  one waiting state built with a short time-out
# ----------------------------------------------------------------------

import os

import cocotb

import bus
from plant import Plant
from test_timeouts import STATES, stay


@cocotb.test()
async def shortened_time_out(dut):
    """The state named in LUAZI_TIMEOUT_STATE, built with a short time-out, ends in FAIL 5, or 6 from PHASE_LOCK, where no check has passed."""
    name = os.environ.get("LUAZI_TIMEOUT_STATE", "")
    limit = int(os.environ.get("LUAZI_TIMEOUT_CYCLES", "0"))
    assert name in STATES and limit > 0, f"no time-out case given ({name!r}, {limit})"
    state = STATES[name]

    await bus.reset(dut)
    plant = Plant(dut)
    plant.start()
    await bus.write(dut, bus.CTRL, bus.START)
    fields, history = await bus.trace(dut, {bus.FAIL, bus.LOCKED}, 6000)
    dut._log.info("%s, states %s", name, history)
    reason = 6 if state == bus.PHASE_LOCK else 5
    assert fields["state"] == bus.FAIL and fields["reason"] == reason, history
    assert history[-2][1] == state, history
    assert abs(stay(history, state) - limit) <= 2, history
