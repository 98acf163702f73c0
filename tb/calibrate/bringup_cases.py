# ----------------------------------------------------------------------
# bringup_cases.py  bring-up program served through the calibrate harness
# ----------------------------------------------------------------------

import os
import select
import subprocess
from pathlib import Path

import cocotb

from luazi import bringup

from calibrate_cases import (DEAD_OFFSET_HZ, FIT, LOSS_STEP_HZ, RATE_ERROR_HZ, REFERENCE_HZ,
                             TRIM_HIGH_TARGET, TRIM_LOW_TARGET, Case, bench_trim, nominal_code, open_bench)
from harness import (BAND, BAND_SEARCH, CAL_D, CAL_M, CTRL, FAIL, FREQ_TRACK, IDLE, LOCKED, NDIV,
                     PERIOD_PS, PHASE_LOCK, START, STATUS, STOP, TRIM, Status, state_name)
from registers import OFS

PROGRAM = os.environ.get("CALIBRATE_BRINGUP")
CODES   = bringup.constants()

# the program reads OFS at lock as the pump's offset on the fit's own step
STEP_UV = round(bench_trim().step_v * 1e6)

# ---------------------------------------------------------------- limits of a conversation
REPLY_TIMEOUT_S = 30          # wall time the program may take over one request
EXIT_TIMEOUT_S  = 10
WATCH_POLLS     = 40
# Two whole bounded waits and the watch, so that the program's own time-out
# falls inside the testbench's limit and is judged as the program's.
CYCLE_LIMIT     = (2 * CODES["POLLS"] + WATCH_POLLS) * CODES["POLL_CYCLES"]
LOSS_DWELL      = 128         # cycles in PHASE_LOCK or LOCKED before the next step
NO_BAND_EXCESS  = 1.1         # band 0 at VL as a multiple of 4N
NO_BAND_NDIV    = 20
COUNT_CEILING_HZ = 255 * 8 / (32 * PERIOD_PS * 1e-12)   # a window's 8-bit count

# ---------------------------------------------------------------- expected outcomes
# Written before any case runs: the program's exit code, the logic's fail
# reason, and the state and ERR read back once the program has exited.
#   case                              exit code         reason  state    err
OUTCOMES = {
    "bringup_lock_n20":              ("OK",             0,      LOCKED,  0),
    "bringup_lock_n24":              ("OK",             0,      LOCKED,  0),
    "bringup_lock_n28":              ("OK",             0,      LOCKED,  0),
    "bringup_gain_too_low":          ("TRIM_RANGE",     2,      FAIL,    0),
    "bringup_gain_too_high":         ("TRIM_RANGE",     2,      FAIL,    0),
    "bringup_no_band":               ("NO_BAND",        1,      FAIL,    0),
    "bringup_ndiv_19_refused":       ("NDIV_REFUSED",   0,      IDLE,    1),
    "bringup_gain_target_refused":   ("GAIN_REFUSED",   0,      IDLE,    1),
    "bringup_lost_too_often":        ("LOST_TOO_OFTEN", 4,      FAIL,    0),
    "bringup_ndiv_24_to_28":         ("OK",             0,      LOCKED,  0),
    "bringup_dead_detector":         ("DETECTOR_DEAD",  6,      FAIL,    0),
}

# messages the program prints for each exit code, as in its own table
MESSAGES = {
    "NDIV_REFUSED":   "NDIV refused by the logic (ERR set), nothing started",
    "GAIN_REFUSED":   "GAIN_TARGET refused by the logic (ERR set), nothing started",
    "NO_BAND":        "no band reaches 4N (FAIL reason 1)",
    "TRIM_RANGE":     "oscillator gain out of the trim's reach (FAIL reason 2)",
    "LOST_TOO_OFTEN": "lock lost too often (FAIL reason 4)",
    "DETECTOR_DEAD":  "detector not working (FAIL reason 6)",
}


