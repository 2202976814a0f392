# ============================================================================
#  test_antenna.py  --  kit antenna deck runs and their reports
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from geode_tiles.antenna import RULES, AntennaError, check, main, read_report

CASES = Path(__file__).parent / "cases"

# the stand-in writes the case report where the kit's runner writes its own
STAND_IN = """\
import shutil, sys, time
from pathlib import Path
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
if "--antenna_only" not in sys.argv:
    sys.exit(3)
time.sleep({sleep})
if {report!r}:
    layout = Path(options["path"])
    shutil.copy({report!r}, Path(options["run_dir"]) / f"{{layout.stem}}_probe_antenna.lyrdb")
sys.exit({status})
"""


def case(name):
    return CASES / f"antenna_{name}.lyrdb"


def stand_in(tmp_path, report=None, status=0, sleep=0):
    path = tmp_path / "run_drc.py"
    path.write_text(STAND_IN.format(report=str(report) if report else "", status=status, sleep=sleep))
    return path


def probe(tmp_path, name="probe"):
    """A GDS whose one top cell is probe."""
    layout = db.Layout()
    top = layout.create_cell("probe")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 160))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------


def test_clean_report_passes():
    report = read_report(case("clean"), "probe")
    assert (report.rules, report.items, report.faults) == (list(RULES), 0, [])


def test_deck_has_thirty_one_rules():
    assert len(set(RULES)) == 31


def test_one_violation_fails():
    report = read_report(case("one"), "probe")
    assert report.items == 1
    assert report.faults == ["Ant.b_Metal2 violated in cell probe at (1.150, 0.750) um"]


@pytest.mark.parametrize("name", ["two", "two_reversed"])
def test_two_violations_both_named(name):
    report = read_report(case(name), "probe")
    assert report.items == 2
    assert sorted(report.faults) == ["Ant.a violated in cell probe_pair at (0.435, 0.000) um",
                                     "Ant.b_Metal2 violated in cell probe at (1.150, 0.750) um"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="the runner wrote no report absent.lyrdb"):
        read_report(tmp_path / "absent.lyrdb", "probe")


def test_garbled_report_fails():
    with pytest.raises(AntennaError, match="is not well-formed XML"):
        read_report(case("garbled"), "probe")


def test_other_format_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<netlist><net>OP</net></netlist>\n")
    with pytest.raises(AntennaError, match="is not a KLayout report database"):
        read_report(path, "probe")


def test_report_without_categories_fails():
    with pytest.raises(AntennaError, match="holds no categories"):
        read_report(case("no_categories"), "probe")


@pytest.mark.parametrize("name, missing, first", [("stopped", 15, "Ant.d_Via1"), ("density", 31, "Ant.a")])
def test_report_short_of_the_deck_fails(name, missing, first):
    faults = read_report(case(name), "probe").faults
    assert len(faults) == 1
    assert faults[0].startswith(f"report lacks {missing} of the kit deck's 31 antenna rules ({first}, ")


def test_report_of_another_cell_fails():
    assert read_report(case("other_top"), "probe").faults == ["report is of top cell probe_pair, not probe"]


def test_report_without_items_section_fails():
    assert read_report(case("no_items"), "probe").faults == ["report holds no items section"]

# ----------------------------------------------------------------------------
#  Run with a stand-in runner
# ----------------------------------------------------------------------------


def test_clean_run_passes(tmp_path):
    verdict = check(probe(tmp_path), stand_in(tmp_path, case("clean")), tmp_path / "runs")
    assert verdict.passed
    assert verdict.lines() == ["probe                PASS  31 rules, 0 violations"]


def test_runner_exit_fails(tmp_path):
    verdict = check(probe(tmp_path), stand_in(tmp_path, case("clean"), status=2), tmp_path / "runs")
    assert len(verdict.faults) == 1
    assert verdict.faults[0].startswith("the kit's runner exited with status 2, log ")


def test_violation_names_rule_and_exit(tmp_path):
    verdict = check(probe(tmp_path), stand_in(tmp_path, case("one"), status=1), tmp_path / "runs")
    assert verdict.faults[0].startswith("the kit's runner exited with status 1")
    assert verdict.faults[1:] == ["Ant.b_Metal2 violated in cell probe at (1.150, 0.750) um"]


def test_runner_without_report_fails(tmp_path):
    verdict = check(probe(tmp_path), stand_in(tmp_path), tmp_path / "runs")
    assert verdict.faults == ["the runner wrote no report probe_probe_antenna.lyrdb"]
    assert verdict.lines()[0] == "probe                FAIL  no report read"


