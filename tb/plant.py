# ----------------------------------------------------------------------
# plant.py  behavioural ring, ladder and helper for the logic benches
# ----------------------------------------------------------------------

import math
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

REF_NS     = 4.0
TAPS_V     = {0: 0.325, 1: 0.225, 2: 0.425, 3: 0.325}
VM         = 0.325
LADDER_NS  = 115.0
HELPER_V   = 2.4e-3
CAPTURE_HZ = 16e6
PULL_IN_NS = 150.0

# comparator, balance trim and nudge
OFS_STEP_MV  = 1.5
OFS_CENTRE   = 128
SLOPE_MV_PS  = 8.7
NOISE_PS     = 1.0
NUDGE_PS     = 4.4
NUDGE_DECAY  = 0.88
BALANCE_CODE = 136.3


def band_table(base_ghz=3.0, ratio=1.09):
    return [base_ghz * ratio ** band for band in range(16)]


class Plant:
    """Ring frequency from a band table and a linear fine range.

    VCTRL follows the ladder tap while HOLD is high, moves by a fixed step
    per reference cycle of FUP or FDN, and is pulled to the exact rate N x
    250 MHz once SSEN is high and the ring is within the capture range.

    The comparator reads the held sample against VREF. OFS lowers the
    pump's balance by OFS_STEP_MV a code, so the captured loop locks
    (BALANCE_CODE - OFS) steps above VREF and the sign is balanced at
    BALANCE_CODE. It decides in the hold half-period of each cycle with CEN
    high and holds its last decision while CEN is low; HOLD_IDLE False lets
    a scripted source drive COMP in those cycles too. A captured loop
    removes a nudge's phase step by NUDGE_DECAY a cycle. Without capture the
    phase beats at the frequency error and a nudge stays. COMPARATOR
    "frozen" is a dead sampler, its VS held where the pump balances at
    mid-code, out of the trim's reach, and a callable of (plant, ofs) is a
    scripted source.

    PULL_V moves VCTRL each cycle that SSEN is high and the ring is not
    captured, as a pump balance off VREF does while the ring beats. Capture
    then takes only a ring on the side from which the pull drives it toward
    the rate, because on the other side the pull outruns the detector.
    """

    def __init__(self, dut, table=None, kv_per_volt=0.75, helper_scale=1.0,
                 capture=True, ndiv=24, comparator="sampled", balance_code=BALANCE_CODE,
                 noise_ps=NOISE_PS, hold_idle=True, pull_v=0.0, seed=1):
        if comparator not in ("sampled", "frozen") and not callable(comparator):
            raise ValueError(f"comparator {comparator!r} is not 'sampled', 'frozen' or a callable")
        self.dut = dut
        self.table = table or band_table()
        self.kv_per_volt = kv_per_volt
        self.helper_scale = helper_scale
        self.capture = capture
        self.ndiv = ndiv
        self.vctrl = VM
        self.offset_hz = 0.0
        self.frequency_hz = self.table[8] * 1e9
        self.running = False
        self.kicks = 0
        self.swallows = 0
        self.comparator = comparator
        self.balance_code = balance_code
        self.noise_ps = noise_ps
        self.random = random.Random(seed)
        self.phase_ps = 0.0
        self.captured = False
        self.cycles = 0
        self.nudges = []
        self.hold_idle = hold_idle
        self.cen = 0
        self.pull_v = pull_v

    def kick(self, cycles):
        """Insert extra prescaled cycles, a phase jump of that many counts."""
        self.kicks += cycles

    def unkick(self, cycles):
        """Swallow prescaled cycles, a phase jump of minus that many counts."""
        self.swallows += cycles

    def ring_hz(self, band, vctrl):
        base = self.table[band] * 1e9
        return base * (1.0 + self.kv_per_volt * (vctrl - VM)) + self.offset_hz

    def vctrl_for(self, band, frequency_hz):
        base = self.table[band] * 1e9
        return VM + ((frequency_hz - self.offset_hz) / base - 1.0) / self.kv_per_volt

    def compare(self, ofs):
        """Comparator decision for the current phase at code OFS."""
        if callable(self.comparator):
            return int(self.comparator(self, ofs))
        if self.comparator == "frozen":
            return int(self.balance_code > OFS_CENTRE)
        if not self.running or self.frequency_hz <= 0:
            return 0
        period_ps = 1e12 / self.frequency_hz
        held_mv = -SLOPE_MV_PS * period_ps / (2 * math.pi) * math.sin(2 * math.pi * self.phase_ps / period_ps)
        noise_mv = SLOPE_MV_PS * self.random.gauss(0.0, self.noise_ps)
        return int(held_mv + noise_mv + (self.balance_code - ofs) * OFS_STEP_MV > 0)

    def _drift(self):
        goal = self.ndiv * 250e6
        if self.captured:
            self.phase_ps *= NUDGE_DECAY
        elif self.frequency_hz > 0:
            period_ps = 1e12 / self.frequency_hz
            drift = (self.frequency_hz - goal) / goal * REF_NS * 1e3
            self.phase_ps = (self.phase_ps + drift + period_ps / 2) % period_ps - period_ps / 2

    # The sample is taken at REFO's fall, with this cycle's OFS, CEN and
    # nudge settled, and the decision reaches COMP before the next rise. A
    # nudge acts after the sample, so its own cycle's decision misses it.
    def _sample(self):
        self.cen = int(self.dut.cen.value)
        if self.cen or not self.hold_idle:
            self.dut.comp.value = self.compare(int(self.dut.ofs.value))
        nudge = int(self.dut.nup.value) - int(self.dut.ndn.value)
        if nudge:
            self.nudges.append((self.cycles, nudge))
            self.phase_ps -= NUDGE_PS * nudge

    def start(self):
        self.tasks = [cocotb.start_soon(self._control()), cocotb.start_soon(self._prescaled())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def _control(self):
        dut = self.dut
        ladder = 1.0 - math.exp(-REF_NS / LADDER_NS)
        pull = 1.0 - math.exp(-REF_NS / PULL_IN_NS)
        dut.comp.value = 0
        while True:
            await RisingEdge(dut.clk)
            self.cycles += 1
            self.running = dut.en.value == 1
            band = int(dut.band.value)
            self.captured = False
            if dut.hold.value == 1:
                self.vctrl += (TAPS_V[int(dut.hsel.value)] - self.vctrl) * ladder
            else:
                if dut.fup.value == 1:
                    self.vctrl += HELPER_V * self.helper_scale
                if dut.fdn.value == 1:
                    self.vctrl -= HELPER_V * self.helper_scale
                if dut.ssen.value == 1:
                    goal = self.ndiv * 250e6
                    error = self.ring_hz(band, self.vctrl) - goal
                    toward = self.pull_v == 0 or error * self.pull_v <= 0
                    if self.capture and abs(error) < CAPTURE_HZ and toward:
                        target = self.vctrl_for(band, goal)
                        self.vctrl += (target - self.vctrl) * pull
                        self.captured = True
                    else:
                        self.vctrl += self.pull_v
            self.frequency_hz = self.ring_hz(band, self.vctrl)
            self._drift()
            await FallingEdge(dut.clk)
            self._sample()

    async def _prescaled(self):
        dut = self.dut
        dut.pre.value = 0
        while True:
            if not self.running or self.frequency_hz <= 0:
                dut.pre.value = 0
                await FallingEdge(dut.clk)
                continue
            half_fs = max(1, round(1e15 * 8 / (2 * self.frequency_hz)))
            if self.swallows > 0:
                self.swallows -= 1
                await Timer(2 * half_fs, "fs")
                continue
            dut.pre.value = 1
            await Timer(half_fs, "fs")
            dut.pre.value = 0

            # an extra short cycle inside the low half keeps the schedule
            if self.kicks > 0:
                self.kicks -= 1
                third = half_fs // 3
                await Timer(third, "fs")
                dut.pre.value = 1
                await Timer(third, "fs")
                dut.pre.value = 0
                await Timer(half_fs - 2 * third, "fs")
            else:
                await Timer(half_fs, "fs")
