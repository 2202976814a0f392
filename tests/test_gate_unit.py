# ============================================================================
#  test_gate_unit.py  --  gate figures of one lv unit against hand figures
# ============================================================================

import importlib.util
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

from geode_tiles.gate_model import Finger, with_gate_resistors

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rectifier" / "gate_unit.py"
CASES  = ROOT / "tests" / "cases"
KIT    = Path(os.environ["PDK_ROOT"])

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("gate_unit", SCRIPT)
gate_unit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_unit)

EPSILON = 3.9 * 8.8541878128e-12
FINGER  = Finger(width=1.0, length=0.13, run=0.2)


def card(model):
    path = KIT / gate_unit.PARAMETERS
    return gate_unit.read_card(path.read_text(), model, path)


# ----------------------------------------------------------------------------
#  Model card
# ----------------------------------------------------------------------------

def test_nmos_card():
    nmos = card("sg13g2_lv_nmos_psp")
    assert nmos.oxide_f_m2 == pytest.approx(EPSILON / 2.2404e-9)
    assert nmos.overlap_m == pytest.approx(2.9423e-8 - 9e-9)
    assert nmos.rint_ohm_m2 == pytest.approx(1.3025e-11)
    assert nmos.charge_length(0.13e-6) == pytest.approx(0.13e-6 - 2 * 2.9423e-8 - 1.3721e-8 - 2e-8)


def test_pmos_charge_length_with_length_variation():
    pmos = card("sg13g2_lv_pmos_psp")
    variation = 9.695e-8 * (1 - 0.03438 / 0.13)
    assert pmos.drawn_length(0.13e-6) == pytest.approx(0.13e-6 + variation)
    assert pmos.charge_length(0.13e-6) == pytest.approx(0.13e-6 + variation - 2 * 2.5254e-8 - 9.5922e-8 - 3e-8)
    assert pmos.charge_length(0.13e-6) == pytest.approx(2.488e-8, rel=1e-3)


def test_card_without_key_fails():
    text = ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ toxo = 2e-9 toxovo = 2e-9 epsroxo = 3.9\n"
    with pytest.raises(gate_unit.UnitError, match="gives no lov"):
        gate_unit.read_card(text, "sg13g2_lv_nmos_psp", "card")


def test_unknown_model_fails():
    with pytest.raises(gate_unit.UnitError, match="no model nokit"):
        gate_unit.read_card("", "nokit", "card")


@pytest.mark.parametrize("text, names, value", [
    ("'2.9423e-08 -((1-pre_layout)*9e-09 )'", {"pre_layout": 0}, 2.0423e-8),
    ("2.2404e-09*sg13g2_lv_nmos_toxo", {"sg13g2_lv_nmos_toxo": 1.0}, 2.2404e-9),
    ("-1e-08", {}, -1e-8),
])
def test_expression(text, names, value):
    assert gate_unit.evaluate(text, names) == pytest.approx(value)


@pytest.mark.parametrize("text", ["ng<3 ? 1 : 0", "other*2", "__import__('os')", "2 **", "sqrt(4)"])
def test_garbled_expression_fails(text):
    with pytest.raises(gate_unit.UnitError):
        gate_unit.evaluate(text, {"ng": 1})


def test_tt_thickness_factors_are_one():
    path = KIT / gate_unit.CORNER
    factors = gate_unit.corner_factors(path.read_text(), path)
    assert len(factors) == 4 and set(factors.values()) == {1.0}
    with pytest.raises(gate_unit.UnitError, match="no section mos_tt"):
        gate_unit.corner_factors(".LIB mos_ss\n.ENDL mos_ss\n", path)

# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------

def test_wiring_capacitance_of_gate_net():
    # Cw0, Cw4, Cw5 and Cw6
    found = gate_unit.gate_wiring_ff((CASES / "gate_unit_nmos.spice").read_text(), "case")
    assert found == pytest.approx(0.05294 + 2 * 0.0436 + 0.29836)


def test_netlist_without_gate_capacitance_fails():
    text = "\n".join(line for line in (CASES / "gate_unit_nmos.spice").read_text().splitlines()
                     if not line.startswith("C"))
    with pytest.raises(gate_unit.UnitError, match="no capacitance on the gate net"):
        gate_unit.gate_wiring_ff(text, "case")
    with pytest.raises(gate_unit.UnitError, match="reads 'x'"):
        gate_unit.gate_wiring_ff(text + "\nCw9 G VSS x\n", "case")


def test_hand_figures_of_the_1um_nmos_unit():
    nmos = card("sg13g2_lv_nmos_psp")
    found = gate_unit.hand(nmos, FINGER, 2, 15.0, 7.0, 0.4385)

    # contacts, GatPoly and interface
    resistance = 15.0 / 2 + 7.0 * (0.2 + 1 / 3) / 0.13 / 2 + 1.3025e-11 / (2e-6 * 0.13e-6)
    assert found.rg_ohm == pytest.approx(resistance)
    assert found.rg_ohm == pytest.approx(71.96, abs=0.01)

    # oxide, overlaps and wiring
    oxide = EPSILON / 2.2404e-9
    channel = oxide * (2e-6 - 2e-8) * (0.13e-6 - 2 * 2.9423e-8 - 1.3721e-8 - 2e-8)
    overlaps = 2 * oxide * 2e-6 * (2.9423e-8 - 9e-9)
    assert found.cg_ff == pytest.approx((channel + overlaps) * 1e15 + 0.4385)
    assert found.cg_ff == pytest.approx(2.840, abs=0.001)

