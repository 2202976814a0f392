# ============================================================================
#  test_export.py  --  PCell variants, port labels and refused elements
# ============================================================================

from collections import Counter

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.physical import Instance

from geode_tiles.export import Exporter
from geode_tiles.tech.pcell import LIBRARY
from geode_tiles.tiles import read_cells

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TILES  = read_cells()


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def pcell_cells(layout):
    """PCell variant cells by PCell name, whether live or read back from GDS."""
    return Counter(cell.name.split("$")[0] for cell in layout.each_cell()
                   if cell.name.split("$")[0] in ("nmos", "pmos", "ptap1", "ntap1"))


def labels(layout, top, tech):
    """(text, metal, position) of every label in the top cell alone."""
    found = []
    for metal in METALS:
        index = layout.layer(*tech.layers[(metal, "text")])
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text_pos))
    return found


def label_faults(layout, tech, ports):
    """Ports without a metal label, stray labels, and labels off their pins."""
    top = layout.top_cell()
    found = labels(layout, top, tech)
    named = {text for text, _, _ in found}
    faults = [f"port {port} has no label" for port in ports if port not in named]
    faults += [f"label {text} names no port" for text in sorted(named - set(ports))]
    for text, metal, position in found:
        pins = db.Region(top.shapes(layout.layer(*tech.layers[(metal, "pin")])))
        if not any(polygon.inside(position) for polygon in pins.each()):
            faults.append(f"label {text} on {metal} at {position} lies on no {metal} pin shape")
    return faults


# ----------------------------------------------------------------------------
#  PCell variants
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, device, tie", [
    ("tile_nmos_unit",    "nmos", "ptap1"),
    ("tile_nmos_array8",  "nmos", "ptap1"),
    ("tile_nmos_array16", "nmos", "ptap1"),
    ("tile_nmos_xpair8",  "nmos", "ptap1"),
    ("tile_pmos_unit",    "pmos", "ntap1"),
    ("tile_pmos_xpair16", "pmos", "ntap1"),
])
def test_one_variant_per_parameter_set(tiles, name, device, tie):
    tile = tiles[name]
    live = Counter(cell.basic_name() for cell in tile.layout.each_cell() if cell.is_proxy())
    assert live == {device: 1, tie: 1}
    assert pcell_cells(tile.read()) == {device: 1, tie: 1}


@pytest.mark.parametrize("name, tie", [("tile_pring", "ptap1"), ("tile_nring", "ntap1")])
def test_ring_has_one_variant(tiles, name, tie):
    assert pcell_cells(tiles[name].read()) == {tie: 1}


def test_variant_shared_and_split(tech):
    exporter = Exporter(tech)
    params = {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": "2"}
    first = exporter.variant("nmos", dict(params))
    again = exporter.variant("nmos", dict(reversed(list(params.items()))))
    other = exporter.variant("nmos", params | {"w": "4u"})
    assert first.cell_index() == again.cell_index()
    assert other.cell_index() != first.cell_index()


# ----------------------------------------------------------------------------
#  Port labels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", TILES)
def test_ports_labelled_on_pins(tiles, tech, name):
    tile = tiles[name]
    assert tile.ports, tile.spice
    assert label_faults(tile.read(), tech, tile.ports) == []


def test_label_moved_off_pin(tiles, tech):
    layout = tiles["tile_nmos_unit"].read()
    index = layout.layer(*tech.layers[("Metal1", "text")])
    for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
        if shape.text_string == "D":
            shape.text_trans = db.Trans(db.Vector(-5000, -5000))
    assert label_faults(layout, tech, ["D", "G", "S", "VSS"]) == \
        ["label D on Metal1 at -5000,-5000 lies on no Metal1 pin shape"]


def test_pin_shape_removed(tiles, tech):
    layout = tiles["tile_nmos_array8"].read()
    layout.top_cell().shapes(layout.layer(*tech.layers[("Metal2", "pin")])).clear()
    faults = label_faults(layout, tech, ["D", "G", "S", "VSS"])
    assert len(faults) == 3 and all("lies on no Metal2 pin shape" in fault for fault in faults)


def test_label_on_wrong_layer(tiles, tech):
    layout = tiles["tile_nmos_xpair8"].read()
    top = layout.top_cell()
    metal5 = layout.layer(*tech.layers[("Metal5", "text")])
    moved = [shape for shape in top.shapes(metal5).each(db.Shapes.STexts) if shape.text_string == "ON"]
    assert len(moved) == 1
    top.shapes(layout.layer(*tech.layers[("Metal5", "drawing")])).insert(moved[0].text)
    moved[0].delete()
    assert label_faults(layout, tech, ["OP", "ON", "S", "VSS"]) == ["port ON has no label"]


def test_stray_label(tiles, tech):
    layout = tiles["tile_pring"].read()
    top = layout.top_cell()
    _, _, position = labels(layout, top, tech)[0]
    top.shapes(layout.layer(*tech.layers[("Metal1", "text")])).insert(db.Text("VDD", db.Trans(position)))
    assert label_faults(layout, tech, ["VSS"]) == ["label VDD names no port"]


# ----------------------------------------------------------------------------
#  Refused elements
# ----------------------------------------------------------------------------

def test_unknown_element_refused(tech):
    exporter = Exporter(tech)
    cell = exporter.layout.create_cell("top")
    with pytest.raises(TypeError, match="cannot export"):
        exporter.emit(cell, object())


def test_foreign_instance_refused(tech):
    exporter = Exporter(tech)
    cell = exporter.layout.create_cell("top")
    foreign = Instance(xy=np.array([0, 0]), libname="other_lib", cellname="inverter", name="I0")
    with pytest.raises(ValueError, match="other_lib/inverter has no layout"):
        exporter.emit(cell, foreign)


def test_kit_instance_accepted(tech):
    exporter = Exporter(tech)
    cell = exporter.layout.create_cell("top")
    tie = Instance(xy=np.array([0, 0]), libname=LIBRARY, cellname="ptap1", name="T0",
                   params={"pcell": {"w": "0.48u", "l": "0.42u"}})
    exporter.emit(cell, tie)
    assert cell.child_instances() == 1
