# ----------------------------------------------------------------------
# test_margins_newer.py  later runs in place of older figures
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import margins  # noqa: E402
from test_margins import arguments, project, values  # noqa: E402,F401


def lines_with(project, nominal, doubled, newer_nominal=(), newer_doubled=()):
    corners, rows = margins.load_rows(project / "config.toml", project)
    runs = {}
    for label, lines in [("ci", nominal), ("wire", doubled), *newer_nominal, *newer_doubled]:
        runs[label] = margins.read_run(label, values(project / f"{label}.csv", lines), rows)
    newer_n = [runs[label] for label, _ in newer_nominal]
    newer_d = [runs[label] for label, _ in newer_doubled]
    table = margins.wire_lines(rows, corners, [runs["ci"]], [runs["wire"]], newer_n, newer_d)
    return {(line[0], line[1]): line for line in table}


def test_a_newer_run_takes_the_place_of_the_older_figure(project):
    lines = lines_with(project, ["lock_every_corner,tt,1.0,ps,schematic", "lock_every_corner,ss,2.0,ps,schematic"],
                       ["lock_every_corner,tt,6.0,ps,schematic", "lock_every_corner,ss,2.5,ps,schematic"],
                       newer_doubled=[("fix", ["lock_every_corner,tt,1.2,ps,schematic"])])
    tt = lines[("lock_every_corner", "tt")]
    assert tt[7:9] == ["1.2 (fix)", "3.8"]
    assert "missed" not in tt[10]
    assert lines[("lock_every_corner", "ss")][7] == "2.5"


def test_newer_runs_on_both_sides_in_either_order(project):
    older = ["lock_start_error,tt,30,ps,schematic"]
    first = lines_with(project, older, older,
                       newer_nominal=[("a", ["lock_start_error,tt,25,ps,schematic"]),
                                      ("b", ["lock_start_error,tt,35,ps,schematic"])],
                       newer_doubled=[("c", ["lock_start_error,tt,19,ps,schematic"])])
    line = first[("lock_start_error", "tt")]
    assert line[5] == "25 (a)" and line[7] == "19 (c)"
    assert "met, then missed" in line[10]
    second = lines_with(project, older, older,
                        newer_nominal=[("b", ["lock_start_error,tt,35,ps,schematic"]),
                                       ("a", ["lock_start_error,tt,25,ps,schematic"])])
    assert second[("lock_start_error", "tt")][5] == "35 (b)"


def test_main_lists_newer_runs_and_fails_on_a_missing_one(project, capsys):
    nominal = values(project / "n.csv", ["lock_every_corner,tt,1.0,ps,schematic"])
    doubled = values(project / "d.csv", ["lock_every_corner,tt,6.0,ps,schematic"])
    fixed = values(project / "f.csv", ["lock_every_corner,tt,1.1,ps,schematic"])
    out = project / "wire_loads.rst"
    base = arguments(project, nominal, doubled, out)
    assert margins.main(base + ["--newer-doubled", "fix-run", str(fixed)]) == 0
    text = out.read_text()
    assert f"run fix-run: {fixed}" in text and "doubled, newer" in text
    assert "1.1 (fix-run)" in text
    out.write_text("old\n")
    assert margins.main(base + ["--newer-doubled", "fix-run", str(project / "absent.csv")]) == 1
    assert "absent.csv" in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_a_newer_run_needs_a_label_of_its_own(project, capsys):
    nominal = values(project / "n.csv", ["lock_every_corner,tt,1.0,ps,schematic"])
    doubled = values(project / "d.csv", ["lock_every_corner,tt,6.0,ps,schematic"])
    out = project / "wire_loads.rst"
    assert margins.main(arguments(project, nominal, doubled, out) + ["--newer-doubled", "ci-run", str(doubled)]) == 1
    assert "label of its own" in capsys.readouterr().err
