# ----------------------------------------------------------------------
# test_results_table.py  worst picks and cells of the results table
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402
from margins import MarginsError, Row, load_rows, read_run  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def rows():
    return load_rows(ROOT / "signoff/luazi_clock.toml", ROOT)[1]


def run_of(tmp_path, rows, lines, name="v.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return read_run(name, path, rows)


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(f"| {start}"))


@pytest.mark.parametrize("order", [1, -1])
def test_osc_rows_take_the_worse_temperature_in_either_order(tmp_path, rows, order):
    lines = ["band_coverage_low,ss temp=0,2.0,GHz,schematic", "band_coverage_low,ss temp=100,4.5,GHz,schematic",
             "band_coverage_high,ss temp=0,7.9,GHz,schematic", "band_coverage_high,ss temp=100,7.2,GHz,schematic"]
    text = results_table.table(rows, run_of(tmp_path, rows, lines[::order]))
    assert line_of(text, "lowest").split(" | ")[3] == "4.50 ✓"
    assert line_of(text, "highest").split(" | ")[3] == "7.20 ✓"


@pytest.mark.parametrize("order", [1, -1])
def test_a_two_sided_row_takes_the_figure_nearer_a_limit(tmp_path, rows, order):
    # a duty row swept over temperature, so that one corner holds two figures
    duty = Row(name="output_duty_range", figure="duty.worst_pct", unit="%", low=45, high=55,
               corners=["tt"], at={"temp": [0, 100]})
    lines = ["output_duty_range,tt temp=0,53.5,%,schematic", "output_duty_range,tt temp=100,46.0,%,schematic"]
    run = run_of(tmp_path, rows, lines[::order])
    assert results_table.cell(duty, run, "tt", 1) == "46.0 ✓"


def test_spur_rows_sit_at_ss_alone_and_print_a_minus_sign(tmp_path, rows):
    run = run_of(tmp_path, rows, ["ref_spur,ss,-38.25,dBc,schematic"])
    cells = line_of(results_table.table(rows, run), "reference spur at").split(" | ")
    assert cells[2:5] == ["–", "−38.2 ✓", "–"]
    mismatch = line_of(results_table.table(rows, run), "reference spur, mean").split(" | ")
    assert mismatch[3] == "no figure ✗"


def test_the_doubled_figure_stands_beside_each_corner(tmp_path, rows):
    nominal = run_of(tmp_path, rows, ["power,tt,0.955,mW,schematic"], "n.csv")
    doubled = run_of(tmp_path, rows, ["power,tt,1.02,mW,schematic"], "d.csv")
    text = results_table.table(rows, nominal, doubled)
    assert text.splitlines()[0].startswith("| row | limit | tt | tt, doubled | ss | ss, doubled |")
    assert line_of(text, "power").split(" | ")[2:4] == ["0.95 ✓", "1.02 ✓"]


def test_an_empty_value_prints_no_value(tmp_path, rows):
    run = run_of(tmp_path, rows, ["power,tt,,mW,schematic"])
    assert line_of(results_table.table(rows, run), "power").split(" | ")[2] == "no value ✗"


def test_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "v.csv"
    path.write_text(HEADER + "power,tt,0.9 mW,mW,schematic\n")
    assert results_table.main([str(path), "--config", str(ROOT / "signoff/luazi_clock.toml"),
                               "--root", str(ROOT)]) == 1
    assert "line 2" in capsys.readouterr().err


def test_a_missing_file_fails(tmp_path, rows):
    with pytest.raises(MarginsError, match="no such values file"):
        read_run("x", tmp_path / "absent.csv", rows)


@pytest.mark.parametrize("value,mark", [(44.9, "✗"), (45.0, "✓"), (55.0, "✓"), (55.1, "✗")])
def test_a_figure_carries_its_met_or_missed_mark(tmp_path, rows, value, mark):
    duty = Row(name="output_duty_range", figure="duty.worst_pct", unit="%", low=45, high=55, corners=["tt"])
    run = run_of(tmp_path, rows, [f"output_duty_range,tt,{value},%,schematic"])
    assert results_table.cell(duty, run, "tt", 1) == f"{value:.1f} {mark}"


def test_a_missed_maximum_is_marked(tmp_path, rows):
    run = run_of(tmp_path, rows, ["cold_start,ff,13.33,µs,schematic", "cold_start,tt,6.64,µs,schematic"])
    cells = line_of(results_table.table(rows, run), "cold start").split(" | ")
    assert cells[2] == "6.64 ✓"
    assert cells[4] == "13.33 ✗"
