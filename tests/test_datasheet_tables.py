# ----------------------------------------------------------------------
# test_datasheet_tables.py  generated datasheet tables and bad runs
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables  # noqa: E402
from margins import MarginsError, load_rows  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
CONFIG = ["--config", str(ROOT / "signoff/luazi_clock.toml"), "--root", str(ROOT)]

DOCUMENT = """\
1. Performance
==============

Text before.

.. begin generated performance
old table
.. end generated performance

.. begin generated bandwidth
.. end generated bandwidth

.. begin generated jitter
.. end generated jitter

.. begin generated power
.. end generated power

.. begin generated cold_start
.. end generated cold_start

.. begin generated calibrate_cases
.. end generated calibrate_cases

Text between.

.. begin generated doubled
.. end generated doubled

.. begin generated crossing_loop
.. end generated crossing_loop

.. begin generated crossing_blocks
.. end generated crossing_blocks

.. begin generated pending
.. end generated pending

Text after.
"""


@pytest.fixture
def rows():
    return load_rows(ROOT / "signoff/luazi_clock.toml", ROOT)[1]


def write_log(folder, bench, place, figures):
    path = folder / "spec" / bench / place
    path.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def model_figures(base):
    """Bandwidth base + N/100 and peaking base/10 + N/1000, so that every cell is told apart."""
    figures = {}
    for ndiv in (20, 24, 28):
        figures.update({f"bw_n{ndiv}_mhz": base + ndiv / 100, f"peaking_n{ndiv}_db": base / 10 + ndiv / 1000,
                        f"band_n{ndiv}": ndiv - 13, f"trim_n{ndiv}": 5, f"kv_n{ndiv}_ghz_per_v": 4.5})
    figures.update(jitter_rms_ps=1.2, jitter_ring_rms_ps=1.05, jitter_resistor_rms_ps=0.34,
                   jitter_pump_rms_ps=0.14, jitter_reference_rms_ps=0.06, jitter_sampler_rms_ps=0.03,
                   ring_free_1mhz_dbc=-82.9, ring_free_10mhz_dbc=-106.0)
    return figures


def make_run(tmp_path, name="ci", values=(), bases=None, cold=None):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in values))
    bases = bases or {"tt": 10.0, "ss": 8.0, "ff": 12.0}
    for corner, base in bases.items():
        write_log(folder, "model", corner, model_figures(base))
        write_log(folder, "loop", corner, {"power_mw": base / 10})
        cold_figures = {}
        for ndiv in range(20, 29):
            cold_figures[f"cold_start_n{ndiv}_passed"] = 1
            cold_figures[f"cold_start_n{ndiv}_us"] = base / 2 + ndiv / 100
            cold_figures[f"cold_start_n{ndiv}_locked_us"] = base + ndiv / 100
        cold_figures.update(case_figures())
        cold_figures.update((cold or {}).get(corner, {}))
        write_log(folder, "calibrate", corner, {k: v for k, v in cold_figures.items() if v is not None})
    return folder


def cells(lines, first):
    """The cells of the list-table line that starts with FIRST."""
    start = lines.index(f"   * - {first}")
    out = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        out.append(line[7:])
    return out


# ---------------------------------------------------------------- tables
def test_performance_carries_each_figure_and_mark(tmp_path, rows):
    folder = make_run(tmp_path, values=["power,tt,0.955,mW,schematic", "cold_start,ff,13.33,µs,schematic",
                                        "cold_start,tt,6.64,µs,schematic", "ref_spur,ss,-38.25,dBc,schematic"])
    lines = tables.performance(rows, tables.Folder("run A", folder, rows))
    assert cells(lines, "power in lock at 6.0 GHz (mW)")[2:5] == ["0.95 ✓", "–", "–"]
    assert cells(lines, "cold start to ±5 ps, worst of N = 20 to 28 (µs)")[2:5] == ["6.64 ✓", "no figure ✗",
                                                                                     "13.33 ✗"]
    assert cells(lines, "reference spur at 6.0 GHz (dBc)")[3] == "−38.2 ✓"
    assert any("from run A." in line for line in lines)


def test_bandwidth_puts_each_n_and_corner_in_its_own_line(tmp_path, rows):
    folder = make_run(tmp_path, bases={"tt": 10.0, "ss": 6.5, "ff": 13.8})
    lines = tables.bandwidth(rows, tables.Folder("run A", folder, rows))
    body = [line[7:] for line in lines if line.startswith("     - ")]
    records = [lines[index:index + 8] for index, line in enumerate(lines) if line.startswith("   * - 2")]
    found = {(record[0][7:], record[2][7:]): (record[6][7:], record[7][7:]) for record in records}
    assert found[("20", "tt")] == ("10.20 ✓", "1.02 ✓")
    assert found[("28", "tt")] == ("10.28 ✓", "1.03 ✓")
    assert found[("24", "ss")] == ("6.74 ✗", "0.67 ✓")
    assert found[("28", "ff")] == ("14.08 ✗", "1.41 ✓")
    assert "5.00" in body and "7.00" in body


