# ============================================================================
#  test_rectifier.py  --  rectifier schematic against the library's units
# ============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import block_netlist, copied_sources

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "faults" / "rectifier_swapped_gates.patch"
SECONDS = 120

# unit, count and nets of each device (24 GHz rectifier, section 2)
EXPECTED = {
    "XM1": ("nmos_lv_unit", 5,  ("OP", "ON", "VSS", "VSS")),
    "XM2": ("nmos_lv_unit", 5,  ("ON", "OP", "VSS", "VSS")),
    "XM3": ("pmos_lv_unit", 10, ("OP", "ON", "OUT", "OUT")),
    "XM4": ("pmos_lv_unit", 10, ("ON", "OP", "OUT", "OUT")),
    "XC1": ("cmim_unit",    16, ("OUT", "VSS")),
}


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def copied(folder):
    return copied_sources(folder)


def netlist(folder):
    return block_netlist(folder, "rectifier", SECONDS)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("X", "M", "C", "R", "L", "V", "I", "D", "E", "G", "B")):
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nets = tuple(word for word in words[1:] if "=" not in word)
            found[words[0]] = (nets[:-1], nets[-1], params)
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return netlist(copied(tmp_path_factory.mktemp("rectifier")))


# ----------------------------------------------------------------------------
#  Schematic
# ----------------------------------------------------------------------------

def test_ports(written):
    header = [line for line in written.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt rectifier OP ON OUT VSS"]


def test_devices_are_counts_of_units(written, tech):
    found = devices(written)
    assert sorted(found) == sorted(EXPECTED)
    for name, (unit, count, nets) in EXPECTED.items():
        pins, model, params = found[name]
        template = tech.templates[unit]
        assert model == template.model, name
        assert pins == nets, name
        assert int(params["m"]) == count, name
        if unit == "cmim_unit":
            side = float(template.device_params["w"].rstrip("u")) * 1e-6
            assert float(params["w"]) == pytest.approx(side) and float(params["l"]) == pytest.approx(side)
        else:
            assert {key: params[key] for key in ("w", "l", "ng")} == \
                {key: str(value) for key, value in template.device_params.items()}, name


def test_schematic_counts_are_the_layout_counts(written, tech):
    spec = importlib.util.spec_from_file_location("rectifier_generator", ROOT / "blocks" / "rectifier" / "layout.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    drawn = generator.sizes(tech)
    found = devices(written)
    assert [int(found[name][2]["m"]) for name in ("XM1", "XM2")] == [drawn.nmos] * 2
    assert [int(found[name][2]["m"]) for name in ("XM3", "XM4")] == [drawn.pmos] * 2


def test_no_ideal_element(written):
    lines = [line for line in written.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert lines and all(re.match(r"^X\S+ .* (sg13_lv_[np]mos|cap_cmim) ", line) for line in lines), lines


def test_storage_capacitance_near_1_9_pf(written, tech):
    _, _, params = devices(written)["XC1"]
    side_um = float(params["w"]) * 1e6
    total_pf = int(params["m"]) * side_um ** 2 * 1.5e-3
    assert total_pf == pytest.approx(1.9, rel=0.02)


# ----------------------------------------------------------------------------
#  Fault patch
# ----------------------------------------------------------------------------

def test_swapped_gates_patch(tmp_path):
    folder = copied(tmp_path)
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = devices(netlist(folder))

    # gates on their own drains
    for name in ("XM1", "XM2", "XM3", "XM4"):
        (drain, gate, _, _), _, _ = found[name]
        assert gate == drain, name
    assert Counter(pins[0] for pins, _, _ in found.values()) == Counter({"OP": 2, "ON": 2, "OUT": 1})


def test_swapped_gates_patch_reaches_generator(tmp_path):
    folder = copied(tmp_path)
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # patched copy, fresh interpreter
    script = ("from geode_tiles.primitives import cross_pair\n"
              "print(cross_pair('nmos_lv_unit', count=2, tie_source=True).spice)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(folder)}, timeout=SECONDS)
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("X")]
    assert len(lines) == 4 and all(words[1] == words[2] for words in lines), done.stdout
