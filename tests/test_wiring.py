# ============================================================================
#  test_wiring.py  --  hand checks of the rectifier's extracted wiring
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "rectifier"))

import wiring  # noqa: E402
from wiring import BAND, Check, WiringError, contacts_along, coupling, read_kit, read_network, \
    shared_resistance  # noqa: E402

DEVICE = "X1 OP__a ON__b VSS__c VSS sg13_lv_nmos w=1u l=0.13u\n"

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def ladder(first, second):
    """OP through 2 Ohm to a node that feeds two terminals through first and second."""
    return read_network(DEVICE + f"R1 OP OP__m 2\nR2 OP__m OP__t1 {first}\nR3 OP__m OP__t2 {second}\n", "ladder")


@pytest.mark.parametrize("first, second", [(4, 12), (12, 4)])
def test_shared_resistance_of_unequal_branches(first, second):
    network = ladder(first, second)
    assert shared_resistance(network, "OP", ["OP__t1", "OP__t2"]) == pytest.approx(2 + (4 + 12) / 4)


def test_single_terminal_takes_its_whole_path():
    assert shared_resistance(ladder(4, 12), "OP", ["OP__t2"]) == pytest.approx(14)


def test_terminal_off_network_fails():
    with pytest.raises(WiringError, match="lie off its resistor network"):
        shared_resistance(ladder(4, 12), "OP", ["OP__t9"])


def test_disconnected_network_fails():
    network = read_network(DEVICE + "R1 OP OP__m 2\nR2 OP__x OP__t1 4\n", "split")
    with pytest.raises(WiringError, match="not connected"):
        shared_resistance(network, "OP", ["OP__t1"])


def test_port_without_resistor_fails():
    with pytest.raises(WiringError, match="no resistor reaches the port ON"):
        shared_resistance(ladder(4, 12), "ON", ["ON__b"])


@pytest.mark.parametrize("line", ["R1 OP OP__m two\n", "C1 OP ON\n", "Q1 OP ON VSS npn\n"])
def test_garbled_line_fails(line):
    with pytest.raises(WiringError):
        read_network(DEVICE + line, "garbled")


def test_netlist_without_transistor_fails():
    with pytest.raises(WiringError, match="holds no lv transistor"):
        read_network("R1 OP OP__m 2\n", "empty")


def test_coupling_sums_both_orders():
    network = read_network(DEVICE + "C1 OP__a ON__b 2f\nC2 ON OP__c 3f\nC3 OP VSS 7f\n", "caps")
    assert coupling(network, "OP", "ON") == pytest.approx(5e-15)
    assert coupling(network, "ON", "OP") == pytest.approx(5e-15)

# ----------------------------------------------------------------------------
#  Band and hand figures
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ratio, passed", [(BAND[0] - 0.002, False), (BAND[0] + 0.002, True),
                                           (BAND[1] - 0.002, True), (BAND[1] + 0.002, False)])
def test_band_edges(ratio, passed):
    assert Check("x", ratio * 10.0, 10.0, "Ohm").passed is passed


def test_factor_of_two_fails_both_ways():
    assert not Check("x", 20.0, 10.0, "Ohm").passed
    assert not Check("x", 5.0, 10.0, "Ohm").passed


def test_contacts_along(tech):
    assert contacts_along(1.0, tech.rules) == 3
    assert contacts_along(0.3, tech.rules) == 1

# ----------------------------------------------------------------------------
#  Kit files
# ----------------------------------------------------------------------------


def fake_kit(root, drop=None):
    itf = Path(root) / wiring.ITF
    magic = Path(root) / wiring.MAGIC
    itf.parent.mkdir(parents=True)
    magic.parent.mkdir(parents=True)
    lines = ["VIA Cont { FROM=GatPoly TO=Metal1 AREA=0.0256 RPV=15.0 }",
             "VIA ContIntActiv { FROM=Activ TO=Metal1 AREA=0.0256 RPV=17.0 }",
             "VIA Via2 { FROM=Metal2 TO=Metal3 AREA=0.0361 RPV=9 }",
             "CONDUCTOR GatPoly { THICKNESS=0.160 RPSQ=7.0 }",
             "CONDUCTOR Metal3 { THICKNESS=0.490 RPSQ=0.088 }"]
    itf.write_text("\n".join(line for line in lines if not drop or drop not in line) + "\n")
    magic.write_text(" defaultsidewall    allm5 metal5 53.129 0.021\n defaultareacap     allm5 metal5 7.136\n"
                     " defaultperimeter   allm5 metal5 27.527\n")
    return root


