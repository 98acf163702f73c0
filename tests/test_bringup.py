# ----------------------------------------------------------------------
# test_bringup.py  bring-up program against a scripted register file
# ----------------------------------------------------------------------

import os
import select
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import wait_bound  # noqa: E402
from luazi import bringup  # noqa: E402
from luazi.bringup import BringupError, parse_report, parse_request  # noqa: E402

CODES       = bringup.constants()
POLLS       = CODES["POLLS"]
POLL_CYCLES = CODES["POLL_CYCLES"]
TIMEOUT_S   = 20

# ---------------------------------------------------------------- register map
CTRL, NDIV, BAND, TRIM, GAIN_TARGET, STATUS, COUNT, CAL_M, CAL_D, OFS = range(10)
START, STOP, CLEAR = 0x01, 0x02, 0x10
IDLE, BIAS_WAIT, BAND_SEARCH, GAIN_TRIM, FREQ_TRACK, PHASE_LOCK, LOCKED, FAIL = range(8)
STATE_NAMES = ("IDLE", "BIAS_WAIT", "BAND_SEARCH", "GAIN_TRIM", "FREQ_TRACK", "PHASE_LOCK",
               "LOCKED", "FAIL")

COLD = [BIAS_WAIT, BIAS_WAIT, BAND_SEARCH, BAND_SEARCH, GAIN_TRIM, GAIN_TRIM, FREQ_TRACK,
        FREQ_TRACK, PHASE_LOCK, PHASE_LOCK, LOCKED]
END = object()


def status_word(state, reason=0, err=False):
    return (state | (state == LOCKED) << 4 | (state == FAIL) << 5 | int(err) << 6
            | reason << 7)


class RegisterFile:
    """The helper's registers, with STATUS following SCRIPT one entry a wait after START.

    An entry is a state or a (state, reason) pair, and the last one holds.
    A legal NDIV written after START starts RATE_SCRIPT in its place."""

    def __init__(self, script, rate_script=None, band=0, trim=0, cal_m=0, cal_d=0, ofs=128,
                 override=None):
        self.script = script
        self.rate_script = rate_script or script
        self.values = {BAND: band, TRIM: trim, CAL_M: cal_m, CAL_D: cal_d, OFS: ofs, NDIV: 24,
                       GAIN_TARGET: 50}
        self.override = override
        self.err = False
        self.started = False
        self.stopped = False
        self.waits = 0
        self.requests = []

    def state(self):
        if not self.started:
            return IDLE, 0
        entry = self.script[min(max(self.waits, 1), len(self.script)) - 1]
        return entry if isinstance(entry, tuple) else (entry, 0)

    def status(self):
        state, reason = self.state()
        return status_word(state, reason, self.err)

    def serve(self, line):
        request = parse_request(line)
        self.requests.append(request)
        if self.override is not None:
            reply = self.override(len(self.requests) - 1, request, self)
            if reply is not None:
                return reply
        kind, *rest = request
        if kind == "wait":
            self.waits += 1
            return "K\n"
        if kind == "read":
            return f"D {self.status() if rest[0] == STATUS else self.values.get(rest[0], 0)}\n"
        address, value = rest
        if address == CTRL:
            if value & CLEAR:
                self.err = False
            if value & STOP:
                self.started, self.stopped = False, True
            elif value & START and not self.err:
                self.started, self.waits = True, 0
        elif address == NDIV:
            if 20 <= value <= 28:
                self.values[NDIV] = value
                if self.started:
                    self.script, self.waits = self.rate_script, 0
            else:
                self.err = True
        elif address == GAIN_TARGET:
            if 32 <= value <= 192:
                self.values[GAIN_TARGET] = value
            else:
                self.err = True
        return "K\n"

    # views of the requests
    def writes(self, address):
        return [r[2] for r in self.requests if r[0] == "write" and r[1] == address]

    def polls_after_start(self):
        started = next(i for i, r in enumerate(self.requests) if r == ("write", CTRL, START))
        return [r for r in self.requests[started + 1:] if r == ("read", STATUS)]

    def after_stop(self):
        """The requests from the first STOP on."""
        index = next(i for i, r in enumerate(self.requests) if r == ("write", CTRL, STOP))
        return self.requests[index:]


