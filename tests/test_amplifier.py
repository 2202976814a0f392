# ============================================================================
#  test_amplifier.py  --  amplifier schematic against the library's units
# ============================================================================

import importlib.util
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import block_netlist, copied_sources

ROOT    = Path(__file__).resolve().parents[1]
BLOCK   = ROOT / "blocks" / "amplifier"
SECONDS = 120

# ports of the three subcircuits (Amplifier DC method, section 1)
PORTS = {
    "amplifier": "INP INN OUT VREF IREF RST VDD VSS",
    "ota":       "XP XN OUT VREF IREF VDD VSS",
    "pr_bias":   "VREF IREF GPR VDD VSS",
    "pr_well":   "MP MN IREF WP WN VDD VSS",
}

# unit and count of the devices that set the specification
COUNTS = {
    ("ota", "XM1"):        ("pmos_hv_unit", 24),
    ("ota", "XM2"):        ("pmos_hv_unit", 24),
    ("ota", "XMT"):        ("pmos_hv_unit", 8),
    ("ota", "XMTC"):       ("pmos_hv_unit", 8),
    ("amplifier", "XCIN1"): ("cmim_unit", 100),
    ("amplifier", "XCIN2"): ("cmim_unit", 100),
    ("amplifier", "XCFB1"): ("cmim_unit", 1),
    ("amplifier", "XCFB2"): ("cmim_unit", 1),
    ("amplifier", "XMRN1"): ("pmos_hv_pr", 1),
    ("amplifier", "XMRN2"): ("pmos_hv_pr", 1),
    ("amplifier", "XMRP1"): ("pmos_hv_pr", 1),
    ("amplifier", "XMRP2"): ("pmos_hv_pr", 1),
    ("amplifier", "XMSN1"): ("pmos_hv_pr", 1),
    ("amplifier", "XMSP1"): ("pmos_hv_pr", 1),
}


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def generator():
    spec = importlib.util.spec_from_file_location("amplifier_schematic", BLOCK / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def copied(folder):
    return copied_sources(folder)


def netlist(folder):
    return block_netlist(folder, "amplifier", SECONDS)


def subcircuits(text):
    """Ports and device lines of each subcircuit in the netlist."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            name = words[1]
            found[name] = {"ports": " ".join(words[2:]), "lines": []}
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            found[name]["lines"].append(line)
    return found


def instance(line):
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    nets = [word for word in words[1:] if "=" not in word]
    return words[0], nets[:-1], nets[-1], params


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return subcircuits(netlist(copied(tmp_path_factory.mktemp("amplifier"))))


# ----------------------------------------------------------------------------
#  Sheets
# ----------------------------------------------------------------------------

def test_sheets_match_the_tables():
    done = subprocess.run([sys.executable, str(BLOCK / "schematic.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_check_refuses_an_edited_sheet(tmp_path):
    for path in BLOCK.glob("*.s[cy][hm]"):
        shutil.copy(path, tmp_path / path.name)
    sheet = tmp_path / "ota.sch"
    sheet.write_text(sheet.read_text().replace("m=24", "m=23", 1))
    done = subprocess.run([sys.executable, str(BLOCK / "schematic.py"), "--check", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "ota.sch" in done.stderr


def test_check_refuses_a_missing_sheet(tmp_path):
    done = subprocess.run([sys.executable, str(BLOCK / "schematic.py"), "--check", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "amplifier.sch" in done.stderr


def test_stack_runs_from_top_to_bottom():
    devices = generator().stack("MX", "nmos_hv_unit", 2, "TOP", "G", "BOTTOM", "VSS", 3)
    assert [nets for _, _, _, nets in devices] == [
        ("TOP", "G", "MX_1", "VSS"), ("MX_1", "G", "MX_2", "VSS"), ("MX_2", "G", "BOTTOM", "VSS")]
    pmos = generator().stack("MY", "pmos_hv_unit", 1, "VDD", "G", "D", "VDD", 2)
    assert [nets for _, _, _, nets in pmos] == [("MY_1", "G", "VDD", "VDD"), ("D", "G", "MY_1", "VDD")]


def test_unit_table_missing_a_unit(tmp_path):
    table = tmp_path / "units.toml"
    table.write_text("[pmos_hv_unit]\nmodel = 'sg13_hv_pmos'\nfinger_width_um = 8.0\nlength_um = 5.0\nfingers = 1\n")
    with pytest.raises(KeyError):
        generator().read_units(table)


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def test_ports(written):
    assert {name: entry["ports"] for name, entry in written.items()} == PORTS


def test_every_device_is_a_count_of_a_unit(written, tech):
    units = {name: tech.templates[name] for name in ("pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr", "cmim_unit")}
    for block, entry in written.items():
        for line in entry["lines"]:
            name, nets, model, params = instance(line)
            if model in PORTS:
                continue
            matches = [unit for unit, template in units.items() if template.model == model and
                       (model == "cap_cmim" or {key: params[key] for key in ("w", "l", "ng")} ==
                        {key: str(value) for key, value in template.device_params.items()})]
            assert matches, f"{block} {name} is no library unit: {line}"
            assert int(params["m"]) >= 1, line


def test_no_ideal_element(written):
    for block, entry in written.items():
        for line in entry["lines"]:
            assert re.match(r"^[Xx]\S+ ", line), f"{block}: {line}"
            assert instance(line)[2] in ("sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", *PORTS), line


def test_counts(written):
    found = {(block, instance(line)[0]): instance(line) for block, entry in written.items()
             for line in entry["lines"]}
    for key, (unit, count) in COUNTS.items():
        assert int(found[key][3]["m"]) == count, key


def test_sides_are_mirror_images(written):
    found = {instance(line)[0]: instance(line) for line in written["amplifier"]["lines"]}
    pairs = [("XCIN1", "XCIN2"), ("XCFB2", "XCFB1"), ("XMRP1", "XMRN1"), ("XMRP2", "XMRN2"),
             ("XMSP1", "XMSN1"), ("XMSP2", "XMSN2")]
    for plus, minus in pairs:
        assert found[plus][2:] == found[minus][2:], (plus, minus)

    # nets of the non-inverting side mapped onto the inverting side
    mapping = {"XP": "XN", "MP": "MN", "WP": "WN", "VREF": "OUT", "INP": "INN"}
    for plus, minus in pairs:
        assert [mapping.get(net, net) for net in found[plus][1]] == found[minus][1], (plus, minus)


def test_top_plates_on_the_ota_inputs(written):
    found = {instance(line)[0]: instance(line) for line in written["amplifier"]["lines"]}
    assert [found[name][1][0] for name in ("XCIN1", "XCIN2", "XCFB1", "XCFB2")] == ["XP", "XN", "XN", "XP"]


def test_each_pseudo_resistor_unit_has_its_switch(written):
    found = [instance(line) for line in written["amplifier"]["lines"]]
    units = {frozenset((nets[0], nets[2])) for _, nets, _, _ in found if nets[1] == "GPR"}
    switches = {frozenset((nets[0], nets[2])) for _, nets, _, _ in found if nets[1] == "RSTB"}
    assert len(units) == 4 and units == switches


def test_reset_inverter(written):
    found = {instance(line)[0]: instance(line) for line in written["amplifier"]["lines"]}
    assert found["XMIP"][1:3] == (["RSTB", "RST", "VDD", "VDD"], "sg13_hv_pmos")
    assert found["XMIN"][1:3] == (["RSTB", "RST", "VSS", "VSS"], "sg13_hv_nmos")


def test_every_junction_on_an_input_or_middle_node_sits_in_its_pair_well(written):
    # No reverse-biased junction may sit on XP, XN, MP or MN, so every
    # diffusion there lies in the well that follows the pair's middle node.
    wells = {"XP": "WP", "MP": "WP", "XN": "WN", "MN": "WN"}
    seen = set()
    for line in written["amplifier"]["lines"]:
        name, nets, model, _ = instance(line)
        if model not in ("sg13_hv_pmos", "sg13_hv_nmos"):
            continue
        drain, _, source, bulk = nets
        for terminal in {drain, source} & set(wells):
            assert (model, bulk) == ("sg13_hv_pmos", wells[terminal]), line
            seen.add(terminal)
    assert seen == set(wells)


def test_followers_take_the_middle_nodes_on_gates(written):
    found = {instance(line)[0]: instance(line) for line in written["pr_well"]["lines"]}
    for side in "PN":
        assert found[f"XMF{side}1"][1] == [f"D{side}", f"M{side}", f"T{side}", f"T{side}"]
        assert found[f"XMF{side}2"][1] == [f"W{side}", f"W{side}", f"T{side}", f"T{side}"]
    for line in written["pr_well"]["lines"]:
        _, nets, _, _ = instance(line)
        assert not {nets[0], nets[2], nets[3]} & {"MP", "MN"}, line


def test_followers_are_mirror_images(written):
    nets = {"MP": "MN", "WP": "WN", "TP": "TN", "DP": "DN"}

    def other_side(word):
        for plus, minus in (("MTP", "MTN"), ("MFP", "MFN"), ("MLP", "MLN")):
            if plus in word:
                return word.replace(plus, minus)
        return nets.get(word, word)

    found = {instance(line)[0]: instance(line) for line in written["pr_well"]["lines"]}
    plus = [name for name in found if name[:4] in ("XMTP", "XMFP", "XMLP")]
    minus = [name for name in found if name[:4] in ("XMTN", "XMFN", "XMLN")]
    assert plus and sorted(map(other_side, plus)) == sorted(minus)
    for name in plus:
        _, terminals, model, params = found[name]
        assert found[other_side(name)][1:] == ([other_side(net) for net in terminals], model, params), name


def test_inverting_input_drives_the_output_side(written):
    found = {instance(line)[0]: instance(line) for line in written["ota"]["lines"]}
    assert found["XM2"][1][:2] == ["D2", "XN"] and found["XMC2"][1][0] == "OUT"
    assert found["XM1"][1][:2] == ["D1", "XP"] and found["XMC1"][1][0] == "E1"

    # load gates on the diode side's cascode drain
    loads = [nets for name, nets, _, _ in map(instance, written["ota"]["lines"]) if name.startswith("XMN1")]
    assert len(loads) == 4 and all(nets[1] == "E1" for nets in loads)


def test_tail_current_ratio(written):
    found = Counter()
    for line in written["ota"]["lines"]:
        name, nets, model, params = instance(line)
        if nets[1] == "VBP" and model == "sg13_hv_pmos":
            found[name.rstrip("abcd") if name.startswith("XMB") else name] += int(params["m"])
    # tail of 8 parallel units against the reference column of 4 in series, 0.1 uA
    assert found["XMT"] == 8 and found["XMB1"] == 4
