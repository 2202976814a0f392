# ============================================================================
#  test_rings.py  --  tie-ring closure check on tiles and faulted copies
# ============================================================================

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import tie_instances
from geode_tiles.rings import check, judge
from geode_tiles.tech.pcell import create_variant, new_layout

# seeded fault's cut tie, um
CUT_TIE = db.DBox(9.12, 2.94, 9.60, 3.36)

TIE_WIDTH = 480             # tie units, nm


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def layer(layout, tech, name, purpose="drawing"):
    return layout.layer(*tech.layers[(name, purpose)])


def clip(layout, box, indexes=None):
    """Flattens the top cell and removes box from the given layers, texts too."""
    top = layout.top_cell()
    top.flatten(True)
    for index in indexes if indexes is not None else layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts) if not box.contains(shape.text_pos)]
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    return layout


def ring_hole(layout, tech):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, tech, "Activ"))).merged().holes().bbox()


def faults_of(layout, tech):
    return " | ".join(judge(layout, tech.layers).faults)


def n_ring(tech, cut=False, whole_well=True, columns=8, rows=8):
    """ntap1 units around a PMOS gate drawn as boxes, Metal1 over each unit, label S."""
    layout = new_layout()
    top = layout.create_cell("tile_nring")
    tap = create_variant(layout, "ntap1", {"w": "0.48u", "l": "0.42u"})
    metal1 = layer(layout, tech, "Metal1")
    for i in range(columns):
        for j in range(rows):
            if not (i in (0, columns - 1) or j in (0, rows - 1)) or (cut and (i, j) == (0, rows // 2)):
                continue
            top.insert(db.CellInstArray(tap.cell_index(), db.Trans(i * 480, j * 420)))
            top.shapes(metal1).insert(db.Box(i * 480, j * 420, (i + 1) * 480, (j + 1) * 420))
    top.shapes(layer(layout, tech, "Metal1", "text")).insert(db.Text("S", db.Trans(240, 210)))
    well = db.Box(-240, -240, columns * 480 + 240, rows * 420 + 240) if whole_well else db.Box(1200, 900, 2640, 2460)
    top.shapes(layer(layout, tech, "NWell")).insert(well)
    top.shapes(layer(layout, tech, "Activ")).insert(db.Box(1500, 1200, 2340, 2160))
    top.shapes(layer(layout, tech, "pSD")).insert(db.Box(1430, 1130, 2410, 2230))
    top.shapes(layer(layout, tech, "GatPoly")).insert(db.Box(1855, 1000, 1985, 2360))
    return layout


def written(tmp_path, boxes, name="probe"):
    """A GDS of one top cell holding boxes given as ((layer, datatype), box)."""
    layout = db.Layout()
    top = layout.create_cell(name)
    for (number, datatype), box in boxes:
        top.shapes(layout.layer(number, datatype)).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
#  Built tiles
# ----------------------------------------------------------------------------

# rings each tile must carry
TILE_RINGS = {
    "tile_nmos_unit":       ["p on VSS (1 hole)"],
    "tile_nmos_array8":     ["p on VSS (1 hole)"],
    "tile_nmos_array16":    ["p on VSS (1 hole)"],
    "tile_nmos_xpair8":     ["p on VSS (1 hole)"],
    "tile_pring":           ["p on VSS (1 hole)"],
    "tile_pmos_unit":       ["n on W (1 hole)"],
    "tile_pmos_xpair16":    ["n on S (1 hole)"],
    "tile_nring":           ["n on W (1 hole)"],
    "tile_cmim_unit":       [],
    "tile_cap_pair":        [],
    "tile_cap_binary":      [],
    "tile_cap_cstr":        [],
    "tile_pmos_hv_unit":    ["n on W (1 hole)"],
    "tile_nmos_hv_unit":    ["p on VSS (1 hole)"],
    "tile_pmos_hv_array8":  ["n on W (1 hole)"],
    "tile_pmos_hv_pr_pair": ["n on M (1 hole)"],
    "tile_pmos_hv_dpair24": ["n on S (1 hole)"],
    "tile_nmos_hv_mirror":  ["p on VSS (1 hole)"],
}


def test_every_tile_passes(tiles, tech):
    assert sorted(tiles) == sorted(TILE_RINGS)
    for name, tile in tiles.items():
        verdict = check(tile.gds, tech.layers)
        assert verdict.passed, verdict.line()
        assert [str(ring) for ring in verdict.rings] == TILE_RINGS[name], verdict.line()
        assert verdict.cell == name


OPEN_ARRAY8 = ("p ties form no closed loop (1 open piece) | "
               "20 NMOS gates outside every closed p ring, within (0.640, 0.750) to (18.560, 1.750) um")


@pytest.mark.parametrize("layers, expected", [
    (None,        OPEN_ARRAY8),
    (["Activ"],   OPEN_ARRAY8),
    (["Metal1"],  "Metal1 over the p ring at (-0.960, -0.840) um is open"),
])
def test_cut_tie_fails(tiles, tech, layers, expected):
    layout = tiles["tile_nmos_array8"].layout.dup()
    indexes = None if layers is None else [layer(layout, tech, name) for name in layers]
    clip(layout, CUT_TIE.to_itype(layout.dbu), indexes)
    assert faults_of(layout, tech) == expected


# Deleting the whole tie unit there passes the kit's DRC and signoff's LVS,
# which is why the check exists.
def test_deleted_tie_fails(tiles, tech):
    layout = tiles["tile_nmos_array8"].layout.dup()
    top = layout.top_cell()
    corner = CUT_TIE.to_itype(layout.dbu).p1
    chosen = [instance for instance in tie_instances(top) if instance.trans.disp == corner.to_v()]
    assert len(chosen) == 1
    chosen[0].delete()
    assert faults_of(layout, tech) == OPEN_ARRAY8


def test_ring_without_contact_fails(tiles, tech):
    layout = tiles["tile_nmos_array8"].layout.dup()
    clip(layout, layout.top_cell().bbox(), [layer(layout, tech, "Cont")])
    assert faults_of(layout, tech) == "the p ring at (-0.960, -0.840) um has no contact"


# Moved out by its width less 1 nm a side tie still shares 1 nm of edge,
# and by its whole width it meets its neighbours at corners only.
@pytest.mark.parametrize("dx, dy, passes", [
    (0, 1, False),
    (0, -1, False),
    (-(TIE_WIDTH - 1), 0, True),
    (-TIE_WIDTH, 0, False),
    (0, 0, True),
])
def test_tie_moved(tiles, tech, dx, dy, passes):
    layout = tiles["tile_pring"].layout.dup()
    ties = tie_instances(layout.top_cell())
    left = min(instance.trans.disp.x for instance in ties)
    side = sorted((instance for instance in ties if instance.trans.disp.x == left), key=lambda i: i.trans.disp.y)
    chosen = side[len(side) // 2]
    chosen.trans = db.Trans(chosen.trans.disp + db.Vector(dx, dy))
    verdict = judge(layout, tech.layers)
    assert verdict.passed == passes, verdict.line()
    if not passes:
        assert verdict.faults[0].startswith("p ties form no closed loop"), verdict.line()


# gate near the ring's edge
@pytest.mark.parametrize("side, offset, passes", [
    ("left", 1, True), ("left", 0, False), ("left", -1, False),
    ("right", 1, True), ("right", 0, False), ("right", -1, False),
])
def test_gate_at_inner_edge(tiles, tech, side, offset, passes):
    layout = tiles["tile_pring"].layout.dup()
    hole = ring_hole(layout, tech)
    x0 = hole.left + offset if side == "left" else hole.right - offset - 130
    gate = db.Box(x0, hole.center().y - 500, x0 + 130, hole.center().y + 500)
    for name in ("Activ", "GatPoly"):
        layout.top_cell().shapes(layer(layout, tech, name)).insert(gate)
    verdict = judge(layout, tech.layers)
    assert verdict.passed == passes, verdict.line()
    if not passes:
        assert verdict.faults == [f"1 NMOS gate touching p ties, within ({x0 / 1000:.3f}, 0.340) to "
                                  f"({(x0 + 130) / 1000:.3f}, 1.340) um"]


def test_poly_across_ring_fails(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    hole = ring_hole(layout, tech)
    strip = db.Box(hole.left - TIE_WIDTH - 200, hole.center().y, hole.left + 200, hole.center().y + 130)
    layout.top_cell().shapes(layer(layout, tech, "GatPoly")).insert(strip)
    assert judge(layout, tech.layers).faults == [
        "p ties form no closed loop (1 open piece)",
        "1 NMOS gate outside every closed p ring, within (-0.960, 0.840) to (-0.480, 0.970) um",
        "1 NMOS gate touching p ties, within (-0.960, 0.840) to (-0.480, 0.970) um",
    ]


def test_ring_with_two_labels_fails(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    top = layout.top_cell()
    text = layer(layout, tech, "Metal1", "text")
    label = next(top.shapes(text).each(db.Shapes.STexts))
    top.shapes(text).insert(db.Text("GND", label.text_trans))
    assert faults_of(layout, tech) == "the p ring at (-0.960, -0.840) um joins labels GND, VSS"


def test_label_on_pin_purpose(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    top = layout.top_cell()
    text = layer(layout, tech, "Metal1", "text")
    label = next(top.shapes(text).each(db.Shapes.STexts)).text
    top.shapes(text).clear()
    top.shapes(layer(layout, tech, "Metal1", "pin")).insert(label)
    verdict = judge(layout, tech.layers)
    assert verdict.passed and [str(ring) for ring in verdict.rings] == ["p on VSS (1 hole)"], verdict.line()


# ----------------------------------------------------------------------------
#  n ring
# ----------------------------------------------------------------------------

def test_n_ring_closed(tech):
    verdict = judge(n_ring(tech), tech.layers)
    assert verdict.passed, verdict.line()
    assert [str(ring) for ring in verdict.rings] == ["n on S (1 hole)"]


def test_n_ring_cut(tech):
    assert faults_of(n_ring(tech, cut=True), tech) == (
        "n ties form no closed loop (1 open piece) | "
        "1 PMOS gate outside every closed n ring, within (1.855, 1.200) to (1.985, 2.160) um")


# The n ring is two ties wide, so a cut of one tie leaves it closed and a
# cut across the band opens it.
@pytest.mark.parametrize("ties, passes", [(1, True), (2, False)])
def test_pmos_pair_ring_cut(tiles, tech, ties, passes):
    layout = tiles["tile_pmos_xpair16"].layout.dup()
    hole = ring_hole(layout, tech)
    outer = layout.top_cell().bbox()
    y = hole.center().y
    tie = round(0.48 / layout.dbu), round(0.42 / layout.dbu)
    left = hole.left - ties * tie[0]
    clip(layout, db.Box(left, y - tie[1] // 2, hole.left, y + tie[1] // 2))
    assert left >= outer.left
    verdict = judge(layout, tech.layers)
    assert verdict.passed == passes, verdict.line()


def test_n_ring_around_other_well(tech):
    assert faults_of(n_ring(tech, whole_well=False), tech) == (
        "1 PMOS gate outside every closed n ring, within (1.855, 1.200) to (1.985, 2.160) um")


# ----------------------------------------------------------------------------
#  Cells without rings, and bad inputs
# ----------------------------------------------------------------------------

def test_capacitor_needs_no_ring(tech, tmp_path):
    box = db.Box(0, 0, 5000, 5000)
    path = written(tmp_path, [(tech.layers[("Metal5", "drawing")], box), (tech.layers[("MIM", "drawing")], box)])
    verdict = check(path, tech.layers)
    assert verdict.passed and verdict.note == "no tie and no transistor, so no ring is needed"


def test_transistor_without_tie(tech, tmp_path):
    path = written(tmp_path, [(tech.layers[("Activ", "drawing")], db.Box(0, 0, 1000, 1000)),
                              (tech.layers[("GatPoly", "drawing")], db.Box(435, -180, 565, 1180))])
    assert check(path, tech.layers).faults == ["1 NMOS gate and no p tie"]


def test_missing_file(tech, tmp_path):
    assert check(tmp_path / "absent.gds", tech.layers).faults == [f"{tmp_path / 'absent.gds'} does not exist"]


@pytest.mark.parametrize("content", [random.Random(11).randbytes(4096), b""])
def test_garbled_file(tech, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    faults = check(path, tech.layers).faults
    assert len(faults) == 1 and faults[0].startswith(f"{path} is unreadable"), faults


def test_empty_layout(tech, tmp_path):
    assert check(written(tmp_path, []), tech.layers).faults == ["the top cell holds no shape"]


def test_two_top_cells(tech, tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert check(path, tech.layers).faults == [f"{path} holds 2 top cells, not one"]


def test_foreign_layer(tech, tmp_path):
    path = written(tmp_path, [((250, 7), db.Box(0, 0, 100, 100))])
    assert check(path, tech.layers).faults == ["layer 250/7 is not in the kit's layer table"]


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def run(arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "geode_tiles.rings", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_command_passes_tiles(tiles):
    result = run([tile.gds for tile in tiles.values()])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"RINGS PASS: {len(tiles)} of {len(tiles)} cells pass"


def test_command_fails_on_missing_file(tiles, tmp_path):
    result = run([tiles["tile_pring"].gds, tmp_path / "absent.gds"])
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "RINGS FAIL: 1 of 2 cells pass"


def test_command_without_kit(tiles):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run([tiles["tile_pring"].gds], environment)
    assert result.returncode == 1
    assert result.stdout.strip() == "rings: PDK_ROOT is not set, so the kit cannot be found"


def test_command_without_files():
    assert run([]).returncode == 2