# ---------------------------------------------------------------- conversation
class Program:
    """The bring-up program as a subprocess, its register requests served by the bench."""

    def __init__(self, name, arguments):
        if not PROGRAM or not Path(PROGRAM).is_file():
            raise AssertionError(f"no bring-up program built (CALIBRATE_BRINGUP = {PROGRAM!r})")
        self.log = Path(PROGRAM).parent / f"{name}.log"
        self.arguments = [str(a) for a in (*arguments, "--ofs-step-uv", STEP_UV)]
        self.served = []
        self.ofs_served = None
        self.reported = False
        self.code = None
        self.text = ""
        with open(self.log, "w") as log:
            self.process = subprocess.Popen([PROGRAM, *self.arguments], stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=log)
        self.pending = b""

    def next_request(self):
        """The next request line, or None once the program has closed its output."""
        while b"\n" not in self.pending:
            ready, _, _ = select.select([self.process.stdout], [], [], REPLY_TIMEOUT_S)
            if not ready:
                raise AssertionError(f"the program sent no request within {REPLY_TIMEOUT_S} s")
            chunk = os.read(self.process.stdout.fileno(), 4096)
            if not chunk:
                if self.pending:
                    raise AssertionError(f"the program ended inside a request: {self.pending!r}")
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def reply(self, text):
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def finish(self):
        try:
            self.code = self.process.wait(timeout=EXIT_TIMEOUT_S)
        finally:
            self.stop()
        self.text = self.log.read_text()
        return self.code

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait(timeout=EXIT_TIMEOUT_S)
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass


async def serve(bench, program):
    """Serves every request through the harness's bus and clock until the program exits."""
    start_cycles = bench.cycles
    last_read = None
    while True:
        line = program.next_request()
        if line is None:
            break
        try:
            request = bringup.parse_request(line)
        except bringup.BringupError as fault:
            program.reply(f"E {fault}\n")
            raise AssertionError(f"the program sent a bad request: {fault}") from None

        kind, *rest = request
        if kind == "read":
            value = await bench.read_register(rest[0])
            if rest[0] == STATUS and last_read == CAL_D:
                program.reported = True
            if rest[0] == OFS:
                program.ofs_served = value
            last_read = rest[0]
            program.reply(f"D {value}\n")
        elif kind == "write":
            address, value = rest
            mark = len(bench.trace.time_s)
            await bench.write(address, value)
            if address == NDIV and 20 <= value <= 28:
                bench.ndiv = value
                bench.rates.append((mark, value))
            program.reply("K\n")
        else:
            if bench.cycles + rest[0] - start_cycles > CYCLE_LIMIT:
                program.reply("E cycle limit of the testbench reached\n")
                raise AssertionError(f"the program asked for more than {CYCLE_LIMIT} cycles")
            await bench.run(rest[0])
            program.reply("K\n")
        program.served.append((bench.cycles, request))
    return program.finish()


def served_at(program, request, nth=0):
    """Cycle count at which the NTH copy of REQUEST was served, or None."""
    found = [cycles for cycles, r in program.served if r == request]
    return found[nth] if len(found) > nth else None


def lock_reads(program):
    """Cycle counts of the confirming STATUS reads after each read of CAL_D."""
    cycles = []
    for (_, before), (at, after) in zip(program.served, program.served[1:]):
        if before == ("read", CAL_D) and after == ("read", STATUS):
            cycles.append(at)
    return cycles


