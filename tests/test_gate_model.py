# ============================================================================
#  test_gate_model.py  --  GatPoly resistance added to extracted netlists
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from geode_tiles import gate_model
from geode_tiles.gate_model import Finger, ModelError, finger_of, read_sheet, with_gate_resistors

CASES  = Path(__file__).resolve().parent / "cases"
UNIT   = CASES / "gate_unit_nmos.spice"
FINGER = Finger(width=1.0, length=0.13, run=0.2)
NMOS   = {"sg13_lv_nmos": FINGER}


# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------

def test_finger_by_hand():
    # hand figure
    assert FINGER.ohm(7.0) == pytest.approx(7.0 * (0.2 + 1.0 / 3) / 0.13, rel=1e-12)
    assert FINGER.ohm(7.0) == pytest.approx(28.718, abs=1e-3)


def test_library_unit_finger(tech):
    finger = finger_of(tech.templates["nmos_lv_unit"].geometry)
    assert (finger.width, finger.length, finger.run) == (1.0, 0.13, 0.2)


def test_sheet_from_kit():
    assert read_sheet(os.environ["PDK_ROOT"]) == 7.0


@pytest.mark.parametrize("text, message", [
    ("CONDUCTOR Metal1 {THICKNESS=0.4 RPSQ=0.1}\n", "no RPSQ for GatPoly"),
    ("CONDUCTOR GatPoly {THICKNESS=0.16 RPSQ=seven}\n", "'seven'"),
    ("CONDUCTOR GatPoly {THICKNESS=0.16 RPSQ=0}\n", "not positive"),
])
def test_garbled_sheet_fails(tmp_path, text, message):
    path = tmp_path / gate_model.ITF
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_sheet(tmp_path)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_sheet(tmp_path)

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def test_each_finger_gets_its_resistor():
    text, count = with_gate_resistors(UNIT.read_text(), NMOS, 7.0)
    assert count == 2
    devices = [line for line in text.splitlines() if line.startswith("X")]
    gates = [line.split()[2] for line in devices]
    assert gates == ["G__label1xt0__poly1", "G__label1xt0__poly2"]
    resistors = [line.split() for line in text.splitlines() if line.startswith("Rpoly")]
    assert [(name, first, second) for name, first, second, _ in resistors] == [
        ("Rpoly1", "G__label1xt0__poly1", "G__label1xt0"), ("Rpoly2", "G__label1xt0__poly2", "G__label1xt0")]
    assert all(float(value) == pytest.approx(28.7179, abs=1e-4) for *_, value in resistors)

    # resistors before .ends, rest untouched
    lines = text.splitlines()
    assert lines[-1] == ".ends tile_nmos_unit" and lines[-3].startswith("Rpoly1")
    untouched = [line for line in UNIT.read_text().splitlines() if not line.startswith("X")]
    assert [line for line in lines if not line.startswith(("X", "Rpoly"))] == untouched


def test_other_model_left_alone():
    text, count = with_gate_resistors(UNIT.read_text(), {"sg13_lv_pmos": FINGER, **NMOS}, 7.0)
    assert count == 2
    with pytest.raises(ModelError, match="no device of sg13_lv_pmos"):
        with_gate_resistors(UNIT.read_text(), {"sg13_lv_pmos": FINGER}, 7.0)


@pytest.mark.parametrize("edit, message", [
    (("w=1u l=0.13u pre", "w=2u l=0.13u pre"), "not one 1.0/0.13 um finger"),
    (("w=1u l=0.13u pre", "w=1u l=0.15u pre"), "not one 1.0/0.13 um finger"),
    (("w=1u l=0.13u pre", "w=1u l=0.13u ng=2 pre"), "more than one finger"),
    (("w=1u l=0.13u pre", "w=1u l=0.13u m=2 pre"), "more than one finger"),
    (("w=1u l=0.13u pre", "l=0.13u pre"), "no w or l"),
    (("w=1u l=0.13u pre", "w=1x l=0.13u pre"), "cannot read the size '1x'"),
    (("w=1u l=0.13u pre", "w=1u l=0.13u wide pre"), "cannot read the parameters"),
    ((".ends tile_nmos_unit", ""), "outside any .subckt"),
])
def test_garbled_device_fails(edit, message):
    text = UNIT.read_text().replace(*edit)
    with pytest.raises(ModelError, match=re.escape(message)):
        with_gate_resistors(text, NMOS, 7.0)


@pytest.mark.parametrize("line, model", [
    ("X0 D G S VSS sg13_lv_nmos w=1u l=0.13u", "sg13_lv_nmos"),
    ("XM3 OP ON OUT OUT SG13_LV_PMOS w=2u l=0.13u ng=2 m=10", "SG13_LV_PMOS"),
    ("X1 D G S W sg13_lv_pmos", "sg13_lv_pmos"),
])
def test_lv_device_lines(line, model):
    assert gate_model.LV_DEVICE.match(line)[6] == model


@pytest.mark.parametrize("line", [
    "XC1 OUT VSS cap_cmim w=8.9e-6 l=8.9e-6 m=16",
    "X0 D G S VSS sg13_lv_nmos_rf w=1u",
    "X0 D G S sg13_lv_nmos w=1u",
    "M0 D G S VSS sg13_lv_nmos w=1u",
])
def test_other_lines_are_no_lv_device(line):
    assert not gate_model.LV_DEVICE.match(line)


def test_lv_device_ends_with_its_line():
    assert not gate_model.LV_DEVICE.search("X0 D G S VSS\nsg13_lv_nmos w=1u\n")
    assert gate_model.LV_DEVICE.sub("+", "X0 D G S VSS sg13_lv_nmos w=1u\n* next\n") == "+\n* next\n"


def test_command_writes_netlist(tmp_path, capsys):
    target = tmp_path / "model" / "unit.spice"
    assert gate_model.main([str(UNIT), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* unit.spice: written by geode_tiles.gate_model")
    assert text.count("Rpoly") == 2
    assert "2 fingers at 7.0 Ohm per square" in capsys.readouterr().out


def test_command_with_missing_source(tmp_path, capsys):
    assert gate_model.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert gate_model.main([str(UNIT), str(tmp_path / "out.spice")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
