# ----------------------------------------------------------------------
# bus.py  register access and clock for the logic benches
# ----------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from registers import *  # noqa: F401,F403


_clock = {}


def start_clock(dut):
    """One 4 ns reference clock on CLK per test, kept across resets inside a test."""
    task = _clock.get("task")
    if task is None or task.done():
        _clock["task"] = cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())


async def reset(dut, cycles=5):
    start_clock(dut)
    dut.rst_n.value = 0
    dut.bus_addr.value = 0
    dut.bus_wdata.value = 0
    dut.bus_write.value = 0
    dut.comp.value = 0
    await Timer(10, "ns")
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 3)


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.bus_addr.value = address
    dut.bus_wdata.value = value & 0xFFFF
    dut.bus_write.value = 1
    await FallingEdge(dut.clk)
    dut.bus_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.bus_addr.value = address
    await Timer(1, "ps")
    return int(dut.bus_rdata.value)


def status_fields(word):
    return {
        "state":  word & 0xF,
        "locked": (word >> 4) & 1,
        "fail":   (word >> 5) & 1,
        "err":    (word >> 6) & 1,
        "reason": (word >> 7) & 0x7,
    }


async def status(dut):
    return status_fields(await read(dut, STATUS))


async def wait_state(dut, states, limit_cycles, poll=8):
    """Poll STATUS until its state is one of states; return the fields."""
    states = set(states)
    waited = 0
    while waited < limit_cycles:
        fields = await status(dut)
        if fields["state"] in states:
            return fields
        await ClockCycles(dut.clk, poll)
        waited += poll + 1
    return await status(dut)


def signed16(word):
    return word - 0x10000 if word & 0x8000 else word


def signed8(byte):
    return byte - 0x100 if byte & 0x80 else byte


async def trace(dut, stop_states, limit_cycles, history=None):
    """Read STATUS every cycle until a stop state; return [(cycle, state)]."""
    history = [] if history is None else history
    last = None
    for cycle in range(limit_cycles):
        fields = await status(dut)
        if fields["state"] != last:
            history.append((cycle, fields["state"]))
            last = fields["state"]
        if fields["state"] in stop_states:
            return fields, history
    return await status(dut), history
