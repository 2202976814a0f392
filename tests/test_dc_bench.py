# ============================================================================
#  test_dc_bench.py  --  amplifier dc bench, its junction budget and proof
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "amplifier"
CASES   = ROOT / "tests" / "cases"
PATCH   = ROOT / "tests" / "faults" / "amplifier_unbalanced_leak.patch"
KIT     = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FEMTO   = 1e-15
PHIT    = 1.3806505e-23 / 1.6021918e-19 * 300.15      # V at 27 C

# sibling imports, as when run
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "blocks" / "amplifier"))
import dc         # noqa: E402
import junctions  # noqa: E402
import operating  # noqa: E402
import schematic  # noqa: E402

NMOS_HV = junctions.Device("XMIN", "sg13_hv_nmos", ("XP", "RST", "MP", "VSS"), 2e-6, 8e-6, 1, 1)
UNIT_PR = junctions.Device("XMRP1", "sg13_hv_pmos", ("XP", "GPR", "MP", "MP"), 0.3e-6, 10e-6, 1, 1)
AREA_HV = 2e-6 * 0.34e-6            # m2, w z1
AREA_PR = 0.3e-6 * 0.34e-6


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

@pytest.fixture
def kit_copy(tmp_path):
    """The made-up card and corner library under the kit's file names."""
    shutil.copy(CASES / "dc_card.lib", tmp_path / junctions.CARD)
    shutil.copy(CASES / "dc_corner.lib", tmp_path / junctions.CORNERS)
    return tmp_path


def header(folder, section="mos_tt"):
    return f"* corner\n.lib {folder / junctions.CORNERS} {section}\n.temp 27\n"


def cards(folder, section="mos_tt"):
    return junctions.load_cards(header(folder, section))


def leaks(xp=1.0, xn=1.0, mp=2.0, mn=2.0):
    return {"XP": xp * FEMTO, "XN": xn * FEMTO, "MP": mp * FEMTO, "MN": mn * FEMTO}


def ideal(current_density, area, volts, phit=PHIT):
    return current_density * area * (math.exp(volts / phit) - 1.0)


# ----------------------------------------------------------------------------
#  Junction budget on the made-up card
# ----------------------------------------------------------------------------

def test_switch_junction_of_the_ideal_term(kit_copy):
    card = cards(kit_copy)["sg13_hv_nmos"]
    area, sti, gate, count = NMOS_HV.geometry(card)
    assert (area, sti, gate, count) == pytest.approx((AREA_HV, 2 * (2e-6 + 0.34e-6) - 1.94e-6, 1.94e-6, 1))
    assert card.current(-1.65, 27.0, area, sti, gate) == pytest.approx(ideal(1e-6, AREA_HV, -1.65), rel=1e-9)


def test_corner_scales_the_card(kit_copy):
    card = cards(kit_copy, "mos_ss")["sg13_hv_nmos"]
    assert card.values["idsatrbot"] == pytest.approx(2e-6)
    assert card.values["cjorbot"] == pytest.approx(1.08e-3)
    assert card.current(-1.0, 27.0, AREA_HV, 0, 0) == pytest.approx(ideal(2e-6, AREA_HV, -1.0), rel=1e-9)


def test_temperature_scaling_of_the_ideal_term(kit_copy):
    card = cards(kit_copy)["sg13_hv_nmos"]

    # ftd of JUNCAP2 at 85 C against 27 C, bandgap 1.16 V at 0 K
    tkr, tkd = 300.15, 358.15
    phitr, phitd = PHIT, PHIT * tkd / tkr
    gap = lambda kelvin: 1.16 - 7.02e-4 * kelvin ** 2 / (1108 + kelvin)   # noqa: E731
    ftd = (tkd / tkr) ** 1.5 * math.exp(0.5 * (gap(tkr) / phitr - gap(tkd) / phitd))
    hand = ideal(1e-6 * ftd ** 2, AREA_HV, -1.65, phitd)
    assert card.current(-1.65, 85.0, AREA_HV, 0, 0) == pytest.approx(hand, rel=1e-9)