def converse(program, registers, *arguments, timeout_s=TIMEOUT_S):
    """Runs the program against REGISTERS and returns its exit code and report.

    The whole conversation has one deadline, so that a hang fails the test."""
    deadline = time.monotonic() + timeout_s
    with tempfile.TemporaryFile() as errors:
        process = subprocess.Popen([str(program), *map(str, arguments)], stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=errors)
        try:
            pending = b""
            while True:
                remaining = deadline - time.monotonic()
                if remaining <= 0:
                    pytest.fail(f"the program hung after {len(registers.requests)} requests")
                ready, _, _ = select.select([process.stdout], [], [], remaining)
                if not ready:
                    continue
                chunk = os.read(process.stdout.fileno(), 4096)
                if not chunk:
                    break
                pending += chunk
                while b"\n" in pending:
                    line, pending = pending.split(b"\n", 1)
                    reply = registers.serve(line.decode() + "\n")
                    try:
                        if isinstance(reply, tuple) and reply[1] is END:
                            process.stdin.write(reply[0].encode())
                            process.stdin.close()
                        elif reply is END:
                            process.stdin.close()
                        elif not process.stdin.closed:
                            process.stdin.write(reply.encode())
                            process.stdin.flush()
                    except BrokenPipeError:
                        pass
            code = process.wait(timeout=max(deadline - time.monotonic(), 0.1))
        finally:
            if process.poll() is None:
                process.kill()
                process.wait(timeout=5)
            if not process.stdin.closed:
                try:
                    process.stdin.close()
                except BrokenPipeError:
                    pass
            process.stdout.close()
        errors.seek(0)
        text = errors.read().decode()
    assert not pending, f"the program left an unterminated request {pending!r}"
    return code, text


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return bringup.build(tmp_path_factory.mktemp("sw"))


def assert_no_lock(text):
    report = parse_report(text)
    assert report["locks"] == [], f"a lock was reported: {text}"
    assert len(report["errors"]) == 1, f"not exactly one error line: {text}"
    return report["errors"][0]


# ---------------------------------------------------------------- locked sequence
def test_known_answer_lock(program):
    registers = RegisterFile(COLD, band=11, trim=5, cal_m=1234, cal_d=57, ofs=201)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["OK"], text
    report = parse_report(text)
    assert report["errors"] == []
    assert report["locks"] == [dict(ndiv=24, polls=len(COLD), band=11, trim=5, c_m=1234, c_h=1291,
                                    ofs=201, offset_mv=91.98)]

    assert registers.requests[:6] == [("write", CTRL, CLEAR), ("write", NDIV, 24), ("read", STATUS),
                                      ("write", GAIN_TARGET, 50), ("read", STATUS),
                                      ("write", CTRL, START)]
    assert registers.writes(CTRL) == [CLEAR, START]
    assert len(registers.polls_after_start()) == len(COLD) + 1
    waits = [r for r in registers.requests if r[0] == "wait"]
    assert waits == [("wait", POLL_CYCLES)] * len(COLD)


def test_delta_is_signed(program):
    registers = RegisterFile(COLD, band=3, trim=14, cal_m=900, cal_d=0x10000 - 20, ofs=0)
    code, text = converse(program, registers, "--ndiv", 20, "--gain-target", 64)
    assert code == CODES["OK"], text
    assert parse_report(text)["locks"] == [dict(ndiv=20, polls=len(COLD), band=3, trim=14,
                                                c_m=900, c_h=880, ofs=0, offset_mv=-161.28)]
    assert registers.writes(GAIN_TARGET) == [64]


# CAL_D is two's complement, so 0x8000 is the most negative difference
@pytest.mark.parametrize("cal_m, cal_d, c_h", [(900, 0x8000, 900 - 32768), (40000, 0x8000, 40000 - 32768),
                                               (900, 0x7FFF, 900 + 32767), (900, 0xFFFF, 899),
                                               (0, 0x8001, -32767)])
