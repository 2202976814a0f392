# ============================================================================
#  test_retune.py  --  rectifier sweep and corner crossings on a fake runner
# ============================================================================

import csv
import importlib.util
import itertools
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rectifier" / "retune.py"

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("retune", SCRIPT)
retune = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retune)


# ----------------------------------------------------------------------------
#  Fake signoff sim
# ----------------------------------------------------------------------------

def output(corner="tt", pce=30.0, pout=1.0, line=None, rows=None):
    """signoff sim's text for one corner, in the form it prints."""
    line = line or (f"pce_pct={pce:.5g}, pout_mw={pout:.5g}, vout_v=0.99, vox_max_v=1.4, "
                    f"drive_dbm=5.2, runs=3")
    rows = rows or [f"row pce_24ghz, {'met' if pce >= 20 else 'missed'} on the schematic: {pce} % at {corner}",
                    f"row pout_24ghz, {'met' if 0.98 <= pout <= 1.02 else 'missed'} on the schematic: "
                    f"{pout} mW at {corner}",
                    f"row oxide_24ghz, met on the schematic: 1.4 V at {corner}"]
    return "\n".join([f"pce24 {corner}: {line}", *rows, "Not a sign-off."]) + "\n"


class Fake:
    """A runner that answers each secondary from a table of (pce, pout)."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, mode, secondary, corner, folder):
        self.calls.append((mode, secondary, corner, Path(folder).name))
        pce, pout = self.table[retune.picohenries(secondary)]
        status = 0 if pce >= 20 and 0.98 <= pout <= 1.02 else 1
        return status, output(corner, pce, pout)


def point(secondary, pce, pout=1.0):
    return retune.Point("rf", "tt", secondary, pce, pout, 1.0, 1.4, 5.0, 2)


def answer(status, text):
    return lambda mode, secondary, corner, folder: (status, text)


# ----------------------------------------------------------------------------
#  Choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_best_point_in_any_order(order):
    points = [point(350, 23.9), point(400, 24.1), point(450, 23.5)]
    assert retune.best([points[index] for index in order]).secondary_ph == 400


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tie_goes_to_smaller_secondary(order):
    points = [point(400, 24.0), point(425, 24.0)]
    assert retune.best([points[index] for index in order]).secondary_ph == 400


@pytest.mark.parametrize("pout", [0.97999, 1.02001])
def test_point_past_window_never_chosen(pout):
    points = [point(400, 24.0), point(425, 30.0, pout)]
    assert retune.best(points).secondary_ph == 400
    assert retune.best(points[::-1]).secondary_ph == 400


@pytest.mark.parametrize("pout", [0.98, 1.02])
def test_window_edges_inside(pout):
    assert retune.best([point(400, 24.0), point(425, 30.0, pout)]).secondary_ph == 425


def test_empty_sweep_fails():
    with pytest.raises(retune.RetuneError, match="no point"):
        retune.best([])


def test_sweep_outside_window_fails():
    with pytest.raises(retune.RetuneError, match="no point of the sweep"):
        retune.best([point(400, 24.0, 0.97), point(425, 30.0, 1.03)])


@pytest.mark.parametrize("first, last, step", [(300, 275, 25), (300, 800, 0), (0, 800, 25)])
def test_empty_grid_fails(first, last, step):
    with pytest.raises(retune.RetuneError, match="no sweep"):
        retune.grid(first, last, step)


def test_grid_ends_on_last():
    assert retune.grid(300, 800, 25)[::20] == [300, 800]
    assert len(retune.grid(300, 800, 25)) == 21

# ----------------------------------------------------------------------------
#  Reading a run
# ----------------------------------------------------------------------------


def test_figures_read():
    found = retune.measure("rf", 400, "tt", "sim", answer(0, output(pce=24.118, pout=0.98531)))
    assert (found.pce_pct, found.pout_mw, found.secondary_ph, found.runs) == (24.118, 0.98531, 400, 3)


@pytest.mark.parametrize("name", retune.FIGURES)
def test_missing_figure_fails(name):
    line = ", ".join(pair for pair in output().splitlines()[0].split(": ", 1)[1].split(", ")
                     if not pair.startswith(name + "="))
    with pytest.raises(retune.RetuneError, match=f"no {name}"):
        retune.measure("rf", 400, "tt", "sim", answer(0, output(line=line)))


@pytest.mark.parametrize("line, message", [
    ("pce_pct=24.1x, pout_mw=1.0, vout_v=1, vox_max_v=1.4, drive_dbm=5, runs=2", "not a number"),
    ("pce_pct=nan, pout_mw=1.0, vout_v=1, vox_max_v=1.4, drive_dbm=5, runs=2",   "not a finite number"),
    ("pce_pct=24.1, pout_mw=, vout_v=1, vox_max_v=1.4, drive_dbm=5, runs=2",     "not a number"),
    ("pce_pct 24.1, pout_mw=1.0, vout_v=1, vox_max_v=1.4, drive_dbm=5, runs=2",  "among the figures"),
])
def test_garbled_figure_fails(line, message):
    with pytest.raises(retune.RetuneError, match=message):
        retune.measure("rf", 400, "tt", "sim", answer(0, output(line=line)))


def test_figures_of_other_corner_fail():
    with pytest.raises(retune.RetuneError, match="0 figure lines"):
        retune.measure("rf", 400, "tt", "sim", answer(0, output(corner="slow_hot")))


def test_no_output_fails():
    with pytest.raises(retune.RetuneError, match="0 figure lines"):
        retune.measure("rf", 400, "tt", "sim", answer(0, ""))

# ----------------------------------------------------------------------------
#  Exit status
# ----------------------------------------------------------------------------


def test_failed_command_fails():
    message = ("pce24 tt: the command of bench pce24 exited with 1: pce24: ngspice stopped with status 1\n"
               "row pce_24ghz, not measured: 1 of 1 runs gave no value\n"
               "row pout_24ghz, not measured: 1 of 1 runs gave no value\n"
               "row oxide_24ghz, not measured: 1 of 1 runs gave no value\n")
    with pytest.raises(retune.RetuneError, match="exited with 1"):
        retune.measure("rf", 400, "tt", "sim", answer(1, message))


@pytest.mark.parametrize("status", [2, -9])
def test_other_status_fails_with_figures(status):
    with pytest.raises(retune.RetuneError, match=f"exited with {status}"):
        retune.measure("rf", 400, "tt", "sim", answer(status, output()))


def test_status_one_with_every_row_met_fails():
    with pytest.raises(retune.RetuneError, match="exited with 1"):
        retune.measure("rf", 400, "tt", "sim", answer(1, output()))


def test_status_one_with_one_row_unmeasured_fails():
    text = output(pce=18.0).replace("row oxide_24ghz, met on", "row oxide_24ghz, not measured on")
    with pytest.raises(retune.RetuneError, match="exited with 1"):
        retune.measure("rf", 400, "tt", "sim", answer(1, text))


def test_missed_row_keeps_point():
    found = retune.measure("rf", 300, "tt", "sim", answer(1, output(pce=12.5, pout=0.99)))
    assert found.pce_pct == 12.5


def layout_rows(pce, corner="tt"):
    """The row lines as signoff sim prints them on an extracted netlist."""
    return [f"row pce_24ghz, {'met' if pce >= 20 else 'missed'}: {pce} % (at least 20) at {corner}",
            f"row pout_24ghz, met: 1.01 mW (at least 0.98, at most 1.02) at {corner}",
            f"row oxide_24ghz, met: 1.47 V (at most 1.65) at {corner}"]


def test_missed_row_on_layout_keeps_point():
    found = retune.measure("standard", 450, "slow_hot", "sim",
                           answer(1, output("slow_hot", pce=19.213, rows=layout_rows(19.213, "slow_hot"))))
    assert found.pce_pct == 19.213


def test_status_one_on_layout_with_every_row_met_fails():
    with pytest.raises(retune.RetuneError, match="exited with 1"):
        retune.measure("standard", 450, "tt", "sim", answer(1, output(pce=27.7, rows=layout_rows(27.7))))


def test_status_one_on_layout_with_row_unmeasured_fails():
    rows = layout_rows(19.2)
    rows[2] = "row oxide_24ghz, not measured: 1 of 1 runs gave no value"
    with pytest.raises(retune.RetuneError, match="exited with 1"):
        retune.measure("standard", 450, "tt", "sim", answer(1, output(pce=19.2, rows=rows)))


def test_runner_passes_layout_and_added(monkeypatch, tmp_path):
    monkeypatch.delenv("PCE24_ADDED", raising=False)
    seen = []
    monkeypatch.setattr(retune.subprocess, "run",
                        lambda command, env, **_: seen.append((command, env)) or
                        type("Done", (), {"returncode": 0, "stdout": ""})())
    retune.signoff_sim("standard", "450p", "tt", tmp_path, schematic=False, added="10f")
    retune.signoff_sim("rf", "400p", "tt", tmp_path)
    (layout, layout_env), (schematic, schematic_env) = seen
    assert "--schematic" not in layout and layout_env["PCE24_ADDED"] == "10f"
    assert "--schematic" in schematic and "PCE24_ADDED" not in schematic_env

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def test_sweep_writes_table_and_prints_choice(tmp_path, capsys):
    fake = Fake({300: (20.5, 0.99), 325: (31.0, 1.03), 350: (24.2, 1.01), 375: (23.0, 0.98)})
    assert retune.main([str(tmp_path), "--mode", "rf", "--last", "375"], runner=fake) == 0
    assert capsys.readouterr().out == "350p\n"
    assert [call[:3] for call in fake.calls] == [("rf", f"{value}p", "tt") for value in (300, 325, 350, 375)]
    assert len({call[3] for call in fake.calls}) == 4
    with open(tmp_path / "sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["chosen"] for row in rows] == ["0", "0", "1", "0"]
    assert [row["in_window"] for row in rows] == ["1", "0", "1", "1"]


def test_sweep_stops_on_failed_run(tmp_path, capsys):
    def runner(mode, secondary, corner, folder):
        return (1, "pce24 tt: the command of bench pce24 exited with 1\nrow pce_24ghz, not measured\n") \
            if secondary == "350p" else (0, output(corner))
    assert retune.main([str(tmp_path), "--last", "400"], runner=runner) == 1
    assert "350p" in capsys.readouterr().err
    assert not (tmp_path / "sweep.csv").exists()


def test_unknown_mode_fails(tmp_path):
    assert retune.main([str(tmp_path), "--mode", "nokit"], runner=Fake({})) == 1


@pytest.mark.parametrize("value", ["400", "0p", "4.5p", "400n"])
def test_garbled_secondary_fails(tmp_path, value):
    assert retune.main([str(tmp_path), "--secondary", value], runner=Fake({400: (24.0, 1.0)})) == 1


def test_secondary_at_corners(tmp_path, capsys):
    fake = Fake({425: (24.0, 1.0)})
    assert retune.main([str(tmp_path), "--mode", "rf", "--secondary", "425p", "--corners", "tt,slow_hot"],
                       runner=fake) == 0
    assert [call[:3] for call in fake.calls] == [("rf", "425p", "tt"), ("rf", "425p", "slow_hot")]
    with open(tmp_path / "figures.csv") as handle:
        assert [row["corner"] for row in csv.DictReader(handle)] == ["tt", "slow_hot"]


def test_runner_passes_bench_and_defines(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(retune.subprocess, "run",
                        lambda command, env, **_: seen.append(command) or
                        type("Done", (), {"returncode": 0, "stdout": ""})())
    retune.signoff_sim("standard", "75p", "tt", tmp_path, schematic=False, bench="pce60",
                       defines=["gds=build/finger/w2/gds", "model=build/finger/w2/model"])
    command = seen[0]
    assert command[2:4] == [retune.CONFIG, "pce60"]
    assert ["-D", "gds=build/finger/w2/gds"] == command[command.index("-D"):command.index("-D") + 2]
    assert command.count("-D") == 2


def test_figures_of_60ghz_bench_read():
    text = output().replace("pce24 tt:", "pce60 tt:")
    assert retune.read_figures(text, "tt", "pce60")["pce_pct"] == 30.0
    with pytest.raises(retune.RetuneError, match="0 figure lines for pce24"):
        retune.read_figures(text, "tt")


def test_sweep_of_60ghz_bench(tmp_path, capsys):
    def runner(mode, secondary, corner, folder):
        pce = {55: 15.0, 65: 18.0, 75: 17.0}[retune.picohenries(secondary)]
        return 1, output(corner, pce).replace("pce24 ", "pce60 ")
    assert retune.main([str(tmp_path), "--bench", "pce60", "--first", "55", "--last", "75", "--step", "10"],
                       runner=runner) == 0
    assert capsys.readouterr().out == "65p\n"

# ----------------------------------------------------------------------------
#  Corner crossings
# ----------------------------------------------------------------------------

CROSSINGS = "benches/rectifier/crossings.toml"


def sim_of(answers, seen):
    """A stand-in for subprocess.run that answers signoff sim by the corner it names."""
    def run(command, env, **_):
        seen.append(command)
        corner = command[command.index("--corner") + 1]
        status, text = answers[corner]
        return type("Done", (), {"returncode": status, "stdout": text})()
    return run


def test_runner_passes_config(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(retune.subprocess, "run", sim_of({"tt_wcs": (0, output("tt_wcs"))}, seen))
    retune.signoff_sim("standard", "725p", "tt_wcs", tmp_path, schematic=False, config=CROSSINGS)
    retune.signoff_sim("standard", "725p", "tt_wcs", tmp_path, schematic=False)
    assert [command[2] for command in seen] == [CROSSINGS, retune.CONFIG]


def test_crossings_keep_missed_row(monkeypatch, tmp_path):
    seen = []
    answers = {"slow_cold": (0, output("slow_cold", 27.5, rows=layout_rows(27.5, "slow_cold"))),
               "fast_hot":  (1, output("fast_hot", 19.9, rows=layout_rows(19.9, "fast_hot")))}
    monkeypatch.setattr(retune.subprocess, "run", sim_of(answers, seen))
    assert retune.main([str(tmp_path), "--config", CROSSINGS, "--layout", "--secondary", "725p",
                        "--corners", "slow_cold,fast_hot", "--jobs", "2"]) == 0
    assert all(command[2] == CROSSINGS and "--schematic" not in command for command in seen)
    assert sorted(Path(command[command.index("--out") + 1]).name for command in seen) == \
        ["sim_fast_hot", "sim_slow_cold"]
    with open(tmp_path / "figures.csv") as handle:
        rows = {row["corner"]: row for row in csv.DictReader(handle)}
    assert (rows["slow_cold"]["pce_pct"], rows["fast_hot"]["pce_pct"]) == ("27.5", "19.9")
    assert rows["fast_hot"]["secondary_ph"] == "725"


@pytest.mark.parametrize("line", [
    "pce_pct=27.5, pout_mw=1.0, vout_v=1, drive_dbm=5, runs=2",
    "pce_pct=27.5, pout_mw=1.0, vout_v=1, vox_max_v=inf, drive_dbm=5, runs=2",
])
def test_crossings_stop_on_garbled_figure(monkeypatch, tmp_path, capsys, line):
    answers = {"tt_wcs": (0, output("tt_wcs")), "tt_bcs": (0, output("tt_bcs", line=line))}
    monkeypatch.setattr(retune.subprocess, "run", sim_of(answers, []))
    assert retune.main([str(tmp_path), "--config", CROSSINGS, "--layout", "--secondary", "725p",
                        "--corners", "tt_wcs,tt_bcs"]) == 1
    assert "vox_max_v" in capsys.readouterr().err
    assert not (tmp_path / "figures.csv").exists()


def test_crossings_stop_on_unknown_corner(monkeypatch, tmp_path):
    refused = "SIGNOFF ERROR: there is no corner nocorner; there are tt, slow_hot, fast_cold\n"
    monkeypatch.setattr(retune.subprocess, "run", sim_of({"nocorner": (2, refused)}, []))
    assert retune.main([str(tmp_path), "--config", CROSSINGS, "--layout", "--secondary", "725p",
                        "--corners", "nocorner"]) == 1

# ----------------------------------------------------------------------------
#  Crossings configuration
# ----------------------------------------------------------------------------


def crossings():
    with open(ROOT / CROSSINGS, "rb") as handle:
        return tomllib.load(handle)


def test_crossings_take_whole_signoff_configuration():
    config = crossings()
    assert (config["include"], config["name"]) == ("signoff/rectifier.toml", "rectifier")


def test_crossings_cover_each_crossed_corner_once():
    found = sorted((corner["process"], corner["temp"], corner["res"], corner["cap"])
                   for corner in crossings()["corner"])
    assert found == sorted([("ss", -20, "wcs", "wcs"), ("ff", 85, "bcs", "bcs"), ("ss", 85, "bcs", "bcs"),
                            ("ff", -20, "wcs", "wcs"), ("tt", 27, "wcs", "wcs"), ("tt", 27, "bcs", "bcs")])


@pytest.mark.parametrize("corner", crossings()["corner"], ids=lambda corner: corner["name"])
def test_crossing_balun_follows_temperature(corner):
    quality = 12 / (1 + 0.0035 * (corner["temp"] - 27))
    assert corner["params"]["balun_k"] == 0.75
    assert corner["params"]["balun_q"] == pytest.approx(quality, abs=0.05)
    assert corner["vdd"] == 1.2
