# ----------------------------------------------------------------------
# harness.py  luazi_ctrl closed around the model plant
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from cocotb.triggers import Timer

from luazi import model
from registers import (BAND, BAND_SEARCH, BIAS_WAIT, CAL_D, CAL_M, CLEAR, COUNT, CTRL,  # noqa: F401
                       FAIL, FREQ_TRACK, GAIN_TARGET, GAIN_TRIM, IDLE, LOCKED, NDIV, PHASE_LOCK,
                       START, STATE_NAMES, STATUS, STOP, TRIM)

PERIOD_PS      = 4000
HALF_PS        = 2000
PULSE_PS       = 100
RESET_CYCLES   = 4
RELEASE_CYCLES = 3


def state_name(code):
    return STATE_NAMES[code] if 0 <= code < len(STATE_NAMES) else f"state {code}"


OUTPUTS = ("en", "band", "trim", "hold", "hsel", "fup", "fdn", "ssen", "locked", "nup", "ndn", "ofs", "cen")


class HarnessError(RuntimeError):
    pass


@dataclass
class Status:
    state:  int
    locked: bool
    fail:   bool
    err:    bool
    reason: int

    @classmethod
    def decode(cls, word):
        return cls(word & 0xF, bool(word >> 4 & 1), bool(word >> 5 & 1),
                   bool(word >> 6 & 1), word >> 7 & 0x7)


def decode_count(word):
    """Window count c and accumulated error e (signed 8 bits) from COUNT."""
    e = word >> 8 & 0xFF
    return word & 0xFF, e - 256 if e >= 128 else e


@dataclass
class Trace:
    """One row a reference cycle, sampled at its REFO rising edge."""
    time_s:    list = field(default_factory=list)
    phase_s:   list = field(default_factory=list)
    period_s:  list = field(default_factory=list)
    vctrl_v:   list = field(default_factory=list)
    outputs:   list = field(default_factory=list)
    state:     list = field(default_factory=list)
    count:     list = field(default_factory=list)
    comp:      list = field(default_factory=list)

    def array(self, name):
        return np.asarray(getattr(self, name), dtype=float)

    def since(self, start_s):
        """Index of the first cycle that starts at or after START_S."""
        return int(np.searchsorted(self.array("time_s"), start_s))