# ---------------------------------------------------------------- judging
async def judge(bench, case, program):
    """Compares exit code, report and STATUS with the case's row of OUTCOMES."""
    exit_name, reason, state, err = OUTCOMES[case.name]
    expected_code = CODES[exit_name]
    code = program.code
    report = bringup.parse_report(program.text)

    status = Status.decode(await bench.read_register(STATUS))
    band = await bench.read_register(BAND)
    trim = await bench.read_register(TRIM)
    ofs = await bench.read_register(OFS)
    c_m = await bench.read_register(CAL_M)
    delta = await bench.read_register(CAL_D)
    delta = delta - 65536 if delta >= 32768 else delta

    case.figures.update(exit_code=code, band=band, trim=trim, ofs=ofs, c_m=c_m, c_h=c_m + delta,
                        final_state=status.state, fail_reason=status.reason, err=int(status.err),
                        locks_reported=len(report["locks"]))
    case.check(code == expected_code, f"exit code {code}, expected {expected_code} ({exit_name})")
    case.check(status.state == state, f"ended in {state_name(status.state)}, expected {state_name(state)}")
    case.check(status.reason == reason, f"fail reason {status.reason}, expected {reason}")
    case.check(int(status.err) == err, f"ERR {int(status.err)}, expected {err}")
    case.check(status.locked == (state == LOCKED), f"LOCKED bit {int(status.locked)}")
    case.check(served_at(program, ("write", CTRL, STOP)) is None,
               "STOP was written, so the program gave up before the logic's verdict")

    if exit_name == "OK":
        case.check(report["errors"] == [], f"error lines printed: {report['errors']}")
        case.check(bool(report["locks"]), "no lock report printed")
        if report["locks"]:
            last = report["locks"][-1]
            printed = (last["ndiv"], last["band"], last["trim"], last["c_m"], last["c_h"])
            read = (bench.ndiv, band, trim, c_m, c_m + delta)
            case.check(printed == read, f"printed N, band, trim, c_M, c_H {printed}, the logic holds {read}")
            # OFS can step in LOCKED after the program's read, so the
            # printed code is held to the value that read was served.
            case.figures["ofs_printed"] = last["ofs"]
            case.check(last["ofs"] == program.ofs_served,
                       f"printed OFS {last['ofs']}, the program's read was served {program.ofs_served}")
            case.figures.update(offset_printed_mv=last["offset_mv"], step_uv=STEP_UV,
                                die_offset_mv=round((bench.plant.pump_offset - bench.plant.comparator_offset)
                                                    * 1e3, 3))
            if program.ofs_served is not None:
                expected = bringup.pump_offset_mv(program.ofs_served, STEP_UV / 1000)
                case.check(abs(last["offset_mv"] - expected) < 5e-4,
                           f"printed a pump offset of {last['offset_mv']} mV for OFS {program.ofs_served}, "
                           f"not {expected:.3f} mV")
        error_hz = bench.plant_state.frequency_hz - bench.ndiv * REFERENCE_HZ
        case.figures["frequency_error_hz"] = round(error_hz, 1) + 0.0
        case.check(abs(error_hz) <= RATE_ERROR_HZ, f"ring {error_hz / 1e6:+.2f} MHz from N x 250 MHz")
    else:
        message = MESSAGES[exit_name]
        case.check(len(report["errors"]) == 1 and report["errors"][0].startswith(message),
                   f"printed {report['errors']}, expected one line starting '{message}'")
    return report


def cycles_us(cycles):
    return round(cycles * PERIOD_PS * 1e-6, 4)


async def run_program(bench, case, arguments):
    program = Program(case.name, arguments)
    try:
        await serve(bench, program)
    finally:
        program.stop()
    return program


# ---------------------------------------------------------------- locks
async def lock_case(dut, ndiv):
    case = Case(f"bringup_lock_n{ndiv}")
    bench = await open_bench(dut, ndiv)
    try:
        program = await run_program(bench, case, ["--ndiv", ndiv])
        report = await judge(bench, case, program)
        started = served_at(program, ("write", CTRL, START))
        locked = lock_reads(program)
        if started is not None and locked:
            case.figures["lock_us"] = cycles_us(locked[-1] - started)
        if report["locks"]:
            case.figures["polls"] = report["locks"][-1]["polls"]
        case.check(not entered_after(bench, FAIL), "the logic passed through FAIL")
    finally:
        case.close(bench)


def entered_after(bench, state, mark=0):
    return state in bench.states()[mark:]


def lock_test(ndiv):
    async def case(dut):
        await lock_case(dut, ndiv)
    return cocotb.test(name=f"bringup_lock_n{ndiv}")(case)


bringup_lock_n20 = lock_test(20)
bringup_lock_n24 = lock_test(24)
bringup_lock_n28 = lock_test(28)


