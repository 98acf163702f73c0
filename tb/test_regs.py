# ----------------------------------------------------------------------
# test_regs.py  reset values, read-back and range checks
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles

import bus
from plant import Plant

RESET_VALUES = {
    bus.CTRL:        0x0000,
    bus.NDIV:        24,
    bus.BAND:        8,
    bus.TRIM:        8,
    bus.GAIN_TARGET: 50,
    bus.STATUS:      0x0000,
    bus.COUNT:       0x0000,
    bus.CAL_M:       0x0000,
    bus.CAL_D:       0x0000,
    bus.OFS:         128,
}


def outputs(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("en", "band", "trim", "hold", "hsel", "fup", "fdn", "ssen", "locked",
                         "ofs", "cen", "nup", "ndn")}


@cocotb.test()
async def reset_values(dut):
    """Every register and output at its reset value."""
    await bus.reset(dut)
    for address, value in RESET_VALUES.items():
        assert await bus.read(dut, address) == value, f"register {address:#x}"
    assert outputs(dut) == {"en": 0, "band": 8, "trim": 8, "hold": 1, "hsel": 0,
                            "fup": 0, "fdn": 0, "ssen": 0, "locked": 0,
                            "ofs": 128, "cen": 0, "nup": 0, "ndn": 0}
    for address in range(10, 16):
        assert await bus.read(dut, address) == 0, f"unused address {address:#x}"


@cocotb.test()
async def legal_writes_read_back(dut):
    """Legal NDIV and GAIN_TARGET values, overrides and strobes read back."""
    await bus.reset(dut)
    for value in (20, 21, 27, 28, 24):
        await bus.write(dut, bus.NDIV, value)
        assert await bus.read(dut, bus.NDIV) == value
    for value in (32, 33, 191, 192, 96):
        await bus.write(dut, bus.GAIN_TARGET, value)
        assert await bus.read(dut, bus.GAIN_TARGET) == value

    # overrides drive the outputs, and BAND and TRIM read the outputs
    await bus.write(dut, bus.BAND, 3)
    await bus.write(dut, bus.TRIM, 13)
    assert await bus.read(dut, bus.BAND) == 8
    assert await bus.read(dut, bus.TRIM) == 8
    await bus.write(dut, bus.CTRL, bus.BAND_OVR | bus.TRIM_OVR)
    await ClockCycles(dut.clk, 2)
    assert await bus.read(dut, bus.BAND) == 3
    assert await bus.read(dut, bus.TRIM) == 13
    assert int(dut.band.value) == 3 and int(dut.trim.value) == 13
    assert await bus.read(dut, bus.CTRL) == bus.BAND_OVR | bus.TRIM_OVR

    # strobes read 0
    await bus.write(dut, bus.CTRL, bus.STOP | bus.CLEAR)
    assert await bus.read(dut, bus.CTRL) == 0
    await ClockCycles(dut.clk, 2)
    assert await bus.read(dut, bus.BAND) == 8
    assert (await bus.status(dut))["err"] == 0


@cocotb.test()
async def status_and_count_are_read_only(dut):
    """Writes to STATUS, COUNT, CAL_M, CAL_D and OFS change nothing."""
    await bus.reset(dut)
    for address in (bus.STATUS, bus.COUNT, bus.CAL_M, bus.CAL_D, bus.OFS):
        await bus.write(dut, address, 0xFFFF)
        assert await bus.read(dut, address) == RESET_VALUES[address], f"register {address:#x}"
    assert outputs(dut)["en"] == 0


async def refused(dut, address, value, kept):
    await bus.write(dut, address, value)
    assert await bus.read(dut, address) == kept, f"{value:#x} at {address:#x} was taken"
    fields = await bus.status(dut)
    assert fields["err"] == 1, f"{value:#x} at {address:#x} set no ERR"

    # START is refused while ERR is set
    await bus.write(dut, bus.CTRL, bus.START)
    await ClockCycles(dut.clk, 4)
    fields = await bus.status(dut)
    assert fields["state"] == bus.IDLE and dut.en.value == 0, "START taken under ERR"
    assert fields["err"] == 1

    await bus.write(dut, bus.CTRL, bus.CLEAR)
    assert (await bus.status(dut))["err"] == 0


@cocotb.test()
async def illegal_ndiv_refused(dut):
    """NDIV outside 20 to 28, or with stray upper bits, is refused."""
    await bus.reset(dut)
    for value in (19, 29, 0, 31, 0x0118, 0xFFFF):
        await refused(dut, bus.NDIV, value, 24)


@cocotb.test()
async def illegal_gain_target_refused(dut):
    """GAIN_TARGET outside 32 to 192, or with stray upper bits, is refused."""
    await bus.reset(dut)
    for value in (31, 193, 0, 255, 0x0160, 0xFFFF):
        await refused(dut, bus.GAIN_TARGET, value, 50)


@cocotb.test()
async def start_after_clear(dut):
    """After CLEAR, START runs, and STOP returns to IDLE with en low."""
    await bus.reset(dut)
    plant = Plant(dut)
    plant.start()
    await bus.write(dut, bus.NDIV, 40)
    await bus.write(dut, bus.CTRL, bus.START | bus.CLEAR)
    await ClockCycles(dut.clk, 4)
    assert (await bus.status(dut))["state"] == bus.IDLE, "START in the same write as CLEAR"
    await bus.write(dut, bus.CTRL, bus.START)
    await ClockCycles(dut.clk, 2)
    assert (await bus.status(dut))["state"] == bus.BIAS_WAIT
    assert dut.en.value == 1
    fields = await bus.wait_state(dut, {bus.BAND_SEARCH}, 400)
    assert fields["state"] == bus.BAND_SEARCH
    await bus.write(dut, bus.CTRL, bus.STOP)
    await ClockCycles(dut.clk, 2)
    fields = await bus.status(dut)
    assert fields["state"] == bus.IDLE and fields["fail"] == 0
    assert outputs(dut)["en"] == 0 and outputs(dut)["hold"] == 1 and outputs(dut)["hsel"] == 0