# ---------------------------------------------------------------- pulse train
def pre_events(edges_s, carried_rise_ps):
    """PRE rise and fall times in ps within one period, and the rise whose fall spills over.

    Each pulse lasts PULSE_PS or half the gap to the next edge, whichever is
    shorter. A fall past the period's end is held back, because the next
    period's first edge is not known yet.
    """
    rises = sorted({min(max(int(round(t * 1e12)), 0), PERIOD_PS - 1) for t in edges_s})
    events = []
    if carried_rise_ps is not None:
        end = carried_rise_ps + PULSE_PS
        if rises:
            end = min(end, carried_rise_ps + (rises[0] - carried_rise_ps) // 2)
        events.append((max(end, 0), 0))
    carried = None
    for index, rise in enumerate(rises):
        events.append((rise, 1))
        if index + 1 < len(rises):
            width = min(PULSE_PS, (rises[index + 1] - rise) // 2)
        else:
            width = PULSE_PS
        if width < 1:
            raise HarnessError(f"PRE edges {rises[index + 1] - rise} ps apart, too close to pulse")
        if rise + width >= PERIOD_PS and index + 1 == len(rises):
            carried = rise - PERIOD_PS
        else:
            events.append((rise + width, 0))
    return sorted(events), carried


# ---------------------------------------------------------------- bench
class Bench:
    """Drives REFO, PRE and the register bus, and steps the plant once a reference cycle."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.trace = Trace()
        self.cycles = 0
        self.release_s = None
        self.release_pending = False
        self.carried = None
        self.queue = []
        self.idle_address = STATUS
        self.address = None
        self.status = None
        self.count = None
        self.plant_state = None
        self.controls = None
        self.hooks = []
        self.previous_outputs = None

    # ------------------------------------------------------------ signals
    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise HarnessError(f"{name} is {value} at {self.now_s() * 1e6:.3f} us")
        return int(value)

    def now_s(self):
        return self.cycles * PERIOD_PS * 1e-12

    def outputs(self):
        return {name: self.read(name) for name in OUTPUTS}

    def apply_bus(self):
        if self.queue:
            address, data, write = self.queue.pop(0)
        else:
            address, data, write = self.idle_address, 0, 0
            self.idle_address = COUNT if self.idle_address == STATUS else STATUS
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = data
        self.dut.bus_write.value = write
        self.address = address

    # ------------------------------------------------------------ one reference cycle
    async def cycle(self):
        outputs = self.outputs()
        rdata = self.read("bus_rdata")
        if self.address == STATUS:
            self.status = Status.decode(rdata)
        elif self.address == COUNT:
            self.count = decode_count(rdata)

        self.controls = model.Controls(outputs["en"], outputs["band"], outputs["trim"],
                                       outputs["hold"], outputs["hsel"], outputs["fup"],
                                       outputs["fdn"], outputs["ssen"], nup=outputs["nup"],
                                       ndn=outputs["ndn"], ofs=outputs["ofs"], cen=outputs["cen"])
        edges, state = self.plant.step(self.controls)
        self.plant_state = state
        self.check_compliance(outputs, state)

        trace = self.trace
        trace.time_s.append(self.now_s())
        trace.phase_s.append(state.phase_error_s if outputs["en"] else float("nan"))
        trace.period_s.append(1.0 / state.frequency_hz if state.frequency_hz > 0 else float("nan"))
        trace.vctrl_v.append(state.vctrl_v)
        trace.outputs.append(outputs)
        trace.state.append(self.status)
        trace.count.append(self.count)
        trace.comp.append(state.comp)

        self.dut.clk.value = 1
        events, self.carried = pre_events(edges, self.carried)
        events.append((HALF_PS, None))
        events.sort(key=lambda event: event[0])
        now = 0
        for at, level in events:
            if at > now:
                await Timer(at - now, unit="ps")
                now = at
            # The comparator decides in the hold half-period, so its sign of
            # this cycle is in place before the next REFO edge takes it.
            if level is None:
                self.dut.clk.value = 0
                self.dut.comp.value = state.comp
                self.apply_bus()
                if self.release_pending:
                    self.dut.rst_n.value = 1
                    self.release_s = self.now_s() + HALF_PS * 1e-12
                    self.release_pending = False
            else:
                self.dut.pre.value = level
        await Timer(PERIOD_PS - now, unit="ps")
        self.cycles += 1

        for hook in list(self.hooks):
            hook(self)
        self.previous_outputs = outputs

    def check_compliance(self, outputs, state):
        """Stops the case once VCTRL leaves the pump's compliance range with the ring enabled.

        The model's pump and detector were fitted inside that range, and the
        pump's current falls outside it, so a run that goes there is no
        longer the circuit's."""
        low, high = model.COMPLIANCE_V
        if outputs["en"] and not low <= state.vctrl_v <= high:
            where = state_name(self.status.state) if self.status is not None else "no state read yet"
            raise HarnessError(f"VCTRL {state.vctrl_v:.4f} V at {self.now_s() * 1e6:.3f} us ({where}) lies "
                               f"outside the pump's compliance range of {low:g} to {high:g} V")

    # ------------------------------------------------------------ reset and bus
    async def start(self, reset_cycles=RESET_CYCLES):
        """Holds reset for RESET_CYCLES, then releases it at a falling edge, away from REFO's rise."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        dut.pre.value = 0
        dut.comp.value = 0
        dut.bus_addr.value = STATUS
        dut.bus_wdata.value = 0
        dut.bus_write.value = 0
        self.address = STATUS
        await Timer(PERIOD_PS, unit="ps")
        await self.run(reset_cycles)
        self.release_pending = True
        await self.cycle()

        # The logic releases its reset through two flops of its own, and a
        # write that arrives before them is lost, so the bus waits.
        await self.run(RELEASE_CYCLES)

    async def write(self, address, data):
        self.queue.append((address, data, 1))
        while self.queue:
            await self.cycle()
        await self.cycle()

    async def read_register(self, address):
        self.queue.append((address, 0, 0))
        while self.queue:
            await self.cycle()
        return self.read("bus_rdata")

    # ------------------------------------------------------------ runs
    async def run(self, cycles, until=None):
        """Runs at most CYCLES reference cycles, stopping early once UNTIL(bench) is true."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    # ------------------------------------------------------------ views of the trace
    def states(self):
        return [s.state if s is not None else -1 for s in self.trace.state]

    def state_at(self, index):
        """State read at one cycle of the trace, -1 before the first read; hooks use it every cycle."""
        status = self.trace.state[index]
        return status.state if status is not None else -1

    def entered_now(self, state):
        """True on the first cycle that reads STATE after a cycle that did not."""
        return len(self.trace.state) >= 2 and self.state_at(-1) == state and self.state_at(-2) != state

    def output(self, name):
        return np.asarray([o[name] for o in self.trace.outputs])
