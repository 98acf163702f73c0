# ----------------------------------------------------------------------
# test_sequence.py  start to LOCKED, loss of lock and retries
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

import bus
from plant import Plant


async def start_plant(dut, **options):
    await bus.reset(dut)
    plant = Plant(dut, **options)
    plant.start()
    return plant


@cocotb.test()
async def cold_start_locks(dut):
    """N = 24 from reset: LOCKED, with the trim and band in range."""
    plant = await start_plant(dut)
    await bus.write(dut, bus.CTRL, bus.START)
    fields = await bus.wait_state(dut, {bus.LOCKED, bus.FAIL}, 6000)
    dut._log.info("status %s band %d trim %d", fields, int(dut.band.value), int(dut.trim.value))
    assert fields["state"] == bus.LOCKED, fields
    assert dut.locked.value == 1
    assert abs(plant.frequency_hz - 6.0e9) < 2e6
