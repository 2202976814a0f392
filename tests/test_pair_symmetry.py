# ============================================================================
#  test_pair_symmetry.py  --  swapped-unit fault of the cross-pair tiles
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

from geode_tiles.tech.kit import um
from geode_tiles.tiles import build_tile

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "faults" / "xpair_swapped_unit.patch"
CONFIG  = ROOT / "signoff" / "tiles.toml"
TILE    = "tile_pmos_xpair16"
OTHER   = "tile_nmos_xpair8"
SECONDS = 120

# The tile's elements as the generator draws them, printed by a fresh
# interpreter so that the patched copy is the one imported.
SCRIPT = """
import json, sys
import geode_tiles
from geode_tiles.tiles import build_tile
tiles = {}
for name in sys.argv[1:]:
    design, spice = build_tile(name)
    tiles[name] = {"spice": spice, "elements": [
        [type(e).__name__, e.cellname if type(e).__name__ == "VirtualInstance" else str(e.layer[0]), e.xy.tolist()]
        for _, e in design.items()]}
print(json.dumps({"module": geode_tiles.__file__, "tiles": tiles}))
"""


def point(x, y):
    return [um(x), um(y)]


# what the patch moves in the unit of column 5, row 1, in um
REMOVED = [
    ["VirtualInstance", "via_m1m2", point(10.56, 4.20)],                 # middle diffusion to ON
    ["VirtualInstance", "via_m1m2", point(10.08, 4.62)],                 # outer diffusions to S
    ["VirtualInstance", "via_m1m2", point(11.04, 4.62)],
]
ADDED = [
    ["VirtualInstance", "via_m1m2", point(10.08, 4.20)],                 # outer diffusions to ON
    ["VirtualInstance", "via_m1m2", point(11.04, 4.20)],
    ["VirtualInstance", "via_m1m2", point(10.56, 3.78)],                 # middle diffusion to S
    ["Rect",            "Metal2",   [point(10.08, 3.78), point(10.56, 3.78)]],
    ["VirtualInstance", "via_m2m3", point(10.08, 3.78)],
    ["Rect",            "Metal3",   [point(10.08, 3.78), point(10.08, 4.62)]],
    ["VirtualInstance", "via_m2m3", point(10.08, 4.62)],
]


def elements(design):
    return Counter(json.dumps([type(e).__name__, e.cellname if type(e).__name__ == "VirtualInstance"
                               else str(e.layer[0]), e.xy.tolist()]) for _, e in design.items())


# ----------------------------------------------------------------------------
#  Patch file
# ----------------------------------------------------------------------------

def test_patch_applies_to_the_tree():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT, capture_output=True,
                          text=True, timeout=SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, f"the patch's context has moved, so regenerate it:\n{done.stdout}"


def test_fault_entry_names_the_patch_and_a_tight_row():
    config = tomllib.loads(CONFIG.read_text())
    fault = next(fault for fault in config["fault"] if fault["name"] == "xpair_swapped_unit")
    assert ROOT / fault["patch"] == PATCH
    check, row = fault["fails"].split(":")
    spec = next(spec for spec in config["spec"] if spec["name"] == row)
    assert check == "spec" and spec["figure"] == "balance.dcap_ff" and spec["max"] == 0.1


# ----------------------------------------------------------------------------
#  Patched generator
# ----------------------------------------------------------------------------

def test_patch_moves_one_unit_only(tmp_path, tech):
    shutil.copytree(ROOT / "geode_tiles", tmp_path / "geode_tiles")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-c", SCRIPT, TILE, OTHER], cwd=tmp_path, capture_output=True,
                          text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)}, timeout=SECONDS)
    assert done.returncode == 0, done.stderr
    printed = json.loads(done.stdout)
    assert Path(printed["module"]).is_relative_to(tmp_path)

    for name in (TILE, OTHER):
        design, spice = build_tile(name, tech)
        patched = printed["tiles"][name]
        assert patched["spice"] == spice, name
        clean, faulty = elements(design), Counter(json.dumps(element) for element in patched["elements"])
        moved = (sorted((clean - faulty).elements()), sorted((faulty - clean).elements()))
        if name == TILE:
            assert moved == (sorted(json.dumps(e) for e in REMOVED), sorted(json.dumps(e) for e in ADDED))
        else:
            assert moved == ([], [])