def test_budget_signs_and_shared_well(kit_copy):
    both = cards(kit_copy)
    volts = {"XP": 1.7, "MP": 1.6, "VSS": 0.0, "RST": 0.0, "GPR": 1.8}
    budget = junctions.budget([NMOS_HV, UNIT_PR], both, volts, 27.0, ("XP", "MP"))

    # n+ to substrate leaves its node; p+ on XP feeds MP through the well
    drain = -ideal(1e-6, AREA_HV, -1.7)
    source = -ideal(1e-6, AREA_HV, -1.6)
    forward = ideal(2e-6, AREA_PR, 0.1)
    assert budget["XP"] == pytest.approx(drain + forward, rel=1e-9)
    assert budget["MP"] == pytest.approx(source - forward, rel=1e-9)
    assert drain > 0 and source > 0 and forward > 0


def test_budget_skips_a_junction_on_its_own_bulk(kit_copy):
    tied = junctions.Device("XT", "sg13_hv_nmos", ("XP", "RST", "VSS", "VSS"), 2e-6, 8e-6, 1, 3)
    budget = junctions.budget([tied], cards(kit_copy), {"XP": 1.65, "VSS": 0.0}, 27.0, ("XP",))
    assert budget["XP"] == pytest.approx(-3 * ideal(1e-6, AREA_HV, -1.65), rel=1e-9)


def test_budget_without_a_voltage_fails(kit_copy):
    with pytest.raises(junctions.JunctionError, match="no voltage for net 'VSS'"):
        junctions.budget([NMOS_HV], cards(kit_copy), {"XP": 1.65, "MP": 1.65}, 27.0, ("XP",))


def test_even_fingers_fail(kit_copy):
    doubled = junctions.Device("X", "sg13_hv_nmos", ("D", "G", "S", "B"), 4e-6, 8e-6, 2, 1)
    with pytest.raises(junctions.JunctionError, match="odd-finger"):
        doubled.geometry(cards(kit_copy)["sg13_hv_nmos"])


# ----------------------------------------------------------------------------
#  Card and corner that cannot serve
# ----------------------------------------------------------------------------

def edited_card(folder, old, new):
    path = folder / junctions.CARD
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, says", [
    ("ctatbot       =  0.0", "ctatbotx      =  0.0", "gives no ctatbot"),
    ("igovw         =  0.0", "igovw         =  1e-3", "gives gate current"),
    ("swjuncap      =  3", "swjuncap      =  2", "swjuncap 3"),
    ("csrhbot       =  0.0", "csrhbot       =  'other*2'", "uses other"),
    ("csrhbot       =  0.0", "csrhbot       =  'sqrt(4)'", "not a plain arithmetic"),
])
def test_card_that_cannot_serve(kit_copy, old, new, says):
    edited_card(kit_copy, old, new)
    with pytest.raises(junctions.JunctionError, match=says):
        cards(kit_copy)


@pytest.mark.parametrize("text, says", [
    ("* no library\n", "names 0 sections"),
    (".lib /a/cornerMOShv.lib mos_tt\n.lib /b/cornerMOShv.lib mos_ss\n", "names 2 sections"),
])
def test_header_without_one_corner(text, says):
    with pytest.raises(junctions.JunctionError, match=says):
        junctions.load_cards(text)


@pytest.mark.parametrize("section, says", [("mos_sf", "no section mos_sf"), ("mos_garbled", "not a number")])
def test_corner_section_that_cannot_serve(kit_copy, section, says):
    with pytest.raises(junctions.JunctionError, match=says):
        cards(kit_copy, section)


def test_missing_kit_files(tmp_path):
    with pytest.raises(junctions.JunctionError, match="cannot read"):
        junctions.load_cards(header(tmp_path))


# ----------------------------------------------------------------------------
#  Kit card against ngspice
# ----------------------------------------------------------------------------

