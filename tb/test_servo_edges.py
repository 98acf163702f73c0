# ----------------------------------------------------------------------
# test_servo_edges.py  offset servo at each threshold
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from bus import start_clock

# offset_servo's defaults
SERVO_BLOCK    = 16
SERVO_BAND     = 5
SERVO_INTERVAL = 4096
SLEW_RUN       = 32
OFS_TRY        = 64
MID            = 128
KEEP, PRESET_MID, UP, DOWN = range(4)


# ---------------------------------------------------------------- bench
class Bench:
    """Drives the servo one reference cycle at a time; row k holds OFS and
    CEN after edge k. With TRACKING high from edge 0, the first decision
    counted is the one at edge 2, because COMP is taken one cycle behind CEN."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []

    async def reset(self):
        dut = self.dut
        start_clock(dut)
        dut.rst_n.value = 0
        for name in ("tracking", "holding", "freeze", "preset", "comp"):
            getattr(dut, name).value = 0
        await Timer(10, "ns")
        await ClockCycles(dut.clk, 3)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)
        self.rows = []

    async def run(self, signs, tracking=1, holding=0, preset=lambda edge: KEEP):
        dut = self.dut
        for sign in signs:
            edge = len(self.rows)
            dut.tracking.value = tracking
            dut.holding.value = holding
            dut.preset.value = preset(edge)
            dut.comp.value = sign
            await FallingEdge(dut.clk)
            self.rows.append((int(dut.ofs.value), int(dut.cen.value)))
        return [row[0] for row in self.rows]


def blocks(ones_each):
    """Two idle edges, then one 16-cycle block per entry, its ONES ones first."""
    signs = [0, 0]
    for ones in ones_each:
        signs += [1] * ones + [0] * (SERVO_BLOCK - ones)
    return signs


# ---------------------------------------------------------------- tests
@cocotb.test()
async def starts_at_mid_code(dut):
    """OFS is 128 out of reset and holds it while the servo is idle."""
    bench = Bench(dut)
    await bench.reset()
    codes = await bench.run([1] * 100, tracking=0)
    assert set(codes) == {MID}, set(codes)
    assert not any(cen for _, cen in bench.rows)


@cocotb.test()
async def block_band_edges(dut):
    """A block of 11 ones steps up, 10 and 6 hold, 5 steps down, 16 up and 0 down, each at the block's last decision."""
    bench = Bench(dut)
    await bench.reset()
    counts = [11, 10, 6, 5, 16, 0]
    codes = await bench.run(blocks(counts) + [0])
    ends = [2 + SERVO_BLOCK * (index + 1) - 1 for index in range(len(counts))]
    steps = [codes[end] - codes[end - 1] for end in ends]
    assert steps == [1, 0, 0, -1, 1, -1], steps
    moved = [edge for edge in range(1, len(codes)) if codes[edge] != codes[edge - 1]]
    assert moved == [end for end, step in zip(ends, steps) if step], moved


@cocotb.test()
async def slew_run_edges(dut):
    """A run of 32 equal decisions slews OFS at its 32nd, a run of 31 does not, and every later one of the run slews again."""
    bench = Bench(dut)
    lead = [1, 0] * 12
    start = 2 + len(lead)

    # Block steps at the ends of the blocks at edges 18 to 33 and 34 to 49,
    # the slew from the run's 32nd decision (edge 57) on. A run of 31 ends
    # its block at edge 65 with 11 ones instead.
    expected = {31: [33, 49, 65], 32: [33, 49, 57], 40: [33, 49] + list(range(57, 66))}
    for length, ups in expected.items():
        await bench.reset()
        codes = await bench.run([0, 0] + lead + [1] * length + [0, 1] * 12)
        moved = [edge for edge in range(1, len(codes)) if codes[edge] != codes[edge - 1]]
        assert moved == ups, (length, moved)
        assert all(codes[edge] == codes[edge - 1] + 1 for edge in moved)
        assert start + SLEW_RUN - 1 == 57


@cocotb.test()
async def freeze_stops_counting(dut):
    """FREEZE holds OFS and throws the block away."""
    bench = Bench(dut)
    await bench.reset()
    dut.freeze.value = 1
    codes = await bench.run([1] * 200)
    dut.freeze.value = 0
    assert set(codes) == {MID}, set(codes)


@cocotb.test()
async def presets_and_rails(dut):
    """Presets load 128, 192 and 64 at once; a slew stops at 255 and at 0."""
    bench = Bench(dut)
    await bench.reset()
    loads = {10: UP, 20: DOWN, 30: PRESET_MID}
    codes = await bench.run([0] * 40, tracking=0, preset=lambda edge: loads.get(edge, KEEP))
    assert (codes[9], codes[10], codes[20], codes[30], codes[39]) == \
        (MID, MID + OFS_TRY, MID - OFS_TRY, MID, MID), codes

    await bench.reset()
    codes = await bench.run([1] * 250, preset=lambda edge: UP if edge == 0 else KEEP)
    assert codes[-1] == 255 and max(codes) == 255
    await bench.reset()
    codes = await bench.run([0] * 250, preset=lambda edge: DOWN if edge == 0 else KEEP)
    assert codes[-1] == 0 and min(codes) == 0


@cocotb.test()
async def locked_block_every_interval(dut):
    """Holding, CEN is high for the last 16 cycles of each 4096, OFS steps once a block, never slews."""
    bench = Bench(dut)
    await bench.reset()
    codes = await bench.run([1] * (2 * SERVO_INTERVAL + 8), tracking=0, holding=1)
    cen = [edge for edge, (_, high) in enumerate(bench.rows) if high]
    first = SERVO_INTERVAL - SERVO_BLOCK
    assert cen == list(range(first, first + SERVO_BLOCK)) \
        + list(range(first + SERVO_INTERVAL, first + SERVO_INTERVAL + SERVO_BLOCK)), cen[:3]
    moved = [edge for edge in range(1, len(codes)) if codes[edge] != codes[edge - 1]]
    # the block's last decision comes one cycle after CEN's last strobe
    assert moved == [first + SERVO_BLOCK + 1, first + SERVO_INTERVAL + SERVO_BLOCK + 1], moved
    assert codes[-1] == MID + 2
