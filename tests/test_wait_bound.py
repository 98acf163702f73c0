# ----------------------------------------------------------------------
# test_wait_bound.py  bring-up wait bound against the RTL
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wait_bound  # noqa: E402
from wait_bound import BoundError  # noqa: E402

# ---------------------------------------------------------------- a small RTL
VALUES = {"TIMEOUT_BIAS": "10", "TIMEOUT_BAND": "20", "TIMEOUT_TRIM": "30", "TIMEOUT_TRACK": "40",
          "TIMEOUT_PHASE": "50", "RETURN_LIMIT": "2", "SEARCH_LIMIT": "2", "TRY_LIMIT": "0",
          "CLEAR_CYCLES": "100", "STATION_LIMIT": "4", "NUDGES": "1", "GAP_BITS": "1",
          "RETURN_CYCLES": "2", "HOLD_CYCLES": "4", "FAIL_TICKS": "1", "LOCK_WINDOWS": "0"}


def write_rtl(folder, values=VALUES, passed=None, child=None, extra=""):
    """luazi_ctrl with VALUES, passing PASSED (all by default) on to a sequencer that declares CHILD."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(values)
    passed = names if passed is None else passed
    child = names if child is None else child
    lines = [f"    parameter int {name:<14}= {value}" for name, value in values.items()]
    overrides = [f"        .{name:<14}({name})" for name in passed]
    (folder / "luazi_ctrl.sv").write_text(
        "// top\nmodule luazi_ctrl #(\n    parameter int GAIN_TARGET_RESET = 50,\n"
        + ",\n".join(lines) + extra + "\n) (\n    input logic clk\n);\n"
        + "    sequencer #(\n" + ",\n".join(overrides) + "\n    ) control (.clk (clk));\nendmodule\n")
    declared = [f"    parameter int {name} = 1" for name in child]
    (folder / "sequencer.sv").write_text(
        "module sequencer #(\n    parameter int BIAS_CYCLES = 100"
        + "".join(",\n" + line for line in declared) + "\n) (\n    input logic clk\n);\nendmodule\n")
    (folder / "sync2.sv").write_text("module sync2 (input logic clk);\nendmodule\n")
    return folder


def cycles_of(tmp_path, **changes):
    values = dict(VALUES, **{key: str(value) for key, value in changes.items()})
    return wait_bound.verdict_cycles(wait_bound.rtl_parameters(write_rtl(tmp_path / "rtl", values)))


# ---------------------------------------------------------------- known answers
def test_known_answer(tmp_path):
    # 11 once, then two searches of 21 + 31 and three passes of 41 + 51 + 100
    assert cycles_of(tmp_path) == 11 + 2 * (52 + 3 * 192) == 1267


def test_limits_each_count(tmp_path):
    assert cycles_of(tmp_path / "a", RETURN_LIMIT=1) == 11 + 2 * (52 + 2 * 192)
    assert cycles_of(tmp_path / "b", RETURN_LIMIT=0) == 11 + 2 * (52 + 192)
    assert cycles_of(tmp_path / "c", SEARCH_LIMIT=1) == 11 + 52 + 3 * 192
    assert cycles_of(tmp_path / "d", SEARCH_LIMIT=3) == 11 + 3 * (52 + 3 * 192)
    assert cycles_of(tmp_path / "e", CLEAR_CYCLES=200) == 11 + 2 * (52 + 3 * 292)


def test_roles_are_not_swapped(tmp_path):
    # a search time-out counts once a search, a tracking time-out once a pass
    assert cycles_of(tmp_path / "a", TIMEOUT_BAND=40, TIMEOUT_TRACK=20) == 11 + 2 * (72 + 3 * 172)
    assert cycles_of(tmp_path / "b", TIMEOUT_BAND=20, TIMEOUT_TRACK=40) == 1267
    assert cycles_of(tmp_path / "c", TIMEOUT_BIAS=1000) == 1267 + 990


def test_tries_repeat_each_pass(tmp_path):
    # every counted pass tracks and checks TRY_LIMIT + 1 codes, LOCKED once
    assert cycles_of(tmp_path / "a", TRY_LIMIT=1) == 11 + 2 * (52 + 3 * (2 * 92 + 100)) == 1819
    assert cycles_of(tmp_path / "b", TRY_LIMIT=2) == 11 + 2 * (52 + 3 * (3 * 92 + 100)) == 2371
    for value in (-1, 3):
        with pytest.raises(BoundError, match="TRY_LIMIT"):
            cycles_of(tmp_path / f"c{value}", TRY_LIMIT=value)


def test_check_cycles_known_answer():
    values = {"STATION_LIMIT": 2048, "NUDGES": 8, "GAP_BITS": 6, "RETURN_CYCLES": 16,
              "HOLD_CYCLES": 128, "FAIL_TICKS": 2, "LOCK_WINDOWS": 32}
    # 1 + 2048 + 8 x (63 + 144) + 2 x 32, and a pass then 33 windows
    assert wait_bound.check_cycles(values) == 3769
    assert wait_bound.phase_cycles(values) == 3769 - 64 + 33 * 32 == 4761
    assert wait_bound.check_cycles(dict(values, GAP_BITS=5)) == 3769 - 8 * 32
    assert wait_bound.check_cycles(dict(values, NUDGES=4)) == 3769 - 4 * 207


def test_phase_time_out_must_hold_the_check(tmp_path):
    # 1 + 4 + (1 + 2 + 4) from the small RTL, then one window: 44 cycles
    assert cycles_of(tmp_path / "a", TIMEOUT_PHASE=44) == 1267 - 6 * 6
    with pytest.raises(BoundError, match="TIMEOUT_PHASE = 43 is under the 44 cycles"):
        cycles_of(tmp_path / "b", TIMEOUT_PHASE=43)
    with pytest.raises(BoundError, match="TIMEOUT_PHASE = 50 is under the 51 cycles"):
        cycles_of(tmp_path / "c", GAP_BITS=2, NUDGES=2, STATION_LIMIT=0)


def test_polls_cover_the_cycles():
    assert wait_bound.polls(640) == 11
    assert wait_bound.polls(641) == 12
    assert wait_bound.polls(667) == 12
    assert wait_bound.polls(64, poll_cycles=32) == 3
    with pytest.raises(BoundError):
        wait_bound.polls(0)


def test_underscores_in_a_value(tmp_path):
    assert cycles_of(tmp_path, TIMEOUT_BIAS="1_000") == 1267 + 990


# ---------------------------------------------------------------- the committed header
def test_header_matches_the_rtl():
    header = ROOT / "sw" / "luazi_wait.h"
    assert header.read_text() == wait_bound.render(), \
        "sw/luazi_wait.h differs from the RTL's bound; rerun make wait-bound"
    assert wait_bound.main(["--check"]) == 0


def test_header_states_that_it_is_generated():
    lines = (ROOT / "sw" / "luazi_wait.h").read_text().splitlines()
    assert any("Generated by scripts/wait_bound.py" in line for line in lines[:6])


def test_check_fails_on_a_stale_header(tmp_path):
    rtl = write_rtl(tmp_path / "rtl")
    header = tmp_path / "luazi_wait.h"
    assert wait_bound.main(["--rtl", str(rtl), "--out", str(header)]) == 0
    assert "#define LUAZI_VERDICT_CYCLES 1267u" in header.read_text()
    assert "#define LUAZI_POLLS          21u" in header.read_text()
    assert wait_bound.main(["--rtl", str(rtl), "--out", str(header), "--check"]) == 0

    write_rtl(tmp_path / "rtl", dict(VALUES, TIMEOUT_TRACK="41"))
    assert wait_bound.main(["--rtl", str(rtl), "--out", str(header), "--check"]) == 1
    assert wait_bound.main(["--rtl", str(rtl), "--out", str(tmp_path / "none.h"), "--check"]) == 1


# ---------------------------------------------------------------- bad RTL
@pytest.mark.parametrize("name", sorted(VALUES))
def test_missing_parameter_fails(tmp_path, name):
    values = {key: value for key, value in VALUES.items() if key != name}
    rtl = write_rtl(tmp_path / "rtl", values, child=list(values))
    with pytest.raises(BoundError, match=f"lacks parameter {name}"):
        wait_bound.rtl_parameters(rtl)


@pytest.mark.parametrize("value", ["8192x", "'d8192", "(1 << 13)", "13'h1000", "", "-4"])
def test_garbled_value_fails(tmp_path, value):
    rtl = write_rtl(tmp_path / "rtl", dict(VALUES, TIMEOUT_TRACK=value))
    with pytest.raises(BoundError):
        wait_bound.rtl_parameters(rtl)


def test_unknown_time_out_fails(tmp_path):
    rtl = write_rtl(tmp_path / "rtl", dict(VALUES, TIMEOUT_CHECK="512"))
    with pytest.raises(BoundError, match="TIMEOUT_CHECK has no place"):
        wait_bound.rtl_parameters(rtl)


def test_parameter_not_passed_down_fails(tmp_path):
    passed = [name for name in VALUES if name != "RETURN_LIMIT"]
    rtl = write_rtl(tmp_path / "rtl", passed=passed)
    with pytest.raises(BoundError, match="does not pass RETURN_LIMIT down to sequencer"):
        wait_bound.rtl_parameters(rtl)


def test_time_out_only_below_the_top_fails(tmp_path):
    rtl = write_rtl(tmp_path / "rtl", child=[*VALUES, "TIMEOUT_CHECK"])
    with pytest.raises(BoundError, match="declares TIMEOUT_CHECK, which luazi_ctrl does not"):
        wait_bound.rtl_parameters(rtl)


def test_unparsed_parameter_line_fails(tmp_path):
    rtl = write_rtl(tmp_path / "rtl", extra=",\n    parameter int unsigned WIDE = 4")
    with pytest.raises(BoundError, match="not understood"):
        wait_bound.rtl_parameters(rtl)


def test_missing_top_fails(tmp_path):
    with pytest.raises(BoundError, match="luazi_ctrl.sv is missing"):
        wait_bound.rtl_parameters(tmp_path)
    assert wait_bound.main(["--rtl", str(tmp_path), "--out", str(tmp_path / "h"), "--check"]) == 1


@pytest.mark.parametrize("name, value", [("SEARCH_LIMIT", "0"), ("TIMEOUT_PHASE", "0"),
                                         ("CLEAR_CYCLES", "0")])
def test_zero_limits_fail(tmp_path, name, value):
    with pytest.raises(BoundError, match=name):
        cycles_of(tmp_path, **{name: value})