def test_peaking_over_its_limit_is_marked(tmp_path, rows):
    folder = make_run(tmp_path, bases={"tt": 10.0, "ss": 10.0, "ff": 15.0})
    lines = tables.bandwidth(rows, tables.Folder("run A", folder, rows))
    assert "     - 1.52 ✓" not in lines
    assert "     - 1.52 ✗" in lines


def test_jitter_keeps_each_source_apart(tmp_path, rows):
    folder = make_run(tmp_path)
    lines = tables.jitter(rows, tables.Folder("run A", folder, rows))
    assert cells(lines, "ring (thermal and flicker, ISF kicks and .noise)")[1] == "1.050"
    assert cells(lines, "filter resistor (4kTR)")[1] == "0.340"
    assert cells(lines, "total, the sources added in power")[1] == "1.200 ✓"
    assert any("estimate" in line for line in lines)


def test_power_is_marked_at_tt_alone(tmp_path, rows):
    folder = make_run(tmp_path, bases={"tt": 10.0, "ss": 250.0, "ff": 12.0})
    lines = tables.power(rows, tables.Folder("run A", folder, rows))
    assert cells(lines, "tt")[1] == "1.000 ✓"
    assert cells(lines, "ss")[1] == "25.000"


def test_cold_start_marks_the_limit_and_a_lock_never_asserted(tmp_path, rows):
    folder = make_run(tmp_path, bases={"tt": 10.0, "ss": 19.0, "ff": 12.0},
                      cold={"ff": {"cold_start_n23_locked_us": None}})
    lines = tables.cold_start(rows, tables.Folder("run A", folder, rows))
    assert cells(lines, "20")[1:7] == ["5.20 ✓", "10.20", "9.70 ✓", "19.20", "6.20 ✓", "12.20"]
    assert cells(lines, "28")[3] == "9.78 ✓"
    assert cells(lines, "23")[6] == "not asserted ✗"
    folder = make_run(tmp_path, name="slow", bases={"tt": 10.0, "ss": 20.2, "ff": 12.0})
    assert cells(tables.cold_start(rows, tables.Folder("B", folder, rows)), "20")[3] == "10.30 ✗"


def test_doubled_gives_the_change_with_its_sign(tmp_path, rows):
    nominal = make_run(tmp_path, "nominal", values=["bandwidth_low,tt,10.0,MHz,schematic",
                                                    "bandwidth_low,ss,8.0,MHz,schematic"])
    double = make_run(tmp_path, "double", values=["bandwidth_low,ss,8.8,MHz,schematic",
                                                  "bandwidth_low,tt,9.0,MHz,schematic",
                                                  "bandwidth_low,ff,6.9,MHz,schematic",
                                                  "trim_headroom_ss_r_nominal,tt rscale=1.0,4.0,codes,schematic"])
    lines = tables.doubled(rows, tables.Folder("N", nominal, rows), tables.Folder("D", double, rows))
    records = [line[7:] for line in lines if line.startswith("     - ")]
    assert records[:20] == ["Where", "Limit", "Nominal", "Doubled", "Change",
                            "tt", "≥ 7", "10.00", "9.00 ✓", "−10.0%",
                            "ss", "≥ 7", "8.00", "8.80 ✓", "+10.0%",
                            "ff", "≥ 7", "–", "6.90 ✗", "–"]
    assert "tt rscale=1" not in records
    assert cells(lines, "least trim headroom at ss with R nominal (codes), the project's own row")[1:] == [
        "ss rscale=1", "≥ 1", "–", "no figure ✗", "–"]


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_takes_the_worse_place_in_either_order(tmp_path, rows, order):
    lines = ["band_overlap,ss temp=0,80.0,% of step,schematic", "band_overlap,ss temp=100,18.0,% of step,schematic",
             "bandwidth_low,ss temp=0,9.0,MHz,schematic"]
    folder = make_run(tmp_path, values=lines[::order])
    out = tables.crossing_blocks(rows, [("ss cold", "make crossings", tables.Folder("x", folder, rows))])
    line = cells(out, "ss cold")
    assert "     - Least overlap (≥ 20 % of step)" in out
    assert line[2] == "no figure ✗"
    assert line[4] == "18.0 ✗"
    assert line[6] == "–"


