# ============================================================================
#  test_operating.py  --  two-step DC solution of the amplifier benches
# ============================================================================

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "amplifier"))

import operating  # noqa: E402

NETLIST = """.subckt amplifier INP INN OUT VREF IREF RST VDD VSS
XCIN1 XP INP cap_cmim w=8.9e-6 l=8.9e-6
+ m=100
XMRN1 XN GPR MN MN sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Cpar XN 0 1f
xota XP XN OUT VREF IREF VDD VSS ota
.ends
"""


# ----------------------------------------------------------------------------
#  Netlist without capacitors
# ----------------------------------------------------------------------------

def test_capacitors_dropped_with_their_continuations():
    text, dropped = operating.without_capacitors(NETLIST)
    assert dropped == 2
    assert "cap_cmim" not in text and "Cpar" not in text and "m=100" not in text
    assert "XMRN1 XN GPR MN MN" in text and "xota XP XN" in text and text.startswith(".subckt")


def test_netlist_without_capacitors_refused(tmp_path):
    (tmp_path / "net.spice").write_text(".subckt amplifier A B\nXM1 A B A A sg13_hv_pmos\n.ends\n")
    corner = operating.Corner(tmp_path, "", tmp_path / "net.spice", 27.0, 3.3)
    with pytest.raises(operating.SolveError, match="no capacitor"):
        operating.solve(corner, "")


# ----------------------------------------------------------------------------
#  Raw file and figures
# ----------------------------------------------------------------------------

def test_raw_last_point():
    nodes = operating.read_raw(CASES / "amplifier_step_a_raw.txt")
    assert nodes["temp-sweep"] == 26.0 and nodes["v(out)"] == 1.650002 and nodes["i(vdd)"] == -3.96e-06


def test_raw_garbled(tmp_path):
    text = (CASES / "amplifier_step_a_raw.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("-3.96e-06")])
    with pytest.raises(operating.SolveError, match="do not fill"):
        operating.read_raw(cut)
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(operating.SolveError, match="no variables"):
        operating.read_raw(empty)
    word = tmp_path / "word.raw"
    word.write_text(text.replace("1.650002", "nan?"))
    with pytest.raises(operating.SolveError, match="no number"):
        operating.read_raw(word)


def test_raw_table_of_the_kind_asked(tmp_path):
    names, rows = operating.raw_table(CASES / "amplifier_step_a_raw.txt", "real")
    assert names[0] == "temp-sweep" and rows[-1][1] == 1.650002
    with pytest.raises(operating.SolveError, match="no complex variables"):
        operating.raw_table(CASES / "amplifier_step_a_raw.txt", "complex")

    # a complex value in a file that says real, and the other way round
    text = (CASES / "amplifier_step_a_raw.txt").read_text()
    mixed = tmp_path / "mixed.raw"
    mixed.write_text(text.replace("1.650002", "1.650002,0.0"))
    with pytest.raises(operating.SolveError, match="no real number"):
        operating.raw_table(mixed, "real")
    flipped = tmp_path / "flipped.raw"
    flipped.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(operating.SolveError, match="no complex number"):
        operating.raw_table(flipped, "complex")


def test_nodesets_leave_model_nodes_out():
    lines = operating.nodesets({"v(out)": 1.65, "v(n.xdut.xm1.nsg13_hv_pmos#di)": 2.1}).splitlines()
    assert lines == [".nodeset v(out)=1.65"]


def test_figures_skip_words():
    assert operating.figures("idd = 3.95\nname = word\nGain_dB = 40.0\n") == {"idd": 3.95, "gain_db": 40.0}


# ----------------------------------------------------------------------------
#  Corner
# ----------------------------------------------------------------------------

def environment(tmp_path, **changed):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "net.spice"), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
    values.update(changed)
    return {key: value for key, value in values.items() if value is not None}


def test_corner_from_environment(tmp_path):
    corner = operating.Corner.from_environment(environment(tmp_path, SIGNOFF_TEMP="-20"))
    assert corner.temp == -20.0 and corner.vdd == 3.3 and corner.header == ".temp 27\n"


def test_corner_missing_variable(tmp_path):
    with pytest.raises(operating.SolveError, match="SIGNOFF_NETLIST"):
        operating.Corner.from_environment(environment(tmp_path, SIGNOFF_NETLIST=None))


def test_corner_garbled_temperature(tmp_path):
    with pytest.raises(operating.SolveError, match="not a number"):
        operating.Corner.from_environment(environment(tmp_path, SIGNOFF_TEMP="hot"))


# ----------------------------------------------------------------------------
#  Runs, with a stand-in ngspice
# ----------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, log, status=0):
    """An ngspice on PATH that prints log and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("log", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: no such vector",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_run_refuses_a_run_without_a_solution(tmp_path, monkeypatch, log):
    stand_in(tmp_path, monkeypatch, f"Circuit: x\n{log}\nout = 1.0")
    with pytest.raises(operating.SolveError):
        operating.run_deck(tmp_path, "deck", "* deck\n.end\n")


def test_run_refuses_a_status(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "out = 1.0", status=1)
    with pytest.raises(operating.SolveError, match="status 1"):
        operating.run_deck(tmp_path, "deck", "* deck\n.end\n")


def test_run_clean(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "Circuit: x\nout = 1.0")
    assert operating.figures(operating.run_deck(tmp_path, "deck", "* deck\n.end\n")) == {"out": 1.0}


def test_step_b_refuses_stepping(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")
    (tmp_path / "net.spice").write_text(NETLIST)
    corner = operating.Corner(tmp_path, "", tmp_path / "net.spice", 27.0, 3.3)
    with pytest.raises(operating.SolveError, match="nodeset"):
        operating.analyse(corner, "", {"v(out)": 1.65}, "op")