def test_delta_at_the_ends_of_its_range(program, cal_m, cal_d, c_h):
    registers = RegisterFile(COLD, band=9, trim=6, cal_m=cal_m, cal_d=cal_d, ofs=128)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["OK"], text
    assert parse_report(text)["locks"] == [dict(ndiv=24, polls=len(COLD), band=9, trim=6, c_m=cal_m, c_h=c_h,
                                                ofs=128, offset_mv=0.0)]


@pytest.mark.parametrize("c_h", [-31868, -1, 0, 1060])
def test_report_reader_keeps_the_sign_of_c_h(c_h):
    line = (f"luazi_bringup: locked at N = 24 after 9 polls: band 7, trim 8, c_M 900, c_H {c_h}, "
            "ofs 140, pump offset +18.000 mV\n")
    assert parse_report(line)["locks"] == [dict(ndiv=24, polls=9, band=7, trim=8, c_m=900, c_h=c_h, ofs=140,
                                                offset_mv=18.0)]


# OFS read as the pump's offset: (OFS - 128) steps, positive above mid-code
@pytest.mark.parametrize("ofs, step_uv, offset_mv", [(128, 1880, 0.0), (129, 1880, 1.88), (127, 1880, -1.88),
                                                     (100, 1880, -52.64), (150, 1070, 23.54),
                                                     (255, 100000, 12700.0)])
def test_ofs_printed_as_pump_offset(program, ofs, step_uv, offset_mv):
    registers = RegisterFile(COLD, band=7, trim=8, cal_m=1000, cal_d=60, ofs=ofs)
    code, text = converse(program, registers, "--ndiv", 24, "--ofs-step-uv", step_uv)
    assert code == CODES["OK"], text
    lock = parse_report(text)["locks"][0]
    assert lock["ofs"] == ofs
    assert lock["offset_mv"] == pytest.approx(offset_mv, abs=1e-9)
    assert lock["offset_mv"] == pytest.approx(bringup.pump_offset_mv(ofs, step_uv / 1000), abs=1e-9)


def test_lock_lost_between_poll_and_figures_is_not_taken(program):
    # LOCKED at the poll, PHASE_LOCK at the confirming read, LOCKED again later
    def drop_once(index, request, registers):
        if request == ("read", STATUS) and registers.waits == len(COLD) and registers.started:
            registers.seen = getattr(registers, "seen", 0) + 1
            if registers.seen == 2:
                return f"D {status_word(PHASE_LOCK)}\n"
        return None

    registers = RegisterFile(COLD + [LOCKED], band=7, trim=8, cal_m=1000, cal_d=60, override=drop_once)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["OK"], text
    assert parse_report(text)["locks"][0]["polls"] == len(COLD) + 1


# ---------------------------------------------------------------- bounded wait
@pytest.mark.parametrize("last, word", [((PHASE_LOCK, 0), 0x0005), ((FREQ_TRACK, 3), 0x0184),
                                        ((BAND_SEARCH, 0), 0x0002)])
def test_own_time_out_stops_the_helper_and_reports_state_and_reason(program, last, word):
    registers = RegisterFile([BIAS_WAIT, BAND_SEARCH, FREQ_TRACK, last])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["WAIT_TIME_OUT"], text
    message = assert_no_lock(text)
    assert message.startswith("no LOCKED or FAIL within the logic's longest path, helper stopped")
    assert parse_report(text)["stopped"] == [dict(state=STATE_NAMES[last[0]], reason=last[1],
                                                  status=word, polls=POLLS, poll_cycles=POLL_CYCLES,
                                                  after_stop=0)]

    # STOP follows the last poll at once, and STATUS is read back once
    assert registers.after_stop() == [("write", CTRL, STOP), ("read", STATUS)]
    assert registers.writes(CTRL) == [CLEAR, START, STOP]
    assert len(registers.polls_after_start()) == POLLS + 1
    assert sum(1 for r in registers.requests if r[0] == "wait") == POLLS
    assert not registers.started