def test_runner_time_out_fails(tmp_path):
    verdict = check(probe(tmp_path), stand_in(tmp_path, case("clean"), sleep=30), tmp_path / "runs", seconds=1)
    assert verdict.faults[0].startswith("the kit's runner did not finish within 1 s")


def test_earlier_report_is_not_read(tmp_path):
    layout, runs = probe(tmp_path), tmp_path / "runs"
    assert check(layout, stand_in(tmp_path, case("clean")), runs).passed
    verdict = check(layout, stand_in(tmp_path), runs)
    assert verdict.faults == ["the runner wrote no report probe_probe_antenna.lyrdb"]


def test_missing_layout_fails(tmp_path):
    verdict = check(tmp_path / "absent.gds", stand_in(tmp_path, case("clean")), tmp_path / "runs")
    assert verdict.faults == [f"{tmp_path / 'absent.gds'} does not exist"]

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def test_command_counts_layouts(tmp_path, capsys):
    layouts = [probe(tmp_path, "probe_a"), probe(tmp_path, "probe_b")]
    runner = stand_in(tmp_path, case("clean"))
    assert main([*map(str, layouts), "--runner", str(runner), "--out", str(tmp_path / "runs"), "--jobs", "2"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ANTENNA PASS: 2 of 2 layouts pass"


def test_command_fails_on_one_layout(tmp_path, capsys):
    layouts = [probe(tmp_path, "probe_a"), tmp_path / "absent.gds"]
    runner = stand_in(tmp_path, case("clean"))
    assert main([*map(str, layouts), "--runner", str(runner), "--out", str(tmp_path / "runs")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ANTENNA FAIL: 1 of 2 layouts pass"


def test_command_refuses_shared_names(tmp_path, capsys):
    (tmp_path / "other").mkdir()
    layouts = [probe(tmp_path), probe(tmp_path / "other")]
    assert main([*map(str, layouts), "--runner", str(stand_in(tmp_path)), "--out", str(tmp_path / "runs")]) == 1
    assert capsys.readouterr().out.strip() == "antenna: two layouts share a file name, and so a run folder"


def test_command_without_runner(tmp_path, capsys):
    assert main([str(probe(tmp_path)), "--runner", str(tmp_path / "absent.py")]) == 1
    assert capsys.readouterr().out.strip() == f"antenna: the runner {tmp_path / 'absent.py'} does not exist"


def test_command_without_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "geode_tiles.antenna", str(probe(tmp_path))],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert result.stdout.strip() == "antenna: PDK_ROOT is not set, so the kit cannot be found"

# ----------------------------------------------------------------------------
#  The kit's deck
# ----------------------------------------------------------------------------
# About 8 s a run. The planted copy carries 60 um2 of Metal2 on the gate
# of tile_nmos_unit, whose two fingers hold 0.26 um2 of gate, a ratio of
# about 231 against the deck's 200 without a diode.


def kit_runner():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


@pytest.mark.kit_deck
def test_kit_deck_passes_tile(tiles, tmp_path):
    verdict = check(tiles["tile_nmos_unit"].gds, kit_runner(), tmp_path / "runs")
    assert verdict.passed, verdict.lines()
    assert verdict.lines() == ["tile_nmos_unit       PASS  31 rules, 0 violations"]


@pytest.mark.kit_deck
def test_kit_deck_catches_planted_antenna(tiles, tmp_path):
    layout = tiles["tile_nmos_unit"].read()
    top = layout.top_cell()
    labels = top.shapes(layout.find_layer(8, 25)).each(db.Shapes.STexts)
    gate = next(shape.dtext.position() for shape in labels if shape.text_string == "G")
    top.shapes(layout.layer(19, 0)).insert(db.DBox(gate.x - 0.095, gate.y - 0.095, gate.x + 0.095, gate.y + 0.095))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(gate.x - 0.25, gate.y - 0.25, gate.x + 0.25, gate.y + 119.75))
    planted = tmp_path / "tile_nmos_unit.gds"
    layout.write(str(planted))

    verdict = check(planted, kit_runner(), tmp_path / "runs")
    assert not verdict.passed
    assert "Ant.b_Metal2 violated in cell tile_nmos_unit at (0.640, 0.750) um" in verdict.faults
    assert verdict.report.items == 12