def test_a_crossing_without_a_bench_prints_a_dash(tmp_path, rows):
    folder = make_run(tmp_path, values=["bandwidth_low,tt rscale=0.8,9.1,MHz,schematic",
                                        "bandwidth_high,tt rscale=0.8,14.2,MHz,schematic"])
    crossing = [("tt fast RC", "model only", tables.Folder("x", folder, rows))]
    assert cells(tables.crossing_loop(rows, crossing), "tt fast RC")[1:5] == ["model only", "9.10 ✓",
                                                                             "14.20 ✗", "no figure ✗"]
    assert cells(tables.crossing_blocks(rows, crossing), "tt fast RC")[2:] == ["–"] * 6


# ---------------------------------------------------------------- bad runs
def test_a_garbled_log_line_fails_with_its_line(tmp_path, rows):
    folder = make_run(tmp_path)
    path = folder / "spec" / "loop" / "ss" / "command.log"
    path.write_text("power_mw = 0.70\nWarning: timestep too small\n")
    with pytest.raises(MarginsError, match="line 2"):
        tables.power(rows, tables.Folder("A", folder, rows))


def test_a_figure_that_is_not_a_number_fails(tmp_path, rows):
    folder = make_run(tmp_path)
    (folder / "spec" / "loop" / "ff" / "command.log").write_text("power_mw = nan\n")
    with pytest.raises(MarginsError, match="not a finite number"):
        tables.power(rows, tables.Folder("A", folder, rows))


def test_a_missing_log_or_figure_fails(tmp_path, rows):
    folder = make_run(tmp_path)
    (folder / "spec" / "model" / "ss" / "command.log").unlink()
    with pytest.raises(MarginsError, match="no such command.log"):
        tables.bandwidth(rows, tables.Folder("A", folder, rows))
    write_log(folder, "model", "ss", {"bw_n20_mhz": 9.0})
    with pytest.raises(MarginsError, match="no figure peaking_n20_db"):
        tables.bandwidth(rows, tables.Folder("A", folder, rows))


def test_a_cold_start_log_without_its_case_fails(tmp_path, rows):
    folder = make_run(tmp_path, cold={"tt": {"cold_start_n21_locked_us": None, "cold_start_n21_passed": None}})
    with pytest.raises(MarginsError, match="no figure cold_start_n21_locked_us"):
        tables.cold_start(rows, tables.Folder("A", folder, rows))


def test_a_missing_or_garbled_values_file_fails(tmp_path, rows):
    folder = make_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(MarginsError, match="no such values file"):
        tables.performance(rows, tables.Folder("A", folder, rows))
    (folder / "spec" / "values.csv").write_text(HEADER + "power,tt,0.9 mW,mW,schematic\n")
    with pytest.raises(MarginsError, match="line 2"):
        tables.performance(rows, tables.Folder("A", folder, rows))


# ---------------------------------------------------------------- the document
def test_main_rewrites_only_the_blocks(tmp_path):
    folder = make_run(tmp_path, values=["power,tt,0.955,mW,schematic"])
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(DOCUMENT)
    assert tables.main([str(sheet), "--run", "run A", str(folder)] + CONFIG) == 0
    text = sheet.read_text()
    assert "old table" not in text
    assert "     - 0.95 ✓" in text
    for kept in ("Text before.\n\n.. begin generated performance\n\n.. Generated by",
                 "Text between.\n", ".. begin generated doubled\n.. end generated doubled\n", "Text after.\n"):
        assert kept in text
    assert tables.main([str(sheet), "--run", "run A", str(folder)] + CONFIG) == 0
    assert sheet.read_text() == text


@pytest.mark.parametrize("document,message", [
    (DOCUMENT.replace("generated power", "generated powers"), "unknown generated block"),
    (DOCUMENT.replace(".. end generated jitter\n", ""), "opens inside jitter"),
    (DOCUMENT.replace(".. end generated pending\n", ""), "never ended"),
    (DOCUMENT.replace(".. begin generated power\n.. end generated power\n", ""), "no generated block power"),
])
def test_a_bad_document_fails_and_is_left_alone(tmp_path, capsys, document, message):
    folder = make_run(tmp_path)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(document)
    assert tables.main([str(sheet), "--run", "run A", str(folder)] + CONFIG) == 1
    assert message in capsys.readouterr().err
    assert sheet.read_text() == document


def test_a_missing_run_folder_fails(tmp_path, capsys):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(DOCUMENT)
    assert tables.main([str(sheet), "--run", "run A", str(tmp_path / "absent")] + CONFIG) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert tables.main([str(sheet)] + CONFIG) == 1
    assert sheet.read_text() == DOCUMENT


# ---------------------------------------------------------------- pending list
PENDING = """\
# pending  open rows
luazi_clock:spec:bringup     the bring-up code is not built

# ---- parts
fault_logic                  planted logic fault caught by the logic bench
charge_product_crossings     326.3 mV (+9.9%) at ff, 100 C and 0.665 V
"""


