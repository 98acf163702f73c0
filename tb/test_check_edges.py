# ----------------------------------------------------------------------
# test_check_edges.py  detector check at each threshold
# ----------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from bus import start_clock
from gaps import gaps

# detector_check's defaults
STATION_CYCLES = 128
STATION_LIMIT  = 2048
NUDGES         = 8
NUDGE_END      = 144
FLIP_END       = 11
RETURN_CYCLES  = 16
HOLD_BLOCK     = 32
MID            = 128



# ---------------------------------------------------------------- bench
class Bench:
    """Drives the check one reference cycle at a time.

    Inputs are set before rising edge k and the outputs are read after it,
    so row k holds what edge k registered. Edge 0 is the first with ENABLE
    high, edge 1 takes the first sign of the first stretch. RULE gives COMP
    from (edge, steps since the last nudge or None, the nudge's sign)."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.nudge = None

    async def reset(self):
        dut = self.dut
        start_clock(dut)
        dut.rst_n.value = 0
        dut.enable.value = 0
        dut.tick.value = 0
        dut.comp.value = 0
        dut.ofs.value = MID
        await Timer(10, "ns")
        await ClockCycles(dut.clk, 3)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)

    async def idle(self, cycles=2):
        self.dut.enable.value = 0
        await ClockCycles(self.dut.clk, cycles)
        await FallingEdge(self.dut.clk)
        self.rows = []
        self.nudge = None

    async def run(self, cycles, rule, ofs=lambda edge: MID, tick=lambda edge: 1, stop=None):
        dut = self.dut
        for _ in range(cycles):
            edge = len(self.rows)
            since = None if self.nudge is None else edge - self.nudge[0] - 1
            sign = 0 if self.nudge is None else self.nudge[1]
            dut.enable.value = 1
            dut.comp.value = int(rule(edge, since, sign))
            dut.ofs.value = ofs(edge)
            dut.tick.value = tick(edge)
            await FallingEdge(dut.clk)
            row = {name: int(getattr(dut, name).value)
                   for name in ("nup", "ndn", "freeze", "passed", "balance_found", "fail")}
            self.rows.append(row)
            if row["nup"] or row["ndn"]:
                self.nudge = (edge, 1 if row["nup"] else -1)
            if stop is not None and stop(row):
                break
        return self.rows

    def edges(self, name):
        return [edge for edge, row in enumerate(self.rows) if row[name]]

    def nudges(self):
        return [(edge, 1 if row["nup"] else -1) for edge, row in enumerate(self.rows)
                if row["nup"] or row["ndn"]]


def good():
    """A working detector: the sign flips the nudge's way in steps 3 to 10
    and alternates everywhere else."""

    def rule(edge, since, sign):
        if since is not None and 3 <= since < FLIP_END:
            return 1 if sign > 0 else 0
        return edge % 2

    return rule


def stretch(ones):
    """COMP for the first stretch with ONES ones first, then zeros."""
    return lambda edge, since, sign: 1 if 1 <= edge <= ones else 0


# ---------------------------------------------------------------- nudges
@cocotb.test()
async def eight_alternating_nudges_then_pass(dut):
    """Eight nudges, NUP first and alternating, each after its LFSR gap; PASSED at the end of the eighth's hold."""
    bench = Bench(dut)
    await bench.reset()
    await bench.run(STATION_CYCLES + NUDGES * (NUDGE_END + 64) + 10, good())
    found = bench.edges("balance_found")[0]
    assert found == STATION_CYCLES, found
    sent = bench.nudges()
    assert [sign for _, sign in sent] == [1, -1] * (NUDGES // 2), sent
    edges = [edge for edge, _ in sent]
    drawn = [edges[0] - found] + [b - a - NUDGE_END for a, b in zip(edges, edges[1:])]
    assert drawn == gaps(NUDGES), drawn
    passed = bench.edges("passed")
    assert passed and passed[0] == edges[-1] + NUDGE_END, (passed[:1], edges[-1])
    assert all(bench.rows[edge]["freeze"] for edge in range(found, passed[0]))
    assert not any(row["freeze"] for row in bench.rows[passed[0]:])
    assert not bench.edges("fail")

    # leaving the check clears the balance flag
    await bench.idle()
    await bench.run(4, good())
    assert not bench.edges("balance_found")


@cocotb.test()
async def gaps_cover_0_to_63_over_the_period(dut):
    """Over 32 checks, 256 draws, the gaps follow the LFSR from reset and take every value from 0 to 63."""
    bench = Bench(dut)
    await bench.reset()
    seen = []
    for _ in range(32):
        await bench.idle()
        await bench.run(STATION_CYCLES + NUDGES * (NUDGE_END + 64) + 10, good(),
                        stop=lambda row: row["passed"])
        edges = [edge for edge, _ in bench.nudges()]
        found = bench.edges("balance_found")[0]
        seen += [edges[0] - found] + [b - a - NUDGE_END for a, b in zip(edges, edges[1:])]
    assert seen == gaps(len(seen))
    assert sorted(set(seen)) == list(range(64)), sorted(set(seen))


# ---------------------------------------------------------------- stationarity
@cocotb.test()
async def station_density_edges(dut):
    """A stretch passes with 48 and 80 ones of 128 and not with 47 or 81."""
    bench = Bench(dut)
    await bench.reset()
    for ones, expected in ((47, False), (48, True), (80, True), (81, False)):
        await bench.idle()
        await bench.run(STATION_CYCLES + 1, stretch(ones))
        found = bench.edges("balance_found")
        assert (found[:1] == [STATION_CYCLES]) == expected, (ones, found[:1])
        assert not bench.edges("fail")


@cocotb.test()
async def station_steps_edges(dut):
    """OFS 4 codes from the stretch's start keeps the stretch, 5 codes starts it again, either way."""
    bench = Bench(dut)
    await bench.reset()
    moved_at = 60
    for step in (4, -4, 5, -5):
        await bench.idle()
        await bench.run(moved_at + STATION_CYCLES + 1, good(),
                        ofs=lambda edge: MID + step if edge >= moved_at else MID)
        found = bench.edges("balance_found")[:1]
        expected = STATION_CYCLES if abs(step) <= 4 else moved_at + STATION_CYCLES
        assert found == [expected], (step, found)


@cocotb.test()
async def station_limit_edge(dut):
    """A balanced stretch that ends at edge 2047 passes; one ending at 2048 meets STATION_LIMIT and fails."""
    bench = Bench(dut)
    await bench.reset()
    for restart, passes in ((STATION_LIMIT - STATION_CYCLES - 1, True),
                            (STATION_LIMIT - STATION_CYCLES, False)):
        await bench.idle()
        await bench.run(STATION_LIMIT + 4,
                        lambda edge, since, sign: edge % 2 if edge > restart else 0,
                        ofs=lambda edge: MID + 12 if edge >= restart else MID)
        found, failed = bench.edges("balance_found")[:1], bench.edges("fail")
        if passes:
            assert found == [STATION_LIMIT - 1] and not failed, (found, failed)
        else:
            # FAILING at edge 2048, then two ticks
            assert not found and failed == [STATION_LIMIT + 2], (found, failed)


@cocotb.test()
async def railed_edges(dut):
    """OFS at 255 or 0 with a one-sided stretch fails at the stretch's end; one sign the other way, or code 254 or 1, does not."""
    bench = Bench(dut)
    await bench.reset()
    cases = [(255, STATION_CYCLES, True), (255, STATION_CYCLES - 1, False), (254, STATION_CYCLES, False),
             (0, 0, True), (0, 1, False), (1, 0, False)]
    for code, ones, railed in cases:
        await bench.idle()
        await bench.run(STATION_CYCLES + 8, stretch(ones), ofs=lambda edge: code)
        failed = bench.edges("fail")
        assert failed == ([STATION_CYCLES + 2] if railed else []), (code, ones, failed)
        assert not bench.edges("balance_found")


@cocotb.test()
async def fail_waits_two_ticks(dut):
    """A failed check reports after the second window tick, not the first."""
    bench = Bench(dut)
    await bench.reset()
    ticks = {200, 300}
    await bench.run(310, stretch(STATION_CYCLES), ofs=lambda edge: 255,
                    tick=lambda edge: int(edge in ticks))
    assert bench.edges("fail") == [300], bench.edges("fail")


# ---------------------------------------------------------------- flip and hold
async def first_nudges(bench, rule, count):
    """Runs to the end of the first COUNT nudges or a failure; returns the nudges."""
    await bench.idle()
    await bench.run(STATION_CYCLES + count * (NUDGE_END + 64), rule,
                    stop=lambda row: row["fail"] or len(bench.nudges()) > count)
    return bench.nudges()


def window(ones):
    """Flip-window signs with ONES ones first (steps 3 to 10), and ones just
    outside it (steps 2 and 11), which must not count."""
    signs = {step: int(step < 3 + ones) for step in range(3, FLIP_END)}
    signs[2] = signs[FLIP_END] = 1
    return signs


async def scripted_nudges(bench, signs, polarity, count):
    """The first COUNT nudges, COMP taken from SIGNS at the steps after a nudge of POLARITY and from a
    working detector elsewhere, and the edges at which the check failed."""
    rule = good()

    def scripted(edge, since, sign):
        if sign == polarity and since is not None and since in signs:
            return signs[since]
        return rule(edge, since, sign)

    sent = await first_nudges(bench, scripted, count)
    return sent, bench.edges("fail")


@cocotb.test()
async def flip_edges(dut):
    """NUP flips with 5 ones of 8 in steps 3 to 10 and fails with 4; NDN with 3 ones passes and 4 fails; steps 2 and 11 do not count."""
    bench = Bench(dut)
    await bench.reset()
    for ones, passes in ((5, True), (4, False)):
        signs = window(ones)
        sent, failed = await scripted_nudges(bench, signs, 1, 1)
        if passes:
            assert len(sent) == 2 and not failed, (ones, sent, failed)
        else:
            assert len(sent) == 1 and failed == [sent[0][0] + FLIP_END + 2], (ones, sent, failed)

    for ones, passes in ((3, True), (4, False)):
        signs = window(ones)
        sent, failed = await scripted_nudges(bench, signs, -1, 2)
        if passes:
            assert len(sent) == 3 and not failed, (ones, sent, failed)
        else:
            assert len(sent) == 2 and failed == [sent[1][0] + FLIP_END + 2], (ones, sent, failed)


@cocotb.test()
async def hold_block_edges(dut):
    """A hold block of 32 ones or 32 zeros fails at its end; 31 or 1 passes; steps 11 to 15 are not judged."""
    bench = Bench(dut)
    await bench.reset()
    first, last = RETURN_CYCLES, RETURN_CYCLES + HOLD_BLOCK - 1
    for ones, passes in ((HOLD_BLOCK, False), (HOLD_BLOCK - 1, True), (0, False), (1, True)):
        signs = {step: 1 for step in range(FLIP_END, RETURN_CYCLES)}
        signs.update({step: int(step - first < ones) for step in range(first, last + 1)})
        sent, failed = await scripted_nudges(bench, signs, 1, 1)
        if passes:
            assert len(sent) == 2 and not failed, (ones, sent, failed)
        else:
            assert len(sent) == 1 and failed == [sent[0][0] + last + 1 + 2], (ones, sent, failed)


# ---------------------------------------------------------------- a dead pump at one beat
BEAT_HZ     = 4.34e6
REF_HZ      = 250e6
OUTPUT_PS   = 1e12 / 6.0e9
NUDGE_PS    = 4.0
TRIALS      = 200
PASS_LIMIT  = 0.15


def dead_pump(beat_hz, start, nudge_ps=NUDGE_PS):
    """Synthetic signs of a dead pump: a square wave at the beat, whose phase
    (in beats, from START) each nudge moves by NUDGE_PS of the output cycle
    for good, NUP earlier."""
    phase = {"beats": start, "last": None}

    def rule(edge, since, sign):
        if since == 0 and phase["last"] != edge:
            phase["beats"] -= sign * nudge_ps / OUTPUT_PS
            phase["last"] = edge
        beats = phase["beats"] + edge * beat_hz / REF_HZ
        return int(beats % 1.0 < 0.5)

    return rule


@cocotb.test()
async def dead_pump_at_4p34_mhz_rarely_passes(dut):
    """Synthetic signs of a dead pump 4.34 MHz off either way, from 200 start phases each, pass under 15% of checks; the share is logged."""
    import random
    draw = random.Random(34)
    bench = Bench(dut)
    await bench.reset()
    shares = {}
    for beat_hz in (BEAT_HZ, -BEAT_HZ):
        passes = 0
        for _ in range(TRIALS):
            await bench.idle()
            await bench.run(STATION_LIMIT + NUDGES * (NUDGE_END + 64) + 80,
                            dead_pump(beat_hz, draw.random()),
                            stop=lambda row: row["passed"] or row["fail"])
            assert bench.edges("passed") or bench.edges("fail")
            passes += bool(bench.edges("passed"))
        shares[beat_hz / 1e6] = passes / TRIALS
    dut._log.info("share of checks passed by a dead pump, by beat in MHz: %s", shares)
    assert all(share < PASS_LIMIT for share in shares.values()), shares
