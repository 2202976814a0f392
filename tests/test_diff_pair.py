# ============================================================================
#  test_diff_pair.py  --  diff_pair parameters, netlist and symmetry
# ============================================================================

import sys
from collections import Counter

import klayout.db as db
import pytest
from conftest import devices, subckt_ports

from geode_tiles.primitives import diff_pair
from geode_tiles.primitives.common import MAX_COUNT, MAX_ROWS
from geode_tiles.export import export
from geode_tiles.primitives.diff_pair import GROUP, pattern
from geode_tiles.tech import KitError, Technology

TILE    = "tile_pmos_hv_dpair24"
WIRING  = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
IMAGES  = [("GA", "GB"), ("DA", "DB"), ("S", "S")]


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def half_turn(layout):
    box = layout.top_cell().bbox()
    return db.Trans(2, False, box.left + box.right, box.bottom + box.top)


class Nets:
    """KLayout's nets from GatPoly to Metal3, named by the Metal3 labels."""

    def __init__(self, layout, tech):
        top = layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*tech.layers[(name, "drawing")]), name)
                       for name in WIRING}
        labels = self.l2n.make_text_layer(layout.layer(*tech.layers[("Metal3", "text")]), "labels")
        for name in WIRING:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(WIRING, WIRING[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["Metal3"], labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.activ = db.Region(top.begin_shapes_rec(layout.layer(*tech.layers[("Activ", "drawing")])))

    def shapes(self, net, layer):
        found = self.circuit.net_by_name(net)
        assert found is not None, f"no net {net} in the layout"
        return self.l2n.shapes_of_net(found, self.layers[layer], True).merged()

    def channels(self, net):
        """Gate areas of the transistors whose gates the net reaches."""
        return (self.shapes(net, "GatPoly") & self.activ).merged()


def centroid(region):
    points = [polygon.bbox().center() for polygon in region.each()]
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def image_faults(layout, tech):
    nets, turn = Nets(layout, tech), half_turn(layout)
    faults = []
    for first, second in IMAGES:
        for layer in WIRING:
            region = nets.shapes(first, layer)
            difference = region.transformed(turn) ^ nets.shapes(second, layer)
            if not difference.is_empty():
                faults.append(f"{second} on {layer} differs from the image of {first} by {difference.area()} nm2")
    return faults


# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

def test_small_pair_netlist(tech):
    generated = diff_pair(count=8, rows=4, tech=tech)
    assert subckt_ports(generated.spice) == generated.ports == ["GA", "GB", "DA", "DB", "S"]
    assert Counter(devices(generated.spice)) == {("DA", "GA", "S", "S"): 8, ("DB", "GB", "S", "S"): 8}
    assert generated.spice.count("sg13_hv_pmos w=8u l=5u ng=1") == 16
    assert generated.ring == ("n", "S")


def test_pmos_pair_with_own_well(tech):
    generated = diff_pair(count=8, rows=4, well="W", tech=tech)
    assert subckt_ports(generated.spice) == ["GA", "GB", "DA", "DB", "S", "W"]
    assert {bulk for *_, bulk in devices(generated.spice)} == {"W"}
    assert generated.ring == ("n", "W")


def test_nmos_pair_netlist(tech):
    generated = diff_pair("nmos_hv_unit", count=8, rows=4, tech=tech)
    assert subckt_ports(generated.spice) == ["GA", "GB", "DA", "DB", "S", "VSS"]
    assert Counter(devices(generated.spice)) == {("DA", "GA", "S", "VSS"): 8, ("DB", "GB", "S", "VSS"): 8}
    assert generated.ring == ("p", "VSS")


# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, rows, message", [
    (GROUP - 1,          4,            "count must lie from 4 to 128, not 3"),
    (MAX_COUNT // 2 + 1, 4,            "count must lie from 4 to 128, not 129"),
    (8.0,                4,            "count must be a whole number, not 8.0"),
    (True,               4,            "count must be a whole number, not True"),
    ("24",               4,            "count must be a whole number, not '24'"),
    (8,                  3,            "rows must lie from 4 to 16, not 3"),
    (8,                  MAX_ROWS + 1, "rows must lie from 4 to 16, not 17"),
    (25,                 4,            "count 25 is odd, and common-centroid ABBA groups take an even count"),
    (9,                  4,            "count 9 is odd"),
    (6,                  4,            "count 6 does not fill whole ABBA groups of 4 units per side"),
    (8,                  6,            "rows must be a multiple of 4, .* not 6"),
    (12,                 4,            "12 units per side make 3 ABBA groups, which do not fill 2 pairs of rows"),
    (24,                 8,            "24 units per side make 6 ABBA groups, which do not fill 4 pairs of rows"),
])
def test_diff_pair_refused(tech, count, rows, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(count=count, rows=rows, tech=tech)


# The four-row hv PMOS array reaches 19.74 um and passes LU.a in DRC; the
# eight-row one fails LU.a there.
@pytest.mark.parametrize("template, count, rows, message", [
    ("pmos_hv_unit", 16, 8,  "a 6 by 8 array of pmos_hv_unit leaves its middle 20.64 um from the ring, "
                             "past the 20 um of LU.a"),
    ("nmos_hv_unit", 24, 12, "a 6 by 12 array of nmos_hv_unit leaves its middle 23.10 um from the ring, "
                             "past the 20 um of LU.b"),
])
def test_latch_up_reach_refused(tech, template, count, rows, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(template, count=count, rows=rows, tech=tech)


@pytest.mark.parametrize("template, count, rows", [("pmos_hv_unit", MAX_COUNT // 2, 4), ("nmos_hv_unit", 16, 8)])
def test_diff_pair_within_limits(tech, template, count, rows):
    generated = diff_pair(template, count=count, rows=rows, tech=tech)
    unit = tech.templates[template]
    assert len(devices(generated.spice)) == 2 * count
    assert generated.bbox == (0, 0, (2 * count // rows + 2) * int(unit.size()[0]), rows * int(unit.size()[1]))


@pytest.mark.parametrize("template", ["ptap_unit", "pmos_hv_dummy", "pmos_hv_pr", "pmos_lv_unit", "cmim_unit"])
def test_other_template_refused(tech, template):
    with pytest.raises(ValueError, match=f"diff_pair draws pmos_hv_unit or nmos_hv_unit, not '{template}'"):
        diff_pair(template=template, count=8, tech=tech)


@pytest.mark.parametrize("template, well, message", [
    ("pmos_hv_unit", "VSS", "needs a net name other than VSS, GA, GB, DA and DB, not 'VSS'"),
    ("pmos_hv_unit", "GA",  "not 'GA'"),
    ("pmos_hv_unit", "O T", "not 'O T'"),
    ("pmos_hv_unit", 5,     "not 5"),
    ("nmos_hv_unit", "S",   "well of a nmos_hv_unit pair is the substrate on VSS, not 'S'"),
])
def test_wrong_well(tech, template, well, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(template, count=8, well=well, tech=tech)


def test_wrong_kit():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        diff_pair(count=8, tech=Technology("nokit"))


# ----------------------------------------------------------------------------
#  Pattern
# ----------------------------------------------------------------------------

def test_abba_groups():
    sides = pattern(12, 4)
    for row in range(0, 4, 2):
        for column in range(0, 12, 4):
            group = [sides[row][column:column + 4], sides[row + 1][column:column + 4]]
            assert group == [list("ABBA"), list("BAAB")]


# ----------------------------------------------------------------------------
#  Tile
# ----------------------------------------------------------------------------

def test_tile_ports(tiles):
    assert tiles[TILE].ports == ["GA", "GB", "DA", "DB", "S"]
    assert Counter(devices(tiles[TILE].spice)) == {("DA", "GA", "S", "S"): 24, ("DB", "GB", "S", "S"): 24}


def test_common_centroid(tiles, tech):
    layout = tiles[TILE].read()
    nets = Nets(layout, tech)
    centre = layout.top_cell().bbox().center()
    for net in ("GA", "GB"):
        channels = nets.channels(net)
        assert channels.count() == 24, f"{net} reaches {channels.count()} gates"
        assert centroid(channels) == pytest.approx((centre.x, centre.y), abs=1)


# Sides split into a left and a right half, each image still swapped.
def test_centroid_check_sees_split_sides(tmp_path, tech, monkeypatch):
    def split(per_row, rows):
        return [["A" if index < per_row // 2 else "B" for index in range(per_row)] for _ in range(rows)]

    monkeypatch.setattr(sys.modules["geode_tiles.primitives.diff_pair"], "pattern", split)
    layout = export(diff_pair(count=8, rows=4, tech=tech).design, tmp_path / "split.gds", tech)
    nets = Nets(layout, tech)
    assert centroid(nets.channels("GA"))[0] < centroid(nets.channels("GB"))[0]


def test_nets_are_half_turn_images(tiles, tech):
    assert image_faults(tiles[TILE].read(), tech) == []


def test_whole_tile_is_its_own_half_turn(tiles, tech):
    layout = tiles[TILE].read()
    top, turn = layout.top_cell(), half_turn(layout)
    drawn = [(name, layout.layer(*numbers)) for (name, purpose), numbers in tech.layers.entries.items()
             if purpose == "drawing"]
    faults = []
    for name, index in drawn:
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not (region ^ region.transformed(turn)).is_empty():
            faults.append(name)
    assert faults == []
    assert {name for name, index in drawn if not db.Region(top.begin_shapes_rec(index)).is_empty()} >= set(WIRING)


def test_half_turn_detects_longer_gate_wire(tiles, tech):
    layout = tiles[TILE].layout.dup()
    top = layout.top_cell()
    join = Nets(layout, tech).shapes("GA", "Metal3").bbox()
    stub = db.Box(join.left - 1000, join.bottom, join.left + 10, join.bottom + 200)
    top.shapes(layout.layer(*tech.layers[("Metal3", "drawing")])).insert(stub)
    faults = image_faults(layout, tech)
    assert len(faults) == 1 and faults[0].startswith("GB on Metal3 differs"), faults