def test_kit_read(tmp_path):
    kit = read_kit(fake_kit(tmp_path))
    assert (kit.contact_ohm, kit.via_ohm, kit.poly_sheet, kit.sidewall, kit.offset) == (15.0, 9.0, 7.0, 53.129, 0.021)


def test_kit_line_missing_fails(tmp_path):
    with pytest.raises(WiringError, match="gives no RPSQ for GatPoly"):
        read_kit(fake_kit(tmp_path, drop="CONDUCTOR GatPoly"))


def test_kit_garbled_value_fails(tmp_path):
    itf = fake_kit(tmp_path) / wiring.ITF
    itf.write_text(itf.read_text().replace("RPV=9", "RPV=nine"))
    with pytest.raises(WiringError, match="gives Via2 RPV as 'nine'"):
        read_kit(tmp_path)


def test_kit_files_missing_fail(tmp_path):
    with pytest.raises(WiringError, match="cannot read the kit's parasitic figures"):
        read_kit(tmp_path)

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "a.spice"), str(tmp_path / "b.spice"), "--extra", "10"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_zero_extra_length_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "a.spice"), str(tmp_path / "b.spice"), "--extra", "0"]) == 1
    assert "positive length" in capsys.readouterr().err


# ----------------------------------------------------------------------------
#  ON against OP
# ----------------------------------------------------------------------------

def pair_netlist(op_out, on_out, on_drain):
    """Both pairs on OP and ON, each terminal behind its own resistor; values in fF and Ohm."""
    return (
        "X1 OP__d1 ON__g1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
        "X2 ON__d2 OP__g2 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
        "X3 OP__d3 ON__g3 OUT OUT sg13_lv_pmos w=1u l=0.13u\n"
        "X4 ON__d4 OP__g4 OUT OUT sg13_lv_pmos w=1u l=0.13u\n"
        "R1 OP OP__d1 1\nR2 OP OP__g2 2\nR3 OP OP__d3 3\nR4 OP OP__g4 4\n"
        f"R5 ON ON__d2 {on_drain}\nR6 ON ON__g1 2\nR7 ON ON__d4 3\nR8 ON ON__g3 4\n"
        f"C1 OP__d1 OUT {op_out}f\nC2 ON__d2 OUT__x {on_out}f\nC3 OP VSS 5f\nC4 ON VSS 5f\nC5 OP ON 7f\n"
    )


@pytest.mark.parametrize("op_out, on_out", [(2, 3), (3, 2)])
def test_balance_is_on_less_op(op_out, on_out):
    found = wiring.balance(read_network(pair_netlist(op_out, on_out, 1.5), "pairs"))
    assert found["out_ff"] == pytest.approx(on_out - op_out)
    assert found["vss_ff"] == pytest.approx(0)
    assert found["nmos_drain_ohm"] == pytest.approx(0.5)
    assert found["nmos_gate_ohm"] == pytest.approx(0)
    assert "on_ff" not in found and "op_ff" not in found


def test_balance_command_prints_each_netlist(tmp_path, capsys):
    paths = [tmp_path / "a.spice", tmp_path / "b.spice"]
    paths[0].write_text(pair_netlist(2, 3, 1))
    paths[1].write_text(pair_netlist(3, 2, 1))
    assert wiring.main(["--balance", *map(str, paths)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("NETLIST ") == 2
    assert re.findall(r"(?m)^FIGURE on_less_op_out_ff = (\S+)$", printed) == ["+1.000", "-1.000"]


def test_balance_of_a_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "a.spice").write_text(pair_netlist(2, 3, 1))
    assert wiring.main(["--balance", str(tmp_path / "a.spice"), str(tmp_path / "b.spice")]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err and "NETLIST" not in captured.out


def test_balance_of_a_netlist_without_its_pairs_fails(tmp_path, capsys):
    path = tmp_path / "a.spice"
    path.write_text(DEVICE + "R1 OP OP__a 2\n")
    assert wiring.main(["--balance", str(path)]) == 1
    assert "wiring:" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["a.spice", "--balance", "b.spice"], ["--extra", "10", "--balance", "b.spice"],
                                       ["a.spice", "b.spice"], ["a.spice"]])
def test_arguments_refused(arguments):
    with pytest.raises(SystemExit) as raised:
        wiring.main(arguments)
    assert raised.value.code == 2
