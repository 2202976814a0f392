# ============================================================================
#  test_pr_pair.py  --  pseudo-resistor pair tile: netlist and symmetry
# ============================================================================

import klayout.db as db
import pytest

from geode_tiles.primitives import pr_pair

TILE = "tile_pmos_hv_pr_pair"


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def drawn_layers(layout, tech):
    """Drawing layers of the kit that the layout uses, by name."""
    names = {value: key[0] for key, value in tech.layers.entries.items() if key[1] == "drawing"}
    used = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name:
            used[name] = index
    return used


def mirror_faults(layout, tech):
    """Drawing layers that change under a mirror about the middle line."""
    top = layout.top_cell()
    box = top.bbox()
    mirror = db.Trans(db.Trans.M0, db.Vector(0, box.bottom + box.top))
    faults = []
    for name, index in sorted(drawn_layers(layout, tech).items()):
        region = db.Region(top.begin_shapes_rec(index)).merged()
        difference = region ^ region.transformed(mirror)
        if not difference.is_empty():
            faults.append(f"{name} differs by {difference.area()} square nm under the mirror")
    return faults, mirror


def pins(layout, tech, layer):
    """Pin boxes of the top cell by label."""
    top = layout.top_cell()
    shapes = list(top.shapes(layout.layer(*tech.layers[(layer, "pin")])).each())
    texts = top.shapes(layout.layer(*tech.layers[(layer, "text")])).each(db.Shapes.STexts)
    found = {}
    for text in texts:
        point = text.text_pos
        found[text.text_string] = [shape.box for shape in shapes if shape.box.contains(point)]
    return found


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def test_ports(tiles):
    assert tiles[TILE].ports == ["A", "B", "M", "G"]


# Each unit drains to its end, and both have source and well on M.
def test_two_units_back_to_back(tiles):
    units = devices(tiles[TILE].spice)
    assert len(units) == 2
    terminals = sorted(tuple(unit[1:5]) for unit in units)
    assert terminals == [("A", "G", "M", "M"), ("B", "G", "M", "M")]
    for unit in units:
        assert unit[5:] == ["sg13_hv_pmos", "w=0.3u", "l=10u", "ng=1"]


def test_primitive_alone(tech):
    generated = pr_pair(name="pr_pair", tech=tech)
    assert generated.ring == ("n", "M")
    assert generated.ports == ["A", "B", "M", "G"]
    assert [side for _, _, side in generated.ties] == [-1, 1]


# ----------------------------------------------------------------------------
#  Symmetry
# ----------------------------------------------------------------------------

def test_mirror_symmetric(tiles, tech):
    layout = tiles[TILE].read()
    faults, _ = mirror_faults(layout, tech)
    assert faults == []
    for name in ("Activ", "GatPoly", "Metal1", "Metal3", "NWell", "ThickGateOx"):
        assert name in drawn_layers(layout, tech)


def test_pin_of_a_mirrors_pin_of_b(tiles, tech):
    layout = tiles[TILE].read()
    _, mirror = mirror_faults(layout, tech)
    metal1 = pins(layout, tech, "Metal1")
    assert len(metal1["A"]) == len(metal1["B"]) == 1
    assert metal1["A"][0].transformed(mirror) == metal1["B"][0]
    gate = pins(layout, tech, "Metal3")["G"]
    assert len(gate) == 1 and gate[0].transformed(mirror) == gate[0]
    assert "M" in metal1


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
def test_mirror_finds_extra_wire(tiles, tech, layer):
    layout = tiles[TILE].layout.dup()
    top = layout.top_cell()
    box = top.bbox()
    stub = db.Box(box.left + 2000, box.bottom + 1500, box.left + 2200, box.bottom + 1980)
    top.shapes(layout.layer(*tech.layers[(layer, "drawing")])).insert(stub)
    faults, _ = mirror_faults(layout, tech)
    assert len(faults) == 1 and faults[0].startswith(f"{layer} differs"), faults
