# ----------------------------------------------------------------------
# test_trim.py  gain trim codes and their FAIL bounds
# ----------------------------------------------------------------------

from fractions import Fraction

import cocotb

import bus
from plant import Plant, TAPS_V, VM

DELTA_FLOOR = 8


def expected_code(c_mid, delta, gain_target):
    """Trim rule: c* = G c_M / Delta - 8, None where it fails."""
    if delta < DELTA_FLOOR:
        return None
    code = Fraction(gain_target, 64) * c_mid / delta - 8
    if code < Fraction(-1, 2) or code >= Fraction(31, 2):
        return None
    return int(code + Fraction(1, 2) - (code + Fraction(1, 2)) % 1)


async def trim(dut, kv_per_volt, gain_target, ndiv=24):
    await bus.reset(dut)
    plant = Plant(dut, kv_per_volt=kv_per_volt, ndiv=ndiv)
    plant.start()
    await bus.write(dut, bus.NDIV, ndiv)
    await bus.write(dut, bus.GAIN_TARGET, gain_target)
    await bus.write(dut, bus.CTRL, bus.START)
    fields = await bus.wait_state(dut, {bus.FREQ_TRACK, bus.FAIL}, 2000, poll=4)
    result = {
        "fields": fields,
        "c_mid":  await bus.read(dut, bus.CAL_M),
        "delta":  bus.signed16(await bus.read(dut, bus.CAL_D)),
        "trim":   await bus.read(dut, bus.TRIM),
        "band":   await bus.read(dut, bus.BAND),
        "hold":   int(dut.hold.value),
        "plant":  plant,
    }
    await bus.write(dut, bus.CTRL, bus.STOP)
    plant.stop()
    return result


def check(result, gain_target):
    fields = result["fields"]
    code = expected_code(result["c_mid"], result["delta"], gain_target)
    if code is None:
        assert fields["state"] == bus.FAIL and fields["reason"] == 2, (result, gain_target)
    else:
        assert fields["state"] == bus.FREQ_TRACK, (result, gain_target)
        assert result["trim"] == code, (result, gain_target, code)


@cocotb.test()
async def counts_and_codes(dut):
    """CAL_M and CAL_D match the ring, and TRIM follows the rule."""
    for kv_per_volt, gain_target in ((0.75, 96), (0.9, 96), (0.6, 64), (0.75, 64)):
        result = await trim(dut, kv_per_volt, gain_target)
        plant = result["plant"]
        band = result["band"]
        mid_hz = plant.ring_hz(band, VM)
        high_hz = plant.ring_hz(band, TAPS_V[2])
        assert abs(result["c_mid"] - 8 * 16 * mid_hz / 1e9) <= 8, result
        assert abs(result["delta"] - 8 * 16 * (high_hz - mid_hz) / 1e9) <= 9, result
        check(result, gain_target)
        assert expected_code(result["c_mid"], result["delta"], gain_target) is not None


@cocotb.test()
async def codes_near_both_ends(dut):
    """GAIN_TARGET steps that put c* on either side of -0.5 and 15.5."""
    for gain_target in (34, 36, 39, 111, 113, 116):
        result = await trim(dut, 0.75, gain_target)
        check(result, gain_target)


@cocotb.test()
async def gain_too_high_fails(dut):
    """A ring four times too sensitive gives c* under -0.5: FAIL with reason 2."""
    result = await trim(dut, 3.0, 96)
    assert result["fields"]["state"] == bus.FAIL and result["fields"]["reason"] == 2, result
    assert result["hold"] == 1


@cocotb.test()
async def gain_too_low_fails(dut):
    """A ring with little fine range gives c* over 15.5: FAIL with reason 2."""
    result = await trim(dut, 0.3, 96)
    assert result["fields"]["state"] == bus.FAIL and result["fields"]["reason"] == 2, result


@cocotb.test()
async def delta_under_floor_fails(dut):
    """A ring that does not tune, or tunes backwards: FAIL with reason 2."""
    for kv_per_volt in (0.02, -0.5):
        result = await trim(dut, kv_per_volt, 96)
        assert result["delta"] < DELTA_FLOOR, result
        assert result["fields"]["state"] == bus.FAIL and result["fields"]["reason"] == 2, result


@cocotb.test()
async def trim_override_skips_trim(dut):
    """With TRIM_OVR the trim is skipped and the override is driven."""
    await bus.reset(dut)
    plant = Plant(dut)
    plant.start()
    await bus.write(dut, bus.TRIM, 2)
    await bus.write(dut, bus.CTRL, bus.TRIM_OVR | bus.START)
    fields = await bus.wait_state(dut, {bus.FREQ_TRACK, bus.FAIL}, 1000, poll=0)
    assert fields["state"] == bus.FREQ_TRACK, fields
    assert int(dut.trim.value) == 2
