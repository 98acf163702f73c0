# ----------------------------------------------------------------------
# test_margins.py  margins, sign changes and bad values files
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import margins  # noqa: E402
from margins import MarginsError  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name   = "lock_every_corner"
figure = "loop.phase_error_ps"
max    = 5
unit   = "ps"

[[spec]]
name   = "lock_start_error"
figure = "loop.start_error_ps"
min    = 20
unit   = "ps"

[[spec]]
name   = "band_overlap"
figure = "osc.overlap_pct"
min    = 20
unit   = "% of step"
at     = {temp = [0, 100]}

[[spec]]
name    = "rms_jitter_stretch"
figure  = "model.jitter_rms_ps"
max     = 3.0
unit    = "ps rms"
corners = ["tt"]
stretch = true
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name   = "output_duty_range"
figure = "duty.worst_pct"
min    = 45
max    = 55
unit   = "%"
"""

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def rows_of(project):
    corners, rows = margins.load_rows(project / "config.toml", project)
    return corners, {row.name: row for row in rows}


def values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ---------------------------------------------------------------- limits
def test_rows_come_from_the_include_and_the_config(project):
    corners, rows = rows_of(project)
    assert corners == ["tt", "ss"]
    assert list(rows) == ["lock_every_corner", "lock_start_error", "band_overlap",
                          "rms_jitter_stretch", "output_duty_range"]
    assert rows["output_duty_range"].low == 45 and rows["output_duty_range"].high == 55
    assert rows["rms_jitter_stretch"].corners == ["tt"]


def test_at_rows_expand_over_corners_and_temperatures(project):
    _, rows = rows_of(project)
    assert list(rows["band_overlap"].places()) == [
        ("tt", (("temp", 0.0),)), ("tt", (("temp", 100.0),)),
        ("ss", (("temp", 0.0),)), ("ss", (("temp", 100.0),))]


def test_the_real_configuration_reads():
    corners, rows = margins.load_rows(ROOT / "signoff/luazi_clock.toml", ROOT)
    named = {row.name: row for row in rows}
    assert corners == ["tt", "ss", "ff"]
    assert (named["charge_slope_product"].low, named["charge_slope_product"].high) == (273.3, 320.7)
    assert named["ref_spur"].high == -32 and named["ref_spur_stretch"].stretch


def test_a_row_without_limits_fails(project):
    (project / "config.toml").write_text(CONFIG + '\n[[spec]]\nname = "x"\nfigure = "duty.x"\nunit = "%"\n')
    with pytest.raises(MarginsError, match="neither min nor max"):
        rows_of(project)


def test_a_missing_include_fails(project):
    (project / "limits.toml").unlink()
    with pytest.raises(MarginsError, match="limits.toml"):
        rows_of(project)


# ---------------------------------------------------------------- margins
def test_margin_of_a_max_row(project):
    _, rows = rows_of(project)
    assert rows["lock_every_corner"].margin(1.25) == pytest.approx(3.75)
    assert rows["lock_every_corner"].margin(6.0) == pytest.approx(-1.0)


def test_margin_of_a_min_row(project):
    _, rows = rows_of(project)
    assert rows["lock_start_error"].margin(31.8) == pytest.approx(11.8)
    assert rows["lock_start_error"].margin(18.0) == pytest.approx(-2.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_side(project):
    _, rows = rows_of(project)
    duty = rows["output_duty_range"]
    assert duty.margin(51.0) == pytest.approx(4.0)
    assert duty.margin(46.5) == pytest.approx(1.5)
    assert duty.margin(56.0) == pytest.approx(-1.0)
    assert duty.margin(44.0) == pytest.approx(-1.0)


def test_two_sided_margin_is_the_same_both_ways_about_the_middle(project):
    _, rows = rows_of(project)
    duty = rows["output_duty_range"]
    assert duty.margin(53.0) == pytest.approx(duty.margin(47.0)) == pytest.approx(2.0)


# ---------------------------------------------------------------- wire lines
def wire(project, before, after):
    corners, rows = margins.load_rows(project / "config.toml", project)
    nominal = margins.read_run("nominal", values(project / "n.csv", before), rows)
    doubled = margins.read_run("doubled", values(project / "d.csv", after), rows)
    return {(line[0], line[1]): line for line in margins.wire_lines(rows, corners, [nominal], [doubled])}


def test_wire_line_gives_both_margins_and_the_change(project):
    lines = wire(project, ["lock_every_corner,tt,1.0,ps,schematic"],
                 ["lock_every_corner,tt,1.5,ps,schematic"])
    line = lines[("lock_every_corner", "tt")]
    assert line[5:10] == ["1", "4", "1.5", "3.5", "0.5 (+50.0%)"]
    assert "moved over 2%" in line[10]


def test_a_margin_turning_negative_is_caught(project):
    lines = wire(project, ["lock_every_corner,tt,4.9,ps,schematic", "lock_start_error,tt,20.5,ps,schematic"],
                 ["lock_every_corner,tt,5.2,ps,schematic", "lock_start_error,tt,19.5,ps,schematic"])
    assert "met, then missed" in lines[("lock_every_corner", "tt")][10]
    assert "met, then missed" in lines[("lock_start_error", "tt")][10]


def test_a_margin_turning_positive_is_caught(project):
    lines = wire(project, ["lock_every_corner,tt,5.2,ps,schematic"], ["lock_every_corner,tt,4.9,ps,schematic"])
    assert "missed, then met" in lines[("lock_every_corner", "tt")][10]


def test_a_two_sided_row_missed_on_its_low_side_is_caught(project):
    lines = wire(project, ["output_duty_range,tt,45.5,%,schematic"], ["output_duty_range,tt,44.5,%,schematic"])
    line = lines[("output_duty_range", "tt")]
    assert line[6] == "0.5" and line[8] == "-0.5"
    assert "met, then missed" in line[10]


def test_rows_with_no_line_say_no_figure(project):
    lines = wire(project, ["lock_every_corner,tt,1.0,ps,schematic"], [])
    assert lines[("lock_every_corner", "tt")][7] == "no figure"
    assert lines[("lock_every_corner", "ss")][5] == "no figure"
    assert lines[("band_overlap", "ss temp=100")][5] == "no figure"


def test_temperatures_written_either_way_are_one_place(project):
    lines = wire(project, ["band_overlap,ss temp=0,80.0,% of step,schematic"],
                 ["band_overlap,ss temp=0.0,70.0,% of step,schematic"])
    line = lines[("band_overlap", "ss temp=0")]
    assert line[5] == "80" and line[7] == "70"


def test_stretch_rows_are_marked(project):
    lines = wire(project, ["rms_jitter_stretch,tt,3.5,ps rms,schematic"],
                 ["rms_jitter_stretch,tt,3.6,ps rms,schematic"])
    assert "stretch" in lines[("rms_jitter_stretch", "tt")][10]


# ---------------------------------------------------------------- crossings
def test_crossing_lines_judge_each_row(project):
    _, rows = margins.load_rows(project / "config.toml", project)
    run = margins.read_run("cold", values(project / "c.csv", [
        "band_overlap,ss temp=0.0,18.0,% of step,schematic",
        "output_duty_range,ss temp=0.0,50.5,%,schematic"]), rows)
    lines = margins.crossing_lines(rows, ["osc", "duty", "model"], run)
    results = {(line[1], line[2]): line[7] for line in lines}
    assert results[("band_overlap", "ss temp=0")] == "missed"
    assert results[("output_duty_range", "ss temp=0")] == "met"
    assert results[("rms_jitter_stretch", "")] == "no figure, row given at tt only"


def test_a_crossing_row_with_no_line_at_its_own_corner_has_no_figure(project):
    _, rows = margins.load_rows(project / "config.toml", project)
    run = margins.read_run("cold", values(project / "c.csv", ["band_overlap,tt temp=0.0,50.0,% of step,schematic"]),
                           rows)
    results = {line[1]: line[7] for line in margins.crossing_lines(rows, ["duty", "model"], run)}
    assert results == {"output_duty_range": "no figure", "rms_jitter_stretch": "no figure"}


def test_a_bench_that_feeds_no_row_fails(project):
    _, rows = margins.load_rows(project / "config.toml", project)
    run = margins.read_run("cold", values(project / "c.csv", []), rows)
    with pytest.raises(MarginsError, match="nokit"):
        margins.crossing_lines(rows, ["nokit"], run)


# ---------------------------------------------------------------- bad values files
def test_a_missing_values_file_fails(project):
    with pytest.raises(MarginsError, match="no such values file"):
        margins.read_values(project / "absent.csv")


def test_an_unparsed_value_fails_with_its_line(project):
    path = values(project / "v.csv", ["lock_every_corner,tt,1.0,ps,schematic",
                                      "lock_every_corner,ss,1.2.5,ps,schematic"])
    with pytest.raises(MarginsError, match=r"line 3: value '1\.2\.5'"):
        margins.read_values(path)


def test_a_short_line_fails(project):
    path = values(project / "v.csv", ["lock_every_corner,tt"])
    with pytest.raises(MarginsError, match="line 2"):
        margins.read_values(path)


def test_a_garbled_where_fails(project):
    path = values(project / "v.csv", ["band_overlap,ss temp=cold,80.0,% of step,schematic"])
    with pytest.raises(MarginsError, match="not a number"):
        margins.read_values(path)


def test_a_line_given_twice_fails(project):
    path = values(project / "v.csv", ["lock_every_corner,tt,1.0,ps,schematic",
                                      "lock_every_corner,tt,1.1,ps,schematic"])
    with pytest.raises(MarginsError, match="given twice"):
        margins.read_values(path)


def test_missing_columns_fail(project):
    path = project / "v.csv"
    path.write_text("row,value\nlock_every_corner,1.0\n")
    with pytest.raises(MarginsError, match="columns"):
        margins.read_values(path)


def test_a_wrong_unit_fails(project):
    _, rows = margins.load_rows(project / "config.toml", project)
    path = values(project / "v.csv", ["lock_every_corner,tt,1.0,ns,schematic"])
    with pytest.raises(MarginsError, match="'ns'"):
        margins.read_run("x", path, rows)


def test_an_unknown_row_fails(project):
    _, rows = margins.load_rows(project / "config.toml", project)
    path = values(project / "v.csv", ["phase_margin,tt,60,deg,schematic"])
    with pytest.raises(MarginsError, match="phase_margin"):
        margins.read_run("x", path, rows)


def test_an_empty_value_is_read_as_none_and_printed_blank(project):
    path = values(project / "v.csv", ["lock_every_corner,tt,,ps,schematic"])
    assert margins.read_values(path)[("lock_every_corner", ("tt", ()))] == (None, "ps")
    lines = wire(project, ["lock_every_corner,tt,,ps,schematic"], ["lock_every_corner,tt,1.0,ps,schematic"])
    assert lines[("lock_every_corner", "tt")][5:9] == ["blank value", "", "1", "4"]


# ---------------------------------------------------------------- command line
def arguments(project, nominal, doubled, out):
    return ["--config", str(project / "config.toml"), "--root", str(project),
            "--nominal", "ci-run", str(nominal), "--doubled", "wire-run", str(doubled),
            "--crossing", "ss_cold", "cold-run", str(doubled), "--out", str(out)]


def test_main_writes_the_document(project):
    nominal = values(project / "n.csv", ["lock_every_corner,tt,1.0,ps,schematic"])
    doubled = values(project / "d.csv", ["lock_every_corner,tt,1.1,ps,schematic"])
    out = project / "wire_loads.rst"
    assert margins.main(arguments(project, nominal, doubled, out)) == 0
    text = out.read_text()
    assert "Generated by scripts/margins.py" in text.splitlines()[3]
    assert f"run ci-run: {nominal}" in text and f"run wire-run: {doubled}" in text
    assert "Nominal ci-run" in text and "Doubled wire-run" in text


def test_main_fails_on_a_missing_file_and_keeps_the_old_document(project, capsys):
    doubled = values(project / "d.csv", ["lock_every_corner,tt,1.1,ps,schematic"])
    out = project / "wire_loads.rst"
    out.write_text("old\n")
    assert margins.main(arguments(project, project / "absent.csv", doubled, out)) == 1
    assert "absent.csv" in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_main_fails_on_a_garbled_line(project, capsys):
    nominal = values(project / "n.csv", ["lock_every_corner,tt,fast,ps,schematic"])
    doubled = values(project / "d.csv", ["lock_every_corner,tt,1.1,ps,schematic"])
    out = project / "wire_loads.rst"
    assert margins.main(arguments(project, nominal, doubled, out)) == 1
    assert "'fast'" in capsys.readouterr().err
    assert not out.exists()