# ----------------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratios", [[0.9, 0.5, 1.2], [1.2, 0.5, 0.9], [0.5, 1.2, 0.9]])
def test_worst_ratio_in_any_order(ratios):
    assert gate_unit.worst(ratios) == 0.5


@pytest.mark.parametrize("ratios, expected", [([1.9, 0.6], 1.9), ([0.6, 1.9], 1.9),
                                               ([0.45, 2.0], 0.45), ([2.0, 0.45], 0.45)])
def test_worst_on_a_log_scale(ratios, expected):
    assert gate_unit.worst(ratios) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(gate_unit.UnitError):
        gate_unit.worst([])


@pytest.mark.parametrize("ratio, inside", [(0.669, False), (0.67, True), (1.5, True), (1.501, False),
                                           (0.5, False), (2.0, False)])
def test_band_edges(ratio, inside):
    assert gate_unit.within(ratio) is inside


@pytest.mark.parametrize("text, message", [
    ("", "lacks rg_ohm"),
    ("rg_ohm = 40\n", "lacks cg_ff"),
    ("rg_ohm = 40\ncg_ff = nan\n", "reads 'nan', which is not a finite number"),
    ("rg_ohm = -4\ncg_ff = 3\n", "no positive figure"),
    ("rg_ohm = 4x\ncg_ff = 3\n", "reads '4x', which is not a number"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(gate_unit.UnitError, match=message):
        gate_unit.figures_of(text, "log")


def test_rf_mode_marks_devices():
    text = (CASES / "gate_unit_nmos.spice").read_text()
    assert gate_unit.in_model(text, "rf").count("rfmode=1") == 2
    assert gate_unit.in_model(text, "magic") == text

# ----------------------------------------------------------------------------
#  Through ngspice
# ----------------------------------------------------------------------------


def unit_folder(tmp_path):
    """A variant folder with the library's units and the two case netlists as extracted units."""
    units = tmp_path / "units"
    units.mkdir()
    shutil.copy(ROOT / "geode_tiles" / "tech" / "units.toml", tmp_path / "units.toml")
    for kind in ("nmos", "pmos"):
        text = (CASES / f"gate_unit_{kind}.spice").read_text()
        (units / f"tile_{kind}_unit.spice").write_text(text)
        model = with_gate_resistors(text, {f"sg13_lv_{kind}": FINGER}, 7.0)[0]
        (units / f"tile_{kind}_unit.model.spice").write_text(model)
    return tmp_path


def test_command_on_case_units(tmp_path, capsys):
    folder = unit_folder(tmp_path)
    assert gate_unit.main([str(folder)]) == 0
    out = capsys.readouterr().out
    rows = {(line.split()[2], line.split()[3]): line for line in out.splitlines()}
    assert len(rows) == 6
    with open(folder / "units" / "gate.csv") as handle:
        table = {(row["kind"], row["model"]): row for row in __import__("csv").DictReader(handle)}

    # GatPoly added, capacitance kept
    for kind in ("nmos", "pmos"):
        magic, signoff = table[(kind, "magic")], table[(kind, "signoff")]
        assert float(signoff["rg_ohm"]) > float(magic["rg_ohm"]) + 5
        assert float(signoff["cg_ff"]) == pytest.approx(float(magic["cg_ff"]), rel=1e-3)
        assert gate_unit.within(float(signoff["rg_ratio"])) and gate_unit.within(float(signoff["cg_ratio"]))

    # RF mode's extra capacitance
    assert float(table[("nmos", "rf")]["cg_ratio"]) > 1.5


def test_command_without_model_netlist(tmp_path, capsys):
    folder = unit_folder(tmp_path)
    (folder / "units" / "tile_pmos_unit.model.spice").unlink()
    assert gate_unit.main([str(folder)]) == 1
    assert "cannot read the unit's netlist" in capsys.readouterr().err
    assert not (folder / "units" / "gate.csv").exists()


def test_pmos_interface_resistance_over_its_effective_length():
    # the PMOS card's length variation makes the effective gate 0.2013 um long
    pmos = card("sg13g2_lv_pmos_psp")
    found = gate_unit.hand(pmos, FINGER, 2, 0.0, 0.0, 0.0)
    assert found.rg_ohm == pytest.approx(1e-12 / (2e-6 * (0.13e-6 + 9.695e-8 * (1 - 0.03438 / 0.13))))
    assert found.rg_ohm == pytest.approx(2.48, abs=0.01)


def test_command_with_garbled_itf(tmp_path, monkeypatch, capsys):
    # kit files, garbled Cont resistance
    kit = tmp_path / "kit"
    for name in (gate_unit.PARAMETERS, gate_unit.CORNER):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).symlink_to(KIT / name)
    itf = kit / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
    itf.parent.mkdir(parents=True)
    itf.write_text("CONDUCTOR GatPoly {THICKNESS=0.16 RPSQ=7.0}\nVIA Cont {FROM=GatPoly TO=Metal1 RPV=fifteen}\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert gate_unit.main([str(unit_folder(tmp_path))]) == 1
    assert "gives Cont RPV as 'fifteen'" in capsys.readouterr().err
