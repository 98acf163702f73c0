# ----------------------------------------------------------------------
# test_logic.py  parsers of the logic bench
# ----------------------------------------------------------------------

import json

import pytest

from luazi import logic

LINT_TWO = """%Warning-UNUSEDSIGNAL: rtl/a.sv:3:10: Signal is not used: 'x'
                     ... For warning description see https://verilator.org/warn/UNUSEDSIGNAL
%Warning-WIDTHTRUNC: rtl/b.sv:9:29: Bit extraction requires 3 bit index, not 4 bits.
%Error: Exiting due to 2 warning(s)
"""

RESULTS = """<testsuites>
  <testsuite name="all">
    <testcase classname="test_band" name="first" />
    <testcase classname="test_band" name="second"><failure message="wrong band" /></testcase>
    <testcase classname="test_band" name="third"><error message="crashed" /></testcase>
    <testcase classname="test_band" name="fourth" />
  </testsuite>
</testsuites>
"""


def stat_file(tmp_path, by_type, top="\\luazi_ctrl"):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {top: {
        "num_cells": sum(by_type.values()), "num_cells_by_type": by_type}}}))
    return path


# ---------------------------------------------------------------- lint
def test_lint_counts_each_warning():
    assert logic.count_lint_warnings(LINT_TWO) == 2


def test_lint_clean_report():
    assert logic.count_lint_warnings("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n") == 0


def test_lint_error_fails():
    with pytest.raises(logic.LogicError):
        logic.count_lint_warnings("%Error: rtl/a.sv:4:1: syntax error, unexpected endmodule\n")


def test_lint_error_beside_warnings_fails():
    with pytest.raises(logic.LogicError):
        logic.count_lint_warnings(LINT_TWO + "%Error: Cannot find file containing module: 'x'\n")


# ---------------------------------------------------------------- synthesis
def test_latches_counted_generic_and_mapped():
    by_type = {"$_DLATCH_P_": 2, "$_DLATCH_NN0_": 1, "$dlatch": 1, "DHLx1_ASAP7_75t_R": 3,
               "DLLx1_ASAP7_75t_R": 1, "DFFASRHQNx1_ASAP7_75t_R": 40, "$_DFF_PN0_": 7,
               "NAND2xp33_ASAP7_75t_R": 9}
    assert logic.count_latches(by_type) == 8


def test_no_latch_among_flops():
    assert logic.count_latches({"DFFHQNx1_ASAP7_75t_R": 5, "$_DFFE_PN0P_": 2}) == 0


def test_stat_read(tmp_path):
    cells, by_type = logic.read_stat(stat_file(tmp_path, {"INVx1_ASAP7_75t_R": 3,
                                                          "DHLx1_ASAP7_75t_R": 2}))
    assert cells == 5 and by_type["DHLx1_ASAP7_75t_R"] == 2


def test_stat_missing_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_stat(tmp_path / "absent.json")


def test_stat_garbled_fails(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text('{"modules": {"\\\\luazi_ctrl": {"num_cells": ')
    with pytest.raises(logic.LogicError):
        logic.read_stat(path)


def test_stat_other_top_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_stat(stat_file(tmp_path, {"INVx1_ASAP7_75t_R": 3}, top="\\other"))


# ---------------------------------------------------------------- printed figures
def test_figure_read():
    assert logic.parse_figure("samples = 620\nunknown_outputs = 3\n", "unknown_outputs") == 3


def test_figure_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure("samples = 620\n", "unknown_outputs")


def test_figure_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure("unknown_outputs = 0\nunknown_outputs = 4\n", "unknown_outputs")


def test_figure_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure("unknown_outputs = 3x\n", "unknown_outputs")


# ---------------------------------------------------------------- cocotb results
def test_results_counted(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    tests, failed = logic.count_results(path)
    assert tests == 4 and failed == ["second", "third"]


def test_results_empty_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all' /></testsuites>")
    with pytest.raises(logic.LogicError):
        logic.count_results(path)


def test_results_garbled_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(logic.LogicError):
        logic.count_results(path)


def test_results_missing_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.count_results(tmp_path / "absent.xml")


# ---------------------------------------------------------------- reset test
STUB = """
module luazi_ctrl (
    input  logic clk, input logic rst_n, input logic pre, input logic comp,
    input  logic [3:0] bus_addr, input logic [15:0] bus_wdata, input logic bus_write,
    output logic [15:0] bus_rdata, output logic en, output logic [3:0] band,
    output logic [3:0] trim, output logic hold, output logic [1:0] hsel,
    output logic fup, output logic fdn, output logic ssen, output logic locked,
    output logic [7:0] ofs, output logic cen, output logic nup, output logic ndn
);
    logic [3:0] stored;
    always_ff @(posedge clk) if (bus_write) stored <= bus_wdata[3:0];
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en <= 1'b0; else if (bus_write) en <= 1'b1;
    assign bus_rdata = {12'd0, bus_addr == 4'd2 ? stored : 4'd0};
    assign band = stored;
    assign trim = 4'd8;
    assign hold = 1'bz;
    assign hsel = 2'b00;
    assign {fup, fdn, ssen, locked} = 4'b0000;
    assign ofs = 8'd128;
    assign cen = 1'b0;
    assign nup = comp;
    assign ndn = 1'b0;
endmodule
"""


def test_reset_test_counts_unknown_bits(tmp_path):
    # band (4 bits), BAND's read-back (4 bits) and a floating hold: 9 bits, with nup
    # following comp, which the reset test drives
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)
    assert logic.reset_test(tmp_path, [stub]) == 9


def test_reset_test_of_the_design(tmp_path):
    assert logic.reset_test(tmp_path) == 0