def test_pending_copies_each_key_and_reason_in_order(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    lines = tables.pending(path)
    assert cells(lines, "``luazi_clock:spec:bringup``") == ["``luazi_clock:spec:bringup``",
                                                            "the bring-up code is not built"]
    keys = [line for line in lines if line.startswith("   * - ``")]
    assert keys == ["   * - ``luazi_clock:spec:bringup``", "   * - ``fault_logic``",
                    "   * - ``charge_product_crossings``"]
    assert cells(lines, "``charge_product_crossings``")[1] == "326.3 mV (+9.9%) at ff, 100 C and 0.665 V"


@pytest.mark.parametrize("text,message", [
    ("fault_logic\n", "line 1"),
    ("# only comments\n", "no open item"),
    ("fault_logic   not built\n", "three words"),
])
def test_a_garbled_or_empty_pending_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(MarginsError, match=message):
        tables.pending(path)
    with pytest.raises(MarginsError, match="no such pending list"):
        tables.pending(tmp_path / "absent")


# ---------------------------------------------------------------- calibrate cases
def case_figures(passed=1, reason=2):
    figures = {}
    for case, _, template in tables.CALIBRATE_CASES:
        figures[f"{case}_passed"] = passed
        for index, name in enumerate(tables.CASE_FIELD.findall(template)):
            figures[f"{case}_{name}"] = reason if name == "fail_reason" else 1.5 + index
    return figures


def test_calibrate_cases_print_figures_and_the_bench_verdict(tmp_path, rows):
    folder = make_run(tmp_path)
    write_log(folder, "calibrate", "tt", case_figures())
    write_log(folder, "calibrate", "ss", case_figures(reason=4))
    write_log(folder, "calibrate", "ff", case_figures(passed=0))
    lines = tables.calibrate_cases(rows, tables.Folder("A", folder, rows))
    line = cells(lines, "Oscillator gain under the trim's reach")
    assert line[1:] == ["FAIL 2 with Kv × 2.50 ✓", "FAIL 4 with Kv × 2.50 ✓", "FAIL 2 with Kv × 2.50 ✗"]
    assert cells(lines, "Frequency step of 200 MHz in LOCKED")[1] == "lost 1.50 µs, ±5 ps 2.50 µs, LOCKED 3.50 µs ✓"


def test_a_case_verdict_other_than_0_or_1_fails(tmp_path, rows):
    folder = make_run(tmp_path)
    for corner, passed in (("tt", 1), ("ss", 2), ("ff", 1)):
        write_log(folder, "calibrate", corner, case_figures(passed=passed))
    with pytest.raises(MarginsError, match="not 0 or 1"):
        tables.calibrate_cases(rows, tables.Folder("A", folder, rows))


def test_a_doubled_run_without_model_or_calibrate_rows_fails(tmp_path, rows):
    nominal = make_run(tmp_path, "nominal", values=["bandwidth_low,tt,10.0,MHz,schematic"])
    double = make_run(tmp_path, "double", values=["band_overlap,tt temp=0,80.0,% of step,schematic"])
    with pytest.raises(MarginsError, match="no row of the model or calibrate bench"):
        tables.doubled(rows, tables.Folder("N", nominal, rows), tables.Folder("D", double, rows))


def test_a_doubled_figure_missing_from_values_is_read_from_the_log(tmp_path, rows):
    nominal = make_run(tmp_path, "nominal", values=["rms_jitter,tt,1.12,ps rms,schematic"])
    double = make_run(tmp_path, "double", values=["bandwidth_low,tt,9.0,MHz,schematic"])
    lines = tables.doubled(rows, tables.Folder("N", nominal, rows), tables.Folder("D", double, rows))
    jitter = "integrated jitter, 10 kHz to 125 MHz at 6.0 GHz (ps rms, estimate)"
    assert cells(lines, jitter)[1:] == ["tt", "≤ 4", "1.12", "1.20 ✓ (command.log)", "+7.1%"]
    (double / "spec" / "model" / "tt" / "command.log").write_text("bw_n20_mhz = 9.0\n")
    lines = tables.doubled(rows, tables.Folder("N", nominal, rows), tables.Folder("D", double, rows))
    assert cells(lines, jitter)[4] == "no figure ✗"


def test_a_cell_that_opens_with_a_list_marker_is_escaped():
    lines = tables.list_table(["Key", "Reason"], [["a", "- 0.62 fC on the filter"], ["-0.6", ""]])
    assert "     - \\- 0.62 fC on the filter" in lines
    assert "   * - -0.6" in lines
    assert lines[-1] == "     - –"