# ---------------------------------------------------------------- unreachable gain
async def gain_case(dut, name, target):
    # c* + 8 goes as 1/kv_scale, aimed from the nominal ring's own counts
    case = Case(name)
    bench = None
    try:
        try:
            c_star = await nominal_code(dut, case)
        except AssertionError as fault:
            case.check(False, f"no nominal trim to aim from: {fault}")
            return
        kv_scale = round((c_star + 8) / target, 4)
        case.figures["kv_scale"] = kv_scale
        bench = await open_bench(dut, 24, kv_scale=kv_scale)
        program = await run_program(bench, case, ["--ndiv", 24])
        await judge(bench, case, program)
        case.check(not bench.output("locked").any(), "LOCKED was asserted")
    finally:
        case.close(bench)


@cocotb.test()
async def bringup_gain_too_low(dut):
    await gain_case(dut, "bringup_gain_too_low", TRIM_HIGH_TARGET)


@cocotb.test()
async def bringup_gain_too_high(dut):
    await gain_case(dut, "bringup_gain_too_high", TRIM_LOW_TARGET)


# ---------------------------------------------------------------- no band
@cocotb.test()
async def bringup_no_band(dut):
    # A positive offset puts band 0 at VL 10% above 4N at N = 20, where a negative one stops band 8 at ff.
    case = Case("bringup_no_band")
    bench = None
    try:
        slowest = FIT.frequency(0, FIT.ladder_v["vl"])
        offset = NO_BAND_EXCESS * NO_BAND_NDIV * REFERENCE_HZ - slowest
        first = FIT.frequency(8, FIT.ladder_v["vm"]) + offset
        case.figures.update(offset_mhz=round(offset / 1e6, 1), band8_vm_ghz=round(first / 1e9, 3))
        case.check(offset > 0, "band 0 at VL already lies above 4N without an offset")
        case.check(first < COUNT_CEILING_HZ, f"band 8 at VM runs at {first / 1e9:.2f} GHz, past the "
                   f"window count's {COUNT_CEILING_HZ / 1e9:.2f} GHz")
        bench = await open_bench(dut, NO_BAND_NDIV, frequency_offset_hz=offset)
        program = await run_program(bench, case, ["--ndiv", NO_BAND_NDIV])
        await judge(bench, case, program)
        case.check(not bench.output("locked").any(), "LOCKED was asserted")
    finally:
        case.close(bench)


# ---------------------------------------------------------------- refused values
async def refused_case(dut, name, arguments):
    case = Case(name)
    bench = await open_bench(dut, 24)
    try:
        program = await run_program(bench, case, arguments)
        await judge(bench, case, program)
        ndiv = await bench.read_register(NDIV)
        case.figures.update(ndiv_after=ndiv, en_ever=int(bench.output("en").any()),
                            start_written=int(served_at(program, ("write", CTRL, START)) is not None))
        case.check(ndiv == 24, f"NDIV reads {ndiv}, not its reset value 24")
        case.check(not bench.output("en").any(), "the ring was enabled")
        case.check(served_at(program, ("write", CTRL, START)) is None, "START was written")
    finally:
        case.close(bench)


@cocotb.test()
async def bringup_ndiv_19_refused(dut):
    await refused_case(dut, "bringup_ndiv_19_refused", ["--ndiv", 19])


@cocotb.test()
async def bringup_gain_target_refused(dut):
    await refused_case(dut, "bringup_gain_target_refused", ["--ndiv", 24, "--gain-target", 193])


# ---------------------------------------------------------------- lock lost too often
@cocotb.test()
async def bringup_lost_too_often(dut):
    # Once the program has reported its lock, the ring's frequency is stepped
    # by 200 MHz, alternately up and down, whenever PHASE_LOCK or LOCKED has
    # lasted LOSS_DWELL cycles, so that the logic never reaches LOCKED again.
    case = Case("bringup_lost_too_often")
    bench = await open_bench(dut, 24)
    steps = []
    dwell = [0]
    program = None

    def step_after_lock(bench):
        if program is None or not program.reported:
            return
        if bench.status is not None and bench.status.state in (PHASE_LOCK, LOCKED):
            dwell[0] += 1
            if dwell[0] == LOSS_DWELL:
                sign = 1 if len(steps) % 2 == 0 else -1
                bench.plant.disturb(frequency_hz=sign * LOSS_STEP_HZ)
                steps.append(bench.cycles)
        else:
            dwell[0] = 0

    try:
        program = Program(case.name, ["--ndiv", 24, "--watch", WATCH_POLLS])
        bench.hooks.append(step_after_lock)
        try:
            await serve(bench, program)
        finally:
            program.stop()
        report = await judge(bench, case, program)
        searches = sum(1 for a, b in zip(bench.states(), bench.states()[1:])
                       if a != BAND_SEARCH and b == BAND_SEARCH)
        case.figures.update(steps=len(steps), band_searches=searches, losses_reported=report["losses"])
        started = served_at(program, ("write", CTRL, START))
        locked = lock_reads(program)
        if started is not None and locked:
            case.figures["lock_us"] = cycles_us(locked[0] - started)
        if steps:
            case.figures["first_step_to_fail_us"] = cycles_us(program.served[-1][0] - steps[0])
        case.check(len(report["locks"]) == 1, f"{len(report['locks'])} locks reported, expected 1")
        case.check(report["losses"] >= 1, "the program never reported the loss")
    finally:
        case.close(bench)