def test_wait_in_polls_matches_the_rtl():
    cycles = wait_bound.verdict_cycles(wait_bound.rtl_parameters())
    assert CODES["VERDICT_CYCLES"] == cycles
    assert POLL_CYCLES == wait_bound.POLL_CYCLES
    assert POLLS == -(-cycles // POLL_CYCLES) + 1
    assert (POLLS - 1) * POLL_CYCLES >= cycles > (POLLS - 2) * POLL_CYCLES


def test_wait_polls_exactly_the_bound(program):
    # a verdict at the last poll is taken, one poll later it is not
    registers = RegisterFile([BIAS_WAIT] * (POLLS - 1) + [(FAIL, 6)])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["DETECTOR_DEAD"], text
    assert registers.writes(CTRL) == [CLEAR, START]

    registers = RegisterFile([BIAS_WAIT] * POLLS + [(FAIL, 6)])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["WAIT_TIME_OUT"], text
    assert registers.writes(CTRL) == [CLEAR, START, STOP]
    assert sum(1 for r in registers.requests if r[0] == "wait") == POLLS


def test_locked_before_the_sequence_ran_is_no_lock(program):
    # a STATUS that reads LOCKED from the first poll never showed the sequence run
    registers = RegisterFile([LOCKED], band=1, trim=1, cal_m=1, cal_d=1)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["WAIT_TIME_OUT"], text
    assert_no_lock(text)
    assert parse_report(text)["stopped"][0]["state"] == "LOCKED"
    assert registers.writes(CTRL) == [CLEAR, START, STOP]


def test_stop_refused_after_time_out(program):
    def refuse_stop(index, request, registers):
        return "E bus busy\n" if request == ("write", CTRL, STOP) else None

    registers = RegisterFile([BIAS_WAIT, PHASE_LOCK], override=refuse_stop)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    message = assert_no_lock(text)
    assert "own time-out in state PHASE_LOCK, reason 0, and STOP was not written" in message
    assert "bus busy" in message
    assert registers.requests[-1] == ("write", CTRL, STOP)


@pytest.mark.parametrize("after", [status_word(PHASE_LOCK), status_word(FAIL, 6)])
def test_helper_still_running_after_stop(program, after):
    def ignore_stop(index, request, registers):
        if request == ("write", CTRL, STOP):
            return "K\n"
        if request == ("read", STATUS) and registers.requests[-2:-1] == [("write", CTRL, STOP)]:
            return f"D {after}\n"
        return None

    registers = RegisterFile([BIAS_WAIT, PHASE_LOCK], override=ignore_stop)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert f"STATUS reads 0x{after:04x}" in assert_no_lock(text)


def test_relock_after_a_loss_times_out_and_stops(program):
    script = COLD + [LOCKED, FREQ_TRACK]
    registers = RegisterFile(script, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--watch", 5)
    assert code == CODES["WAIT_TIME_OUT"], text
    report = parse_report(text)
    assert len(report["locks"]) == 1 and report["losses"] == 1
    assert report["stopped"][0]["state"] == "FREQ_TRACK"
    assert registers.writes(CTRL) == [CLEAR, START, STOP]


# ---------------------------------------------------------------- shim faults
@pytest.mark.parametrize("after", [0, 3, 6, 12])
def test_end_of_input(program, after):
    def close(index, request, registers):
        return END if index == after else None

    registers = RegisterFile(COLD, override=close)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "end of input" in assert_no_lock(text)


@pytest.mark.parametrize("reply", ["D 12x\n", "D\n", "D 70000\n", "D -1\n", "K\n", "D 0x10\n",
                                   "d 6\n", "D  6\n", "D 6 \n"])
def test_garbled_status_reply(program, reply):
    def garble(index, request, registers):
        if request == ("read", STATUS) and registers.started and registers.waits == 3:
            return reply
        return None

    registers = RegisterFile(COLD, override=garble)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "garbled" in assert_no_lock(text)


def test_unterminated_reply(program):
    def cut(index, request, registers):
        return ("D 6", END) if index == 2 else None

    registers = RegisterFile(COLD, override=cut)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "garbled" in assert_no_lock(text)


@pytest.mark.parametrize("state", [8, 9, 15])
def test_unknown_state_code(program, state):
    def unknown(index, request, registers):
        if request == ("read", STATUS) and registers.started and registers.waits == 4:
            return f"D {state}\n"
        return None

    registers = RegisterFile(COLD, override=unknown)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert f"unknown state code {state}" in assert_no_lock(text)


@pytest.mark.parametrize("word", [PHASE_LOCK | 0x10, LOCKED, LOCKED | 0x30, FAIL, 0x0400 | LOCKED | 0x10,
                                  FREQ_TRACK | 0x20])
def test_inconsistent_status_is_no_lock(program, word):
    # a LOCKED or FAIL flag that disagrees with the state, or reserved bits set
    def wrong(index, request, registers):
        if request == ("read", STATUS) and registers.started and registers.waits >= 3:
            return f"D {word}\n"
        return None

    registers = RegisterFile(COLD, override=wrong)
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "not a word the logic can return" in assert_no_lock(text)


def test_refusal_from_the_testbench(program):
    def refuse(index, request, registers):
        return "E no such bus\n" if index == 1 else None

    code, text = converse(program, RegisterFile(COLD, override=refuse), "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "no such bus" in assert_no_lock(text)


@pytest.mark.parametrize("field", [dict(band=0x13), dict(ofs=0x100), dict(ofs=0x8020)])
def test_garbled_field_register(program, field):
    registers = RegisterFile(COLD, **dict(dict(band=3, trim=2, cal_m=800, cal_d=50), **field))
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["SHIM_FAULT"], text
    assert "outside its field" in assert_no_lock(text)


# ---------------------------------------------------------------- refused values
@pytest.mark.parametrize("ndiv", [19, 29, 0, 24 + 0x100])
def test_refused_ndiv(program, ndiv):
    registers = RegisterFile(COLD)
    code, text = converse(program, registers, "--ndiv", ndiv)
    assert code == CODES["NDIV_REFUSED"], text
    assert "NDIV refused" in assert_no_lock(text)
    assert START not in registers.writes(CTRL)
    assert registers.writes(GAIN_TARGET) == []
    assert registers.values[NDIV] == 24
    assert not registers.started


@pytest.mark.parametrize("gain", [31, 193, 0])
def test_refused_gain_target(program, gain):
    registers = RegisterFile(COLD)
    code, text = converse(program, registers, "--ndiv", 24, "--gain-target", gain)
    assert code == CODES["GAIN_REFUSED"], text
    assert "GAIN_TARGET refused" in assert_no_lock(text)
    assert START not in registers.writes(CTRL)
    assert not registers.started


def test_sticky_err_from_before_is_cleared(program):
    registers = RegisterFile(COLD, band=9, trim=6, cal_m=1100, cal_d=70)
    registers.err = True
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["OK"], text


# ---------------------------------------------------------------- FAIL reasons
@pytest.mark.parametrize("reason", sorted(bringup.REASON_OUTCOME))
def test_fail_reason_maps_to_its_code(program, reason):
    registers = RegisterFile([BIAS_WAIT, BAND_SEARCH, GAIN_TRIM, (FAIL, reason)])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES[bringup.REASON_OUTCOME[reason]], text
    assert f"FAIL reason {reason}" in assert_no_lock(text)
    assert len(registers.polls_after_start()) == 4


def test_fail_codes_are_distinct():
    codes = [CODES[name] for name in bringup.REASON_OUTCOME.values()]
    others = [CODES[name] for name in ("OK", "USAGE", "NDIV_REFUSED", "GAIN_REFUSED", "WAIT_TIME_OUT",
                                       "SHIM_FAULT", "UNKNOWN_REASON", "NOT_STARTED")]
    assert len(set(codes + others)) == len(codes + others)
    assert bringup.REASON_OUTCOME[6] == "DETECTOR_DEAD"


def test_dead_detector_has_its_own_outcome(program):
    registers = RegisterFile([BIAS_WAIT, BAND_SEARCH, FREQ_TRACK, PHASE_LOCK, FREQ_TRACK, (FAIL, 6)])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["DETECTOR_DEAD"] == 14, text
    assert assert_no_lock(text).startswith("detector not working (FAIL reason 6): STATUS 0x0327, reason field 6")
    assert STOP not in registers.writes(CTRL)


def test_dead_detector_while_watched(program):
    script = COLD + [LOCKED, FREQ_TRACK, PHASE_LOCK, (FAIL, 6)]
    registers = RegisterFile(script, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--watch", 50)
    assert code == CODES["DETECTOR_DEAD"], text
    report = parse_report(text)
    assert len(report["locks"]) == 1 and report["losses"] == 1
    assert report["errors"][0].startswith("detector not working")


@pytest.mark.parametrize("reason", [0, 7])
def test_fail_with_undefined_reason(program, reason):
    registers = RegisterFile([BIAS_WAIT, (FAIL, reason)])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["UNKNOWN_REASON"], text
    assert_no_lock(text)


def test_idle_after_start(program):
    registers = RegisterFile([BIAS_WAIT, IDLE])
    code, text = converse(program, registers, "--ndiv", 24)
    assert code == CODES["NOT_STARTED"], text
    assert_no_lock(text)


# ---------------------------------------------------------------- rate change and watch
def test_rate_change_relocks_through_the_same_wait(program):
    relock = [BAND_SEARCH, GAIN_TRIM, FREQ_TRACK, PHASE_LOCK, LOCKED]
    registers = RegisterFile(COLD, rate_script=relock, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--rate", 28)
    assert code == CODES["OK"], text
    locks = parse_report(text)["locks"]
    assert [(lock["ndiv"], lock["polls"]) for lock in locks] == [(24, len(COLD)), (28, len(relock))]
    assert registers.writes(NDIV) == [24, 28]
    assert registers.writes(CTRL) == [CLEAR, START]


def test_rate_change_stale_locked_is_not_taken(program):
    # STATUS still reads LOCKED for a while after the write
    relock = [LOCKED, LOCKED, BAND_SEARCH, FREQ_TRACK, LOCKED]
    registers = RegisterFile(COLD, rate_script=relock, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--rate", 28)
    assert code == CODES["OK"], text
    assert parse_report(text)["locks"][1]["polls"] == len(relock)


def test_refused_rate_change(program):
    registers = RegisterFile(COLD, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--rate", 29)
    assert code == CODES["NDIV_REFUSED"], text
    assert len(parse_report(text)["locks"]) == 1


def test_watch_relocks_after_a_loss(program):
    script = COLD + [LOCKED, LOCKED, FREQ_TRACK, PHASE_LOCK, LOCKED]
    registers = RegisterFile(script, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--watch", 10)
    assert code == CODES["OK"], text
    report = parse_report(text)
    assert report["losses"] == 1 and len(report["locks"]) == 2
    # ten watch polls, and two more of the relock's own wait
    assert sum(1 for r in registers.requests if r[0] == "wait") == len(COLD) + 10 + 2


def test_watch_reports_the_poll_of_each_loss(program):
    # losses at watch polls 3 and 6, each relock taking 2 polls of its own
    script = COLD + [LOCKED, LOCKED, FREQ_TRACK, PHASE_LOCK, LOCKED, LOCKED, LOCKED, PHASE_LOCK, PHASE_LOCK,
                     LOCKED]
    registers = RegisterFile(script, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--watch", 10)
    assert code == CODES["OK"], text
    report = parse_report(text)
    assert report["loss_polls"] == [3, 6]
    assert [lock["polls"] for lock in report["locks"]] == [len(COLD), 2, 2]
    assert sum(1 for r in registers.requests if r[0] == "wait") == len(COLD) + 10 + 2 + 2


def test_watch_ends_in_lost_too_often(program):
    script = COLD + [LOCKED, FREQ_TRACK, PHASE_LOCK, FREQ_TRACK, BAND_SEARCH, (FAIL, 4)]
    registers = RegisterFile(script, band=8, trim=7, cal_m=1300, cal_d=66)
    code, text = converse(program, registers, "--ndiv", 24, "--watch", 50)
    assert code == CODES["LOST_TOO_OFTEN"], text
    report = parse_report(text)
    assert len(report["locks"]) == 1 and report["losses"] == 1
    assert "lock lost too often" in report["errors"][0]


# ---------------------------------------------------------------- usage and build
@pytest.mark.parametrize("arguments", [[], ["--ndiv"], ["--ndiv", "x"], ["--ndiv", "70000"],
                                       ["--ndiv", "24", "--fast"], ["--ndiv", "-1"],
                                       ["--ndiv", "24", "--fds", "3"], ["--ndiv", "24", "--ofs-step-uv", "0"],
                                       ["--ndiv", "24", "--ofs-step-uv", "1.5"],
                                       ["--ndiv", "24", "--ofs-step-uv", "100001"],
                                       ["--ndiv", "24", "--ofs-step-uv"]])
def test_usage_error_sends_nothing(program, arguments):
    registers = RegisterFile(COLD)
    code, text = converse(program, registers, *arguments)
    assert code == CODES["USAGE"], text
    assert registers.requests == []


def test_descriptors_in_place_of_stdin(program, tmp_path):
    # a bad descriptor pair is a shim fault, not a hang
    done = subprocess.run([str(program), "--ndiv", "24", "--fds", "7,8"], capture_output=True,
                          text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    assert done.returncode == CODES["SHIM_FAULT"], done.stderr
    assert parse_report(done.stderr)["locks"] == []


def test_missing_compiler(tmp_path):
    with pytest.raises(BringupError, match="not on PATH"):
        bringup.build(tmp_path, compiler="nocc-luazi")


def test_broken_source(tmp_path):
    sources = tmp_path / "src"
    sources.mkdir()
    (sources / "main.c").write_text("int main(void) { int unused; return 0; }\n")
    with pytest.raises(BringupError, match="did not build"):
        bringup.build(tmp_path / "out", sources=sources)


@pytest.mark.parametrize("line", ["R 5", "R 16\n", "W 1\n", "W 1 70000\n", "T 0\n", "T 99999999\n",
                                  "X 1\n", "R  5\n", "r 5\n"])
def test_garbled_requests_are_refused(line):
    with pytest.raises(BringupError):
        parse_request(line)


def test_requests_parse():
    assert parse_request("R 5\n") == ("read", 5)
    assert parse_request("W 1 24\n") == ("write", 1, 24)
    assert parse_request("T 64\n") == ("wait", 64)


# ---------------------------------------------------------------- pump offset from OFS
@pytest.mark.parametrize("code, step_mv, offset_mv", [(128, 1.5, 0.0), (138, 1.5, 15.0), (118, 1.88, -18.8),
                                                      (0, 1.07, -136.96), (255, 1.0, 127.0)])
def test_pump_offset_known_answer(code, step_mv, offset_mv):
    assert bringup.pump_offset_mv(code, step_mv) == pytest.approx(offset_mv, abs=1e-9)


@pytest.mark.parametrize("code, step_mv", [(256, 1.5), (-1, 1.5), (130.0, 1.5), (True, 1.5), ("130", 1.5),
                                           (130, 0.0), (130, -1.5), (130, float("nan")), (130, None)])
def test_pump_offset_refuses_bad_input(code, step_mv):
    with pytest.raises(bringup.BringupError):
        bringup.pump_offset_mv(code, step_mv)


def test_garbled_offset_is_not_a_lock():
    line = ("luazi_bringup: locked at N = 24 after 9 polls: band 7, trim 8, c_M 1000, c_H 1060, "
            "ofs 140, pump offset 15.12 mV\n")
    assert parse_report(line)["locks"] == []