def test_kit_card_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (KIT / "osdi" / "psp103.osdi").is_file(), f"no psp103.osdi under {KIT}"
    corner = f".lib {KIT / 'models' / junctions.CORNERS} mos_ss\n"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {KIT / 'osdi' / 'psp103.osdi'}\n")
    (tmp_path / "run.sp").write_text(
        f"* one switch junction\n{corner}.temp 85\nVd d 0 1.485\nVs s 0 1.485\nVg g 0 0\nVb b 0 0\n"
        "X1 d g s b sg13_hv_nmos w=2u l=8u ng=1 m=1\n"
        ".control\noption abstol=1e-18\nop\nlet junction = @n.x1.nsg13_hv_nmos[ijd]\nprint junction\n.endc\n.end\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=60)
    found = operating.figures(done.stdout)
    assert "junction" in found, done.stdout[-2000:]
    card = junctions.load_cards(corner)["sg13_hv_nmos"]
    area, sti, gate, _ = NMOS_HV.geometry(card)
    assert card.current(-1.485, 85.0, area, sti, gate) == pytest.approx(found["junction"], rel=1e-6)


# ----------------------------------------------------------------------------
#  Netlist reading
# ----------------------------------------------------------------------------

def test_devices_of_the_amplifier():
    devices = junctions.subckt_devices((CASES / "dc_amplifier.spice").read_text(), "amplifier")
    assert [device.name for device in devices] == ["XMRP1", "XMRP2", "XMSP1", "XMSP2", "XMIN"]
    assert devices[1].nets == ("VREF", "GPR", "MP", "WP")
    assert (devices[1].w, devices[1].l, devices[1].ng, devices[1].m) == pytest.approx((0.3e-6, 10e-6, 1, 1))


@pytest.mark.parametrize("old, new, says", [
    ("w=0.3u l=10u ng=1 m=1\nXMSP2", "w=0.3u l=10u ng=1 m=1 as=1p\nXMSP2", "own junction geometry"),
    ("XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u", "XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3x", "not a size"),
    ("XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u l=10u", "XMSP1 XP RSTB MP WP sg13_hv_pmos w=0.3u", "no w and l"),
    ("pr_well\n.ends\n", "pr_well\n", "has no .ends"),
    (".subckt amplifier ", ".subckt nokit ", "no .subckt amplifier"),
])
def test_garbled_netlist_fails(old, new, says):
    text = (CASES / "dc_amplifier.spice").read_text()
    assert old in text, old
    with pytest.raises(junctions.JunctionError, match=says):
        junctions.subckt_devices(text.replace(old, new, 1), "amplifier")


def test_inputs_split_from_the_ota_and_the_followers():
    text = dc.split_inputs((CASES / "dc_amplifier.spice").read_text())
    assert "xota XP_GATE XN_GATE OUT VREF IREF VDD VSS ota" in text
    assert "xwell MP_GATE MN_GATE IREF WP WN VDD VSS pr_well" in text
    for net in ("xp", "xn", "mp", "mn"):
        assert text.index(f"Vgate_{net} {net.upper()} {net.upper()}_GATE 0") < text.index(".ends")
    assert "XM1 D1 XP S VDD" in text and "XMFP1 DP MP TP TP" in text


OTA_LINE  = "xota XP XN OUT VREF IREF VDD VSS ota\n"
WELL_LINE = "xwell MP MN IREF WP WN VDD VSS pr_well\n"


@pytest.mark.parametrize("old, new, says", [
    ("xota XP XN ", "xota XN XP ", "ota instance does not take XP and XN first"),
    ("xwell MP MN ", "xwell MN MP ", "pr_well instance does not take MP and MN first"),
    (OTA_LINE, "", "0 ota instances"),
    (OTA_LINE, OTA_LINE + OTA_LINE.replace("xota", "xotb"), "2 ota instances"),
    (WELL_LINE, "", "0 pr_well instances"),
    (WELL_LINE, WELL_LINE + WELL_LINE.replace("xwell", "xwelb"), "2 pr_well instances"),
])
def test_split_refuses(old, new, says):
    text = (CASES / "dc_amplifier.spice").read_text()
    assert old in text, old
    with pytest.raises(dc.BenchError, match=says):
        dc.split_inputs(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, says", [
    ("XM1 D1 XP S VDD", "XM1 XP XP S VDD", "XM1 of the ota has a junction on an input"),
    ("XMFN1 DN MN TN TN", "XMFN1 DN MN TN MN", "XMFN1 of the pr_well has a junction on an input"),
])
def test_input_with_a_junction_fails(old, new, says):
    text = (CASES / "dc_amplifier.spice").read_text()
    dc.gate_only(text)
    with pytest.raises(dc.BenchError, match=says):
        dc.gate_only(text.replace(old, new))


