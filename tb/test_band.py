# ----------------------------------------------------------------------
# test_band.py  band search on a table ring
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

import bus
from plant import Plant, band_table

COUNT_PER_GHZ = 16.0


def nearest_bands(table, ndiv):
    """Bands whose count at VM lies within one count of the nearest."""
    distance = [abs(ghz * COUNT_PER_GHZ - 4 * ndiv) for ghz in table]
    best = min(distance)
    return {band for band, value in enumerate(distance) if value <= best + 1.0}


async def search(dut, ndiv, table):
    """Run to the end of the band search; return status, band, taps used and cycles."""
    await bus.reset(dut)
    plant = Plant(dut, table=table, ndiv=ndiv)
    plant.start()
    taps = set()

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            taps.add(int(dut.hsel.value))

    watcher = cocotb.start_soon(watch())
    await bus.write(dut, bus.NDIV, ndiv)
    await bus.write(dut, bus.CTRL, bus.START)
    fields = await bus.wait_state(dut, {bus.BAND_SEARCH, bus.FAIL}, 600, poll=0)
    entered = 0
    while fields["state"] == bus.BAND_SEARCH and entered < 2000:
        fields = await bus.status(dut)
        entered += 1
    band = await bus.read(dut, bus.BAND)
    await bus.write(dut, bus.CTRL, bus.STOP)
    watcher.cancel()
    plant.stop()
    return fields, band, taps, entered


@cocotb.test()
async def nearest_band_every_ndiv(dut):
    """The band found is the one whose count at VM is nearest 4N, N = 20 to 28."""
    table = band_table()
    worst = 0
    for ndiv in range(20, 29):
        fields, band, taps, cycles = await search(dut, ndiv, table)
        worst = max(worst, cycles)
        assert fields["state"] == bus.GAIN_TRIM, (ndiv, fields)
        assert band in nearest_bands(table, ndiv), (ndiv, band)
        assert taps == {0}, (ndiv, taps)
    dut._log.info("longest band search %d cycles", worst)
    assert worst <= 200


def tie_table(odd_band, odd_count, even_count):
    """Monotonic bands with ODD_BAND and its even neighbour at whole counts.

    A count n is f = n x 62.5 MHz, whose prescaled period divides the
    128 ns window exactly, so the count reads the same at any phase."""
    even_band = odd_band - 1 if odd_count > even_count else odd_band + 1
    low, high = sorted([(odd_band, odd_count), (even_band, even_count)])
    table = [0.0] * 16
    table[low[0]], table[high[0]] = low[1] * 0.0625, high[1] * 0.0625
    for band in range(low[0] - 1, -1, -1):
        table[band] = table[band + 1] * 0.95
    for band in range(high[0] + 1, 16):
        table[band] = table[band - 1] * 1.03
    return table


@cocotb.test()
async def tie_keeps_the_last_binary_trial(dut):
    """Neighbours equally far either side of 4N: the search keeps its odd band, above or below 4N."""
    for ndiv, odd_band, odd_count, even_count in ((26, 9, 128, 80), (26, 9, 80, 128), (24, 13, 128, 64),
                                                  (24, 5, 64, 128)):
        fields, band, taps, _ = await search(dut, ndiv, tie_table(odd_band, odd_count, even_count))
        assert fields["state"] == bus.GAIN_TRIM, (odd_band, fields)
        assert band == odd_band, (ndiv, odd_band, odd_count, even_count, band)
        assert taps == {0}, taps


@cocotb.test()
async def top_band_reached_at_vh(dut):
    """Band 15 a little slow at VM is kept once it reaches 4N at VH."""
    table = [ghz * 6.85 / band_table()[15] for ghz in band_table()]
    fields, band, taps, _ = await search(dut, 28, table)
    assert fields["state"] == bus.GAIN_TRIM, fields
    assert band == 15 and 2 in taps


@cocotb.test()
async def bottom_band_reached_at_vl(dut):
    """Band 0 a little fast at VM is kept once it reaches 4N at VL."""
    table = [ghz * 5.15 / band_table()[0] for ghz in band_table()]
    fields, band, taps, _ = await search(dut, 20, table)
    assert fields["state"] == bus.GAIN_TRIM, fields
    assert band == 0 and 1 in taps


@cocotb.test()
async def every_band_too_slow(dut):
    """No band reaches 4N even at VH: FAIL with reason 1."""
    table = band_table(base_ghz=1.0, ratio=1.05)
    fields, band, taps, _ = await search(dut, 24, table)
    assert fields["state"] == bus.FAIL and fields["reason"] == 1, fields
    assert 2 in taps


@cocotb.test()
async def every_band_too_fast(dut):
    """No band comes down to 4N even at VL: FAIL with reason 1."""
    table = band_table(base_ghz=7.5, ratio=1.05)
    fields, band, taps, _ = await search(dut, 20, table)
    assert fields["state"] == bus.FAIL and fields["reason"] == 1, fields
    assert 1 in taps


@cocotb.test()
async def band_override_skips_search(dut):
    """With BAND_OVR the search is skipped and the override is driven."""
    await bus.reset(dut)
    plant = Plant(dut)
    plant.start()
    await bus.write(dut, bus.BAND, 5)
    await bus.write(dut, bus.CTRL, bus.BAND_OVR | bus.START)
    fields = await bus.wait_state(dut, {bus.GAIN_TRIM, bus.FAIL}, 600, poll=0)
    assert fields["state"] == bus.GAIN_TRIM, fields
    assert int(dut.band.value) == 5