# ---------------------------------------------------------------- rate change
@cocotb.test()
async def bringup_ndiv_24_to_28(dut):
    case = Case("bringup_ndiv_24_to_28")
    bench = await open_bench(dut, 24)
    try:
        program = await run_program(bench, case, ["--ndiv", 24, "--rate", 28])
        report = await judge(bench, case, program)
        locks = report["locks"]
        case.check([lock["ndiv"] for lock in locks] == [24, 28], f"locks reported at {locks}")
        if len(locks) == 2:
            case.figures.update(band_before=locks[0]["band"], trim_before=locks[0]["trim"],
                                polls=locks[1]["polls"])

        started = served_at(program, ("write", CTRL, START))
        rewritten = served_at(program, ("write", NDIV, 28))
        locked = lock_reads(program)
        if started is not None and locked:
            case.figures["lock_us"] = cycles_us(locked[0] - started)
        if rewritten is not None and len(locked) == 2:
            case.figures["relock_us"] = cycles_us(locked[1] - rewritten)
        case.check(served_at(program, ("write", CTRL, START), 1) is None, "START was written twice")

        mark = bench.rates[-1][0] if len(bench.rates) > 1 else len(bench.trace.time_s)
        searched = entered_after(bench, BAND_SEARCH, mark)
        case.figures["searched_again"] = int(searched)
        case.check(searched, "the NDIV write did not send the sequence to BAND_SEARCH")
    finally:
        case.close(bench)


# ---------------------------------------------------------------- dead detector
@cocotb.test()
async def bringup_dead_detector(dut):
    # The ring is set DEAD_OFFSET_HZ off at every hand-over, as in the
    # calibrate bench's dead-detector case, so that every stretch of lock
    # detection judges a dead detector at the same residual.
    case = Case("bringup_dead_detector")
    bench = await open_bench(dut, 24, detector_scale=0.0)
    handovers = []

    def offset_at_handover(bench):
        if bench.entered_now(PHASE_LOCK):
            error = bench.plant_state.frequency_hz - bench.ndiv * REFERENCE_HZ
            bench.plant.disturb(frequency_hz=DEAD_OFFSET_HZ - error)
            handovers.append(bench.cycles)

    try:
        bench.hooks.append(offset_at_handover)
        program = await run_program(bench, case, ["--ndiv", 24])
        report = await judge(bench, case, program)

        states = bench.states()
        returns = sum(1 for a, b in zip(states, states[1:]) if a in (PHASE_LOCK, LOCKED) and b == FREQ_TRACK)
        searches = sum(1 for a, b in zip(states, states[1:]) if a != BAND_SEARCH and b == BAND_SEARCH)
        case.figures.update(handovers=len(handovers), returns=returns, band_searches=searches,
                            locked_ever=int(bench.output("locked").any()))
        started = served_at(program, ("write", CTRL, START))
        if started is not None and program.served:
            case.figures["verdict_us"] = cycles_us(program.served[-1][0] - started)
        case.check(not bench.output("locked").any(), "LOCKED was asserted with a dead detector")
        case.check(report["locks"] == [], f"{len(report['locks'])} locks reported with a dead detector")
        case.check(handovers, "control was never handed over to the detector")
    finally:
        case.close(bench)