# ----------------------------------------------------------------------------
#  Proof
# ----------------------------------------------------------------------------

def proof(measured=None, budget=None, shift=0.0):
    return dc.Proof(measured or leaks(), budget or leaks(), shift)


def test_clean_proof():
    assert proof().ok


@pytest.mark.parametrize("factor, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_leak_against_budget(factor, ok):
    measured = leaks(mp=2.0 * factor, mn=2.0 * factor)
    assert proof(measured).ok is ok


@pytest.mark.parametrize("offset, ok", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_floor_of_a_node_without_budget(offset, ok):
    measured = leaks(xp=offset, xn=offset)
    assert proof(measured, leaks(xp=0.0, xn=0.0)).ok is ok


@pytest.mark.parametrize("xp, xn, ok", [(1.0, 1.0525, True), (1.0, 1.0527, False), (1.0527, 1.0, False),
                                        (1.0525, 1.0, True)])
def test_input_sides(xp, xn, ok):
    measured = leaks(xp=xp, xn=xn)
    misses = proof(measured, measured).misses
    assert (not misses) is ok
    assert all("XP draws" in miss for miss in misses)


@pytest.mark.parametrize("mp, mn", [(2.0, 2.2), (2.2, 2.0)])
def test_middle_sides(mp, mn):
    measured = leaks(mp=mp, mn=mn)
    misses = proof(measured, measured).misses
    assert len(misses) == 1 and "MP draws" in misses[0]


@pytest.mark.parametrize("shift, ok", [(1499e-6, True), (1501e-6, False), (-1499e-6, True), (-1501e-6, False)])
def test_step_b_shift(shift, ok):
    assert proof(shift=shift).ok is ok


def test_unbalanced_fault_figures_fail():
    # XP has lost its switch, MP one of its two
    measured = leaks(xp=0.0, xn=0.2438, mp=0.2439, mn=0.4875)
    budget = leaks(xp=0.0, xn=0.2439, mp=0.2439, mn=0.4877)
    misses = proof(measured, budget).misses
    assert len(misses) == 2


def test_not_a_number_fails():
    assert not proof(leaks(xp=float("nan"))).ok
    assert not proof(shift=float("nan")).ok


# ----------------------------------------------------------------------------
#  Readings
# ----------------------------------------------------------------------------

def test_aid_currents():
    nodes = {"v(xdut.xp)": 1.649990, "v(xdut.xn)": 1.649992, "v(xdut.mp)": 1.649994, "v(xdut.mn)": 1.649995,
             "v(vref)": 1.65, "v(out)": 1.649999}
    found = dc.aid_leaks(nodes)
    assert found["XP"] == pytest.approx(4e-6 / 1e9)
    assert found["XN"] == pytest.approx(3e-6 / 1e9)
    assert found["MP"] == pytest.approx((-4e-6 + 6e-6) / 1e9)
    assert found["MN"] == pytest.approx((-3e-6 + 4e-6) / 1e9)
    del nodes["v(xdut.mn)"]
    with pytest.raises(dc.BenchError, match=r"no v\(xdut.mn\)"):
        dc.aid_leaks(nodes)


def test_common_mode_shift_arithmetic():
    shift = dc.common_mode_shift(leaks(xp=1.0, mp=2.0), 10e12)
    assert shift == pytest.approx(-(1.0 + 2.0 / 2) * FEMTO * 10e12)
    upward = dc.common_mode_shift(leaks(xp=-1.0, mp=-3.0), 10e12)
    assert upward == pytest.approx((1.0 + 3.0 / 2) * FEMTO * 10e12)


@pytest.mark.parametrize("text", ["", "r_pair_ohm = nan\n", "r_pair_ohm = 1.5e+13x\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(dc.BenchError, match="prints no r_pair_ohm"):
        dc.figure(operating.figures(text), "r_pair_ohm", "step_b.log")


def test_margins_from_a_log():
    log = "".join(f"{device}_{name} = {value}\n" for device, (vds, vdss) in
                  {"xm1": (0.17, 0.11), "xm2": (0.18, 0.11), "xmt": (0.22, 0.14), "xmtc": (0.47, 0.14)}.items()
                  for name, value in (("vds", vds), ("vdss", vdss)))
    assert dc.margins(log) == pytest.approx({"pair": 0.06, "tail": 0.08})
    with pytest.raises(dc.BenchError, match="prints no xmtc_vdss"):
        dc.margins(log.replace("xmtc_vdss", "xmtc_other"))


def test_well_log_without_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(operating, "run_deck", lambda folder, name, text: "well_wp = -1e-15\n")
    corner = operating.Corner(tmp_path, "* corner\n", tmp_path / "none.spice", 27.0, 3.3)
    nodes = {"v(xdut.wp)": 1.65, "v(xdut.wn)": 1.65}
    with pytest.raises(dc.BenchError, match="prints no well_wn"):
        dc.well_leaks(corner, nodes)


def test_missing_or_short_raw_file(tmp_path):
    with pytest.raises(OSError):
        operating.read_raw(tmp_path / "none.raw")
    with pytest.raises(operating.SolveError, match="do not fill"):
        operating.read_raw(CASES / "dc_raw_short.txt")


def test_raw_file_without_values(tmp_path):
    (tmp_path / "op_a.raw").write_text("Title: * op\nVariables:\n\t0\tv(out)\tvoltage\n")
    with pytest.raises(operating.SolveError, match="holds no variables or values"):
        operating.read_raw(tmp_path / "op_a.raw")


def test_bench_exits_1_on_a_raw_file_without_values(signoff_run, monkeypatch, capsys):
    (signoff_run / "op_a.raw").write_text("Title: * op\n")
    monkeypatch.setattr(operating, "run_deck", lambda *args, **keys: "")
    assert dc.main() == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
#  Failed steps
# ----------------------------------------------------------------------------

@pytest.fixture
def signoff_run(kit_copy, monkeypatch):
    """signoff's variables for one run on the cut-down netlist and the made-up card."""
    (kit_copy / "header.spice").write_text(header(kit_copy))
    places = {"DIR": kit_copy, "HEADER": kit_copy / "header.spice", "NETLIST": CASES / "dc_amplifier.spice",
              "TEMP": "27", "VDD": "3.3"}
    for name, value in places.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return kit_copy


NODES = {"v(xdut.xp)": 1.65, "v(xdut.xn)": 1.65, "v(xdut.mp)": 1.65, "v(xdut.mn)": 1.65, "v(xdut.gpr)": 1.57,
         "v(xdut.wp)": 1.6497, "v(xdut.wn)": 1.6497, "v(xdut.rstb)": 3.3, "v(vref)": 1.65, "v(out)": 1.65,
         "v(rst)": 0.0, "v(vss)": 0.0}
STEP_B_LOG = "idd_b = 3.95e-06\nout_b = 1.65\nxp_b = 1.65\nxn_b = 1.65\nr_pair_ohm = 1.5e+13\n"
WELL_LOG = "well_wp = 2.4e-15\nwell_wn = 2.4e-15\n"


@pytest.mark.parametrize("step", ["solve", "analyse", "bare_op"])
def test_failed_step_exits_1(signoff_run, monkeypatch, capsys, step):
    def failed(*args, **keys):
        raise operating.SolveError("Note: Transient op started")

    monkeypatch.setattr(operating, "solve", lambda *args, **keys: NODES)
    monkeypatch.setattr(operating, "analyse", lambda *args, **keys: STEP_B_LOG)
    monkeypatch.setattr(operating, "run_deck", lambda *args, **keys: WELL_LOG)
    monkeypatch.setattr(operating, step, failed)
    assert dc.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "Transient op" in printed.err


MARGIN_LOG = "".join(f"{device}_{name} = {value}\n" for device in ("xm1", "xm2", "xmt", "xmtc")
                     for name, value in (("vds", 0.2), ("vdss", 0.1)))
FIGURES = ("idd_ua", "idd_hand_ua", "idd_vs_hand", "out_offset_mv", "xp_offset_mv", "xn_offset_mv", "step_b_shift_uv",
           "leak_xp_fa", "leak_xn_fa", "leak_mp_fa", "leak_mn_fa", "budget_xp_fa", "budget_xn_fa", "budget_mp_fa",
           "budget_mn_fa", "well_wp_fa", "well_wn_fa", "r_pair_tohm", "cm_shift_mv", "pair_margin_mv",
           "tail_margin_mv", "balance_ok")


@pytest.mark.parametrize("moved, balanced", [(0.0, 1), (-1e-6, 0)])
def test_every_figure_printed_whatever_the_proof(signoff_run, monkeypatch, capsys, moved, balanced):
    nodes = NODES | {"v(xdut.xp)": NODES["v(xdut.xp)"] + moved}
    monkeypatch.setattr(operating, "solve", lambda *args, **keys: nodes)
    monkeypatch.setattr(operating, "analyse", lambda *args, **keys: STEP_B_LOG)
    monkeypatch.setattr(operating, "run_deck", lambda *args, **keys: WELL_LOG)
    monkeypatch.setattr(operating, "bare_op", lambda *args, **keys: ({}, MARGIN_LOG))
    assert dc.main() == 0
    found = operating.figures(capsys.readouterr().out)
    assert list(found) == list(FIGURES)
    assert found["balance_ok"] == balanced
    assert found["pair_margin_mv"] == pytest.approx(100.0)


def test_run_without_signoff_exits_1(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("log, status", [("Note: Transient op started\n", 0), ("Warning: source stepping failed\n", 0),
                                         ("fine\n", 1)])
def test_troubled_ngspice_run_fails(tmp_path, monkeypatch, log, status):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nprintf '{log}'\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(operating.SolveError):
        operating.run_deck(tmp_path, "deck", "* deck\n.end\n")


# ----------------------------------------------------------------------------
#  Hand current from the device tables
# ----------------------------------------------------------------------------

def tables():
    return schematic.ota_devices() + schematic.bias_devices() + schematic.well_devices()


def changed(devices, name, count):
    return [(row[0], row[1], count if row[0] == name else row[2], row[3]) for row in devices]


def test_hand_current_of_the_tables():
    total, branches = dc.hand_current(tables())
    assert branches["tail"] == pytest.approx(3.2e-6)
    assert branches["sr"] == pytest.approx(0.2e-6)
    assert branches["pd1"] == pytest.approx(250e-9 / 20)
    assert branches["nd2"] == pytest.approx(250e-9 / 20 / 256)
    assert (branches["vbw"], branches["tp"], branches["tn"]) == pytest.approx((0.1e-6, 0.2e-6, 0.2e-6))
    assert total == pytest.approx((3.2 + 0.5 + 0.25 + 0.5) * 1e-6 + 250e-9 / 20 * (1 + 1 / 256 + 2 / 16 + 1 / 16))


def test_changed_tail_count_moves_the_hand_current():
    total, _ = dc.hand_current(tables())
    doubled, _ = dc.hand_current(changed(tables(), "MT", 16))
    assert doubled - total == pytest.approx(3.2e-6)


def test_changed_reference_count_moves_every_branch():
    total, _ = dc.hand_current(tables())
    wider = [row if not row[0].startswith("MNR") else (row[0], row[1], 10, row[3]) for row in tables()]
    halved, _ = dc.hand_current(wider)
    assert halved == pytest.approx(250e-9 + (total - 250e-9) / 2)


def test_tables_without_a_mirror_fail():
    with pytest.raises(dc.BenchError, match="no MS2"):
        dc.hand_current([row for row in tables() if not row[0].startswith("MS2")])
    mixed = [row if row[0] != "MB1b" else (row[0], row[1], 2, row[3]) for row in tables()]
    with pytest.raises(dc.BenchError, match="MB1 mixes"):
        dc.hand_current(mixed)


# ----------------------------------------------------------------------------
#  Well of the pair tile and the fault
# ----------------------------------------------------------------------------

def test_well_of_the_pair_tile(tiles, tech):
    import klayout.db as db

    layout = tiles["tile_pmos_hv_pr_pair"].read()
    index = layout.layer(*tech.layers[("NWell", "drawing")])
    well = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    assert well.count() == 1
    assert well.area() * layout.dbu ** 2 * 1e-12 == pytest.approx(dc.WELL_AREA, rel=1e-6)
    assert well.perimeter() * layout.dbu * 1e-6 == pytest.approx(dc.WELL_PERIM, rel=1e-6)


def test_fault_patch_applies():
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT, capture_output=True, text=True,
                          timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "amplifier.sch" in done.stdout and "schematic.py" in done.stdout
