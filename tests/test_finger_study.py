# ============================================================================
#  test_finger_study.py  --  finger-width study of the rectifier
# ============================================================================

import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rectifier" / "finger_study.py"

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("finger_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SCHEMATIC = """** sch_path: blocks/rectifier/rectifier.sch
.subckt rectifier OP ON OUT VSS
XM3 OP ON OUT OUT sg13_lv_pmos w=2u l=0.13u ng=2 m=16
XM1 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=8
XC1 OUT VSS cap_cmim w=8.9e-6 l=8.9e-6 m=16
.ends
"""
COUNTS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 8}


# ----------------------------------------------------------------------------
#  Variant sources
# ----------------------------------------------------------------------------

def test_units_file_gets_the_width():
    text = study.units_text(study.UNITS.read_text(), 2.0)
    assert "finger_width_um  = 2\n" in text
    assert text.replace("finger_width_um  = 2\n", "finger_width_um  = 1.0\n") == study.UNITS.read_text()


def test_units_file_keeps_the_hv_widths():
    text = study.units_text(study.UNITS.read_text(), 2.0)
    assert text.count("finger_width_um  = 2\n") == 1
    for width in ("8.0", "2.0", "0.3"):
        assert f"finger_width_um  = {width}\n" in text


@pytest.mark.parametrize("text", ["[nmos_lv_unit]\nlength_um = 0.13\n",
                                  "[nmos_lv_unit]\nfinger_width_um = 1.0\nfinger_width_um = 1.0\n",
                                  "[nmos_lv_unit]\nlength_um = 0.13\n[pmos_hv_unit]\nfinger_width_um = 8.0\n"])
def test_units_file_without_one_width_fails(text):
    with pytest.raises(study.StudyError, match="exactly once"):
        study.units_text(text, 2.0)


def test_units_file_without_lv_table_fails():
    with pytest.raises(study.StudyError, match="no \\[nmos_lv_unit\\] table"):
        study.units_text("[pmos_hv_unit]\nfinger_width_um = 8.0\n", 2.0)


@pytest.mark.parametrize("width", [0, -1.0])
def test_units_file_with_no_width_fails(width):
    with pytest.raises(study.StudyError, match="not positive"):
        study.units_text(study.UNITS.read_text(), width)


def test_schematic_resized():
    lines = study.schematic_text(SCHEMATIC, 4.0, COUNTS).splitlines()
    assert lines[2] == "XM3 OP ON OUT OUT sg13_lv_pmos w=4u l=0.13u ng=2 m=8"
    assert lines[3] == "XM1 OP ON VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=4"
    assert lines[4] == "XC1 OUT VSS cap_cmim w=8.9e-6 l=8.9e-6 m=16"


def test_schematic_without_pmos_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if "pmos" not in line)
    with pytest.raises(study.StudyError, match="lacks devices of sg13_lv_pmos"):
        study.schematic_text(text, 4.0, COUNTS)


def test_schematic_without_count_fails():
    with pytest.raises(study.StudyError, match="no m="):
        study.schematic_text(SCHEMATIC.replace(" m=8", ""), 4.0, COUNTS)

# ----------------------------------------------------------------------------
#  Results and choice
# ----------------------------------------------------------------------------


def result(width, corner, pce):
    return study.Result(width, corner, 450, pce, 1.0, 1.4, 5.5)


STUDY = [result(0.5, "tt", 24.0), result(0.5, "slow_hot", 21.0),
         result(1.0, "tt", 27.0), result(1.0, "slow_hot", 22.0),
         result(2.0, "tt", 26.0), result(2.0, "slow_hot", 23.0)]


@pytest.mark.parametrize("order", [STUDY, STUDY[::-1], STUDY[2:] + STUDY[:2]])
def test_best_worst_corner_in_any_order(order):
    width, worst = study.chosen(order)
    assert width == 2.0
    assert worst == {0.5: 21.0, 1.0: 22.0, 2.0: 23.0}


@pytest.mark.parametrize("order", [[result(1.0, "tt", 25.0), result(0.5, "tt", 25.0)],
                                   [result(0.5, "tt", 25.0), result(1.0, "tt", 25.0)]])
def test_tie_goes_to_narrower_finger(order):
    assert study.chosen(order)[0] == 0.5


def test_empty_study_fails():
    with pytest.raises(study.StudyError, match="no variant"):
        study.chosen([])


def write_result(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    study.write_results(folder / "result.csv", rows)


def write_gates(folder, rows):
    (folder / "units").mkdir(parents=True, exist_ok=True)
    with open(folder / "units" / "gate.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["width_um", "kind", "model", "rg_ratio", "cg_ratio"])
        writer.writerows(rows)


def test_results_read_back(tmp_path):
    write_result(tmp_path, STUDY[:2])
    assert study.read_results(tmp_path / "result.csv") == STUDY[:2]


def test_missing_results_fail(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_results(tmp_path / "result.csv")


def test_results_lacking_a_corner_fail(tmp_path):
    write_result(tmp_path, STUDY[:1])
    with pytest.raises(study.StudyError, match="holds the corners tt, not tt, slow_hot"):
        study.read_results(tmp_path / "result.csv")


def test_garbled_results_fail(tmp_path):
    write_result(tmp_path, STUDY[:2])
    text = (tmp_path / "result.csv").read_text().replace("21.0", "twenty")
    (tmp_path / "result.csv").write_text(text)
    with pytest.raises(study.StudyError, match="garbled row"):
        study.read_results(tmp_path / "result.csv")


def test_points_of_a_retune_table(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("mode,corner,secondary_ph,pce_pct,pout_mw,vout_v,vox_max_v,drive_dbm,runs,in_window,chosen\n"
                    "standard,tt,450,27.5,0.99,0.995,1.43,5.5,2,1,1\n")
    point = study.read_points(path)[0]
    assert (point.secondary_ph, point.pce_pct, point.runs) == (450, 27.5, 2)
    path.write_text(path.read_text().replace("27.5", "x"))
    with pytest.raises(study.StudyError, match="garbled row"):
        study.read_points(path)
    path.write_text("mode,corner\n")
    with pytest.raises(study.StudyError, match="holds no point"):
        study.read_points(path)


@pytest.mark.parametrize("rows", [[(1, "nmos", "rf", 1.0, 1.6), (1, "nmos", "rf", 0.9, 1.0)],
                                  [(1, "nmos", "rf", 0.9, 1.0), (1, "nmos", "rf", 1.0, 1.6)]])
def test_model_verdict_in_any_order(tmp_path, rows):
    write_gates(tmp_path, rows + [(1, "nmos", "signoff", 0.8, 1.2)])
    verdicts = study.models_within(study.read_gates(tmp_path / "units" / "gate.csv"))
    assert verdicts["rf"] == (0.9, 1.6, False)
    assert verdicts["signoff"] == (0.8, 1.2, True)


def test_garbled_gate_table_fails(tmp_path):
    write_gates(tmp_path, [(1, "nmos", "rf", "nan?", 1.0)])
    with pytest.raises(study.StudyError, match="garbled row"):
        study.read_gates(tmp_path / "units" / "gate.csv")


def test_report_of_two_variants(tmp_path, capsys):
    for width in (1.0, 2.0):
        folder = tmp_path / study.variant(width)
        write_result(folder, [row for row in STUDY if row.width_um == width])
        write_gates(folder, [(width, "nmos", "signoff", 0.9, 1.1), (width, "nmos", "rf", 1.0, 1.6)])
    assert study.main(["report", str(tmp_path), "--widths", "1,2"]) == 0
    out = capsys.readouterr().out
    assert "model rf: worst rg ratio 1.000, worst cg ratio 1.600, outside 0.67 to 1.5 at one width or more" in out
    assert out.splitlines()[-1] == "chosen finger width: 2 um"
    assert "model signoff: worst rg ratio 0.900, worst cg ratio 1.100, within 0.67 to 1.5 at every width" in out


def test_report_with_a_missing_variant_fails(tmp_path, capsys):
    folder = tmp_path / study.variant(1.0)
    write_result(folder, STUDY[2:4])
    write_gates(folder, [(1.0, "nmos", "signoff", 0.9, 1.1)])
    assert study.main(["report", str(tmp_path), "--widths", "1,2"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_variant_names():
    assert [study.variant(width) for width in study.WIDTHS] == ["w0.5", "w1", "w2", "w4"]


def test_variant_names_with_pair_widths():
    assert study.variant(1.0, 12.0, 24.0) == "w1_n12_p24"
    assert study.variant(2.0, None, 40.0) == "w2_p40"


def test_report_draws_the_plot(tmp_path, capsys):
    for width in (1.0, 2.0):
        folder = tmp_path / study.variant(width)
        write_result(folder, [row for row in STUDY if row.width_um == width])
        write_gates(folder, [(width, "nmos", "signoff", 0.9, 1.1)])
    picture = tmp_path / "pce.png"
    assert study.main(["report", str(tmp_path), "--widths", "1,2", "--plot", str(picture), "--commit", "abc"]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_gates_of_a_variant_not_built_fail(tmp_path, capsys):
    assert study.main(["gates", "2", str(tmp_path)]) == 1
    assert "holds no units.toml" in capsys.readouterr().err


@pytest.mark.parametrize("sweep", ["450,850", "450,850,50,5", "450,eight,50"])
def test_garbled_sweep_fails(tmp_path, capsys, sweep):
    assert study.main(["run", "1", str(tmp_path), "--sweep", sweep]) == 1
    assert "sweep" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_empty_results_fail(tmp_path):
    (tmp_path / "result.csv").write_text(",".join(study.COLUMNS) + "\n")
    with pytest.raises(study.StudyError, match="holds no result"):
        study.read_results(tmp_path / "result.csv")

# ----------------------------------------------------------------------------
#  Tuning of one variant on a fake runner
# ----------------------------------------------------------------------------


def fake_runs(table, calls):
    """A stand-in for the study's commands that writes retune's tables from pce by secondary."""
    def run(command, environment=None):
        calls.append(command)
        folder = Path(command[command.index("--define") + 6])
        folder.mkdir(parents=True, exist_ok=True)
        if "--secondary" in command:
            value = int(command[command.index("--secondary") + 1].rstrip("p"))
            corners = command[command.index("--corners") + 1].split(",")
            rows = [(corner, value, table[value] - 2) for corner in corners]
            name = "figures.csv"
        else:
            first, last, step = (int(command[command.index(flag) + 1]) for flag in ("--first", "--last", "--step"))
            rows = [("tt", value, table[value]) for value in range(first, last + 1, step)]
            name = "sweep.csv"
        with open(folder / name, "w") as handle:
            handle.write("mode,corner,secondary_ph,pce_pct,pout_mw,vout_v,vox_max_v,drive_dbm,runs\n")
            for corner, value, pce in rows:
                handle.write(f"standard,{corner},{value},{pce},1.0,1.0,1.5,5.0,2\n")
    return run


def test_tune_sweeps_either_side_of_the_coarse_peak(tmp_path, monkeypatch):
    table = {250: 20.0, 275: 23.0, 300: 24.0, 325: 25.0, 350: 22.0}
    calls = []
    monkeypatch.setattr(study, "run", fake_runs(table, calls))
    results = study.tune(1.0, tmp_path, 1, (250, 350, 50))
    fine = calls[1]
    assert [fine[fine.index(flag) + 1] for flag in ("--first", "--last", "--step")] == ["275", "325", "50"]
    assert [(result.corner, result.secondary_ph, result.pce_pct) for result in results] == \
        [("tt", 325, 25.0), ("slow_hot", 325, 23.0)]
    assert study.read_results(tmp_path / "result.csv") == results


@pytest.mark.parametrize("table", [{250: 26.0, 300: 24.0, 350: 22.0}, {250: 20.0, 300: 22.0, 350: 24.0}])
def test_tune_refuses_a_peak_at_the_sweep_edge(tmp_path, monkeypatch, table):
    monkeypatch.setattr(study, "run", fake_runs(table, []))
    with pytest.raises(study.StudyError, match="peaks at its edge"):
        study.tune(1.0, tmp_path, 1, (250, 350, 50))
    assert not (tmp_path / "result.csv").exists()
