# ----------------------------------------------------------------------
# test_flow.py  slack and route readers of the flow bench
# ----------------------------------------------------------------------

import json

import pytest

from luazi import flow

UNITS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def path(group, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by {group})
Endpoint: b (rising edge-triggered flip-flop clocked by {group})
Path Group: {group}
Path Type: max

                                512.00   data required time
                               -534.23   data arrival time
-----------------------------------------------------------------------------
{slack:>38.2f}   slack ({verdict})

"""


def report(corner, *slacks, units=UNITS):
    return f"corner {corner}\n{units}" + "".join(
        path(f"group{index}", slack) for index, slack in enumerate(slacks))


# ---------------------------------------------------------------- timing
def test_known_report():
    corner, slacks = flow.path_slacks(report("slow", 319.87, -22.27, 859.29))
    assert corner == "slow"
    assert slacks == pytest.approx([0.31987, -0.02227, 0.85929])


def test_nanosecond_report_not_scaled():
    _, slacks = flow.path_slacks(report("fast", 1.25, units=" time 1ns\n"))
    assert slacks == pytest.approx([1.25])


def test_worst_of_unequal_corners_both_orders():
    worst, by_corner = flow.worst_slack({"slow": report("slow", 40.0, 25.0),
                                         "fast": report("fast", 90.0, 60.0)})
    assert worst == pytest.approx(0.025)
    assert by_corner == pytest.approx({"slow": 0.025, "fast": 0.060})
    worst, _ = flow.worst_slack({"slow": report("slow", 60.0, 90.0),
                                 "fast": report("fast", 25.0, 40.0)})
    assert worst == pytest.approx(0.025)


def test_negative_slack_kept_negative():
    worst, _ = flow.worst_slack({"slow": report("slow", 120.0, -22.27),
                                 "fast": report("fast", 5.0)})
    assert worst == pytest.approx(-0.02227)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack({"slow": report("slow", 40.0)})


def test_report_of_wrong_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.worst_slack({"slow": report("fast", 40.0), "fast": report("fast", 40.0)})


@pytest.mark.parametrize("text", [
    "",
    "corner slow\n" + UNITS + "No paths found.\n",
    "corner slow\n" + UNITS,
    report("slow", 40.0, units=""),
    report("slow", 40.0, units=" time 1fs\n"),
    report("slow", 40.0).replace("40.00   slack (MET)", "4O.00   slack (MET)"),
    report("slow", 40.0).replace("slack (MET)", "slack (VIOLATED)"),
    report("slow", -5.0).replace("slack (VIOLATED)", "slack (MET)"),
    report("slow", 40.0, 30.0).replace("30.00   slack (MET)", ""),
    report("slow", 40.0).replace("corner slow\n", ""),
], ids=["empty", "no paths", "no path", "no units", "odd unit", "garbled number",
        "verdict against sign", "negative marked met", "slack line lost", "no corner"])
def test_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.path_slacks(text)


def test_missing_report_file_fails(tmp_path):
    (tmp_path / "timing_slow_setup.rpt").write_text(report("slow", 40.0))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_worst_slack(tmp_path, "setup")


def test_report_files_read(tmp_path):
    (tmp_path / "timing_slow_hold.rpt").write_text(report("slow", 74.05, 56.31))
    (tmp_path / "timing_fast_hold.rpt").write_text(report("fast", 21.5, 30.0))
    worst, _ = flow.read_worst_slack(tmp_path, "hold")
    assert worst == pytest.approx(0.0215)


# ---------------------------------------------------------------- routing
DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.2, 4.3 ) on Layer M2
violation type: EOL
	srcs: net7
	bbox = ( 3.0, 8.1 ) - ( 3.1, 8.2 ) on Layer M3
"""


def metrics(errors=0, antenna=0):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 750,
                       flow.ROUTE_ERRORS: errors, flow.ANTENNA_NETS: antenna})


def test_clean_route():
    assert flow.route_violations(metrics(), "") == (0, 0)


def test_route_counts_errors_and_antenna_nets():
    assert flow.route_violations(metrics(2, 3), DRC_TWO) == (2, 3)


@pytest.mark.parametrize("text, drc", [
    ("", ""),
    ("{not json", ""),
    (json.dumps({flow.ROUTE_ERRORS: 0}), ""),
    (json.dumps({flow.ANTENNA_NETS: 0}), ""),
    (json.dumps({flow.ROUTE_ERRORS: "0", flow.ANTENNA_NETS: 0}), ""),
    (json.dumps({flow.ROUTE_ERRORS: -1, flow.ANTENNA_NETS: 0}), ""),
    (metrics(0), DRC_TWO),
    (metrics(2), ""),
], ids=["empty", "garbled", "no antenna", "no errors", "text count", "negative",
        "report lists more", "report lists fewer"])
def test_unreadable_route_fails(text, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, drc)


# ---------------------------------------------------------------- constraints
CHECK_BAD = """corner fast
Warning: There is 1 input port missing set_input_delay.
  pre
Warning: There are 2 unclocked register/latch pins.
  pre_counter.low[0]$_DFF_PN0_/CLK
  pre_counter.low[1]$_DFF_PN0_/CLK
end of check_setup
"""


def test_clean_check_setup():
    assert flow.constraint_warnings("corner slow\nend of check_setup\n") == []


def test_check_setup_warnings_listed():
    warnings = flow.constraint_warnings(CHECK_BAD)
    assert len(warnings) == 2
    assert "unclocked" in warnings[1]


@pytest.mark.parametrize("text", [
    "",
    "corner slow\n",
    "end of check_setup\n",
    "corner slow\nError: something else\nend of check_setup\n",
], ids=["empty", "cut short", "no corner", "unknown line"])
def test_unreadable_check_setup_fails(text):
    with pytest.raises(flow.FlowError):
        flow.constraint_warnings(text)


def test_sdc_warnings_picked_from_log():
    log = """[WARNING STA-1212] /lib/x.lib.gz line 14748, timing group from output port.
[WARNING STA-1551] /p/flow/constraint.sdc line 41, 'pre' is not a valid endpoint.
[INFO ODB-0227] LEF file: tech.lef
[ERROR STA-0567] /p/flow/constraint.sdc line 9, unknown command.
"""
    found = flow.sdc_warnings(log, "constraint.sdc")
    assert [line[:18] for line in found] == ["[WARNING STA-1551]", "[ERROR STA-0567] /"]
