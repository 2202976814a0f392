# ============================================================================
#  test_primitives.py  --  primitive parameters, limits and netlists
# ============================================================================

from collections import Counter

import pytest
from conftest import devices, subckt_ports

from geode_tiles.primitives import cross_pair, guard_ring, mos_array
from geode_tiles.primitives.common import MAX_COUNT, MAX_ROWS
from geode_tiles.primitives.cross_pair import pattern
from geode_tiles.tech.grids import TAP_X, TAP_Y

BOX = (0, 0, 4 * TAP_X, 4 * TAP_Y)     # four by four ties inside


# ----------------------------------------------------------------------------
#  mos_array parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, rows, message", [
    (0,             1,            "count must lie from 1 to 256, not 0"),
    (MAX_COUNT + 1, 1,            "count must lie from 1 to 256, not 257"),
    (-8,            1,            "count must lie from 1 to 256, not -8"),
    (2.5,           1,            "count must be a whole number, not 2.5"),
    (True,          1,            "count must be a whole number, not True"),
    ("8",           1,            "count must be a whole number, not '8'"),
    (8,             0,            "rows must lie from 1 to 16, not 0"),
    (34,            MAX_ROWS + 1, "rows must lie from 1 to 16, not 17"),
    (8,             -2,           "rows must lie from 1 to 16, not -2"),
    (8,             2.5,          "rows must be a whole number, not 2.5"),
    (8,             True,         "rows must be a whole number, not True"),
    (8,             "2",          "rows must be a whole number, not '2'"),
    (8,             3,            "count 8 does not fill 3 rows evenly"),
    (MAX_ROWS + 1,  MAX_ROWS,     "count 17 does not fill 16 rows evenly"),
])
def test_mos_array_refused(tech, count, rows, message):
    with pytest.raises(ValueError, match=message):
        mos_array(count=count, rows=rows, tech=tech)


@pytest.mark.parametrize("make", [mos_array, cross_pair])
@pytest.mark.parametrize("template", ["ptap_unit", "nmos_lv_dummy", "pmos_hv_dummy"])
def test_other_template_refused(tech, make, template):
    with pytest.raises(ValueError, match=f"pmos_lv_unit.*, not '{template}'"):
        make(template=template, count=8, tech=tech)


def test_cross_pair_is_lv_only(tech):
    with pytest.raises(ValueError, match="draws nmos_lv_unit or pmos_lv_unit, not 'pmos_hv_unit'"):
        cross_pair(template="pmos_hv_unit", count=8, tech=tech)


@pytest.mark.parametrize("template, model", [("pmos_hv_unit", "sg13_hv_pmos"), ("nmos_hv_unit", "sg13_hv_nmos")])
def test_mos_array_of_hv_units(tech, template, model):
    generated = mos_array(template=template, count=4, rows=2, tech=tech)
    width = int(tech.templates[template].size()[0])
    assert generated.bbox[2] == 4 * width
    assert generated.spice.count(model) == 4


def test_mos_array_without_dummies(tech):
    generated = mos_array(count=8, rows=2, dummies=False, tech=tech)
    width = int(tech.templates["nmos_lv_unit"].size()[0])
    assert generated.bbox[2] == 4 * width
    assert generated.ties == []
    assert generated.spice.count("sg13_lv_nmos") == 8


def test_mos_array_dummies_flag(tech):
    with pytest.raises(ValueError, match="dummies must be True or False"):
        mos_array(count=8, dummies=1, tech=tech)


# The top count takes seconds to draw, so a mid count stands in for it.
@pytest.mark.parametrize("count, rows", [(1, 1), (MAX_ROWS, MAX_ROWS), (MAX_COUNT // 4, 4)])
def test_mos_array_within_limits(tech, count, rows):
    generated = mos_array(count=count, rows=rows, tech=tech)
    unit_height = int(tech.templates["nmos_lv_unit"].size()[1])
    assert len(devices(generated.spice)) == count
    assert generated.bbox[3] == rows * unit_height


# ----------------------------------------------------------------------------
#  cross_pair and guard_ring parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, message", [
    (0,                  "count must lie from 1 to 128, not 0"),
    (MAX_COUNT // 2 + 1, "count must lie from 1 to 128, not 129"),
    (2.5,                "count must be a whole number, not 2.5"),
    (True,               "count must be a whole number, not True"),
])
@pytest.mark.parametrize("template", ["nmos_lv_unit", "pmos_lv_unit"])
def test_cross_pair_refused(tech, template, count, message):
    with pytest.raises(ValueError, match=message):
        cross_pair(template=template, count=count, tech=tech)


@pytest.mark.parametrize("template, well, message", [
    ("pmos_lv_unit", "VSS", "well of a pmos_lv_unit pair sits on S, not 'VSS'"),
    ("pmos_lv_unit", "OUT", "well of a pmos_lv_unit pair sits on S, not 'OUT'"),
    ("nmos_lv_unit", "S",   "well of a nmos_lv_unit pair sits on VSS, not 'S'"),
])
def test_cross_pair_wrong_well(tech, template, well, message):
    with pytest.raises(ValueError, match=message):
        cross_pair(template=template, count=2, well=well, tech=tech)


def test_cross_pair_smallest(tech):
    generated = cross_pair(count=1, tech=tech)
    assert sorted(devices(generated.spice)) == [("ON", "OP", "S", "VSS"), ("OP", "ON", "S", "VSS")]


@pytest.mark.parametrize("arguments, message", [
    ({"kind": "x"},                          "kind must be one of \\['n', 'p'\\], not 'x'"),
    ({"width": 0},                           "width must lie from 1 to 8, not 0"),
    ({"width": 9},                           "width must lie from 1 to 8, not 9"),
    ({"width": 1.5},                         "width must be a whole number"),
    ({"box": (0, 0, 0, 0)},                  "encloses nothing"),
    ({"box": (96, 84, 0, 0)},                "encloses nothing"),
    ({"box": (0, 0, 96, 0)},                 "encloses nothing"),
    ({"net": "OUT"},                         "a p ring ties the substrate, which is VSS, not 'OUT'"),
    ({"kind": "n", "width": 1, "net": "W"},  "width must lie from 2 to 8, not 1"),
    ({"kind": "n", "width": 9, "net": "W"},  "width must lie from 2 to 8, not 9"),
    ({"kind": "n", "width": 2},              "an n ring needs the name of its well's net, other than VSS, not None"),
    ({"kind": "n", "width": 2, "net": "VSS"}, "other than VSS, not 'VSS'"),
    ({"kind": "n", "width": 2, "net": "O T"}, "other than VSS, not 'O T'"),
    ({"kind": "n", "width": 2, "net": ""},   "other than VSS, not ''"),
    ({"kind": "n", "width": 2, "net": 5},    "other than VSS, not 5"),
])
def test_guard_ring_refused(tech, arguments, message):
    with pytest.raises(ValueError, match=message):
        guard_ring(**({"kind": "p", "box": BOX, "width": 1} | arguments), tech=tech)


@pytest.mark.parametrize("kind, net, width", [("p", "VSS", 1), ("p", "VSS", 8), ("n", "OUT", 2), ("n", "W", 8)])
def test_guard_ring_within_limits(tech, kind, net, width):
    generated = guard_ring(kind, BOX, width=width, net=net, tech=tech)
    inner = generated.ties[0]
    outer = generated.bbox
    assert (inner[0] - outer[0], inner[1] - outer[1]) == (width * TAP_X, width * TAP_Y)
    assert (outer[2] - inner[2], outer[3] - inner[3]) == (width * TAP_X, width * TAP_Y)
    assert generated.ring == (kind, net) and generated.ports == [net]


def test_n_ring_draws_its_well(tech):
    def wells(kind, net):
        design = guard_ring(kind, BOX, net=net, tech=tech).design
        return [element.xy.tolist() for _, element in design.items() if getattr(element, "layer", None) is not None
                and list(element.layer) == ["NWell", "drawing"]]

    outer = guard_ring("n", BOX, net="W", tech=tech).bbox
    margin = round(tech.rules["NW_e"] / 0.005)
    assert wells("n", "W") == [[[outer[0] - margin, outer[1] - margin], [outer[2] + margin, outer[3] + margin]]]
    assert wells("p", "VSS") == []


# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

def test_mos_array_netlist(tech):
    spice = mos_array(count=8, tech=tech).spice
    assert subckt_ports(spice) == ["D", "G", "S", "VSS"]
    assert devices(spice) == [("D", "G", "S", "VSS")] * 8


def test_cross_pair_netlist(tech):
    spice = cross_pair(count=8, tech=tech).spice
    assert subckt_ports(spice) == ["OP", "ON", "S", "VSS"]
    found = Counter(devices(spice))
    assert found == {("OP", "ON", "S", "VSS"): 8, ("ON", "OP", "S", "VSS"): 8}


def test_guard_ring_netlist(tech):
    spice = guard_ring("p", BOX, tech=tech).spice
    assert subckt_ports(spice) == ["VSS"]
    assert devices(spice) == []
    assert subckt_ports(guard_ring("n", BOX, net="OUT", tech=tech).spice) == ["OUT"]


def test_pmos_array_netlist(tech):
    generated = mos_array("pmos_lv_unit", count=4, tech=tech)
    assert subckt_ports(generated.spice) == ["D", "G", "S", "W"]
    assert devices(generated.spice) == [("D", "G", "S", "W")] * 4
    assert generated.spice.count("sg13_lv_pmos") == 4 and generated.ring == ("n", "W")


def test_pmos_cross_pair_netlist(tech):
    generated = cross_pair("pmos_lv_unit", count=16, tech=tech)
    assert subckt_ports(generated.spice) == ["OP", "ON", "S"]
    assert Counter(devices(generated.spice)) == {("OP", "ON", "S", "S"): 16, ("ON", "OP", "S", "S"): 16}
    assert generated.spice.count("sg13_lv_pmos") == 32 and generated.ring == ("n", "S")


@pytest.mark.parametrize("count", range(1, 10))
def test_pattern_balanced(count):
    rows = pattern(count)
    assert [len(row) for row in rows] == [count, count]
    sides = Counter(side for row in rows for side in row)
    assert sides == {"A": count, "B": count}


@pytest.mark.parametrize("count", range(1, 10))
def test_pattern_half_turn(count):
    first, second = pattern(count)
    swap = {"A": "B", "B": "A"}
    assert second == [swap[side] for side in reversed(first)]


# ----------------------------------------------------------------------------
#  Source on the ring
# ----------------------------------------------------------------------------

def test_nmos_pair_source_on_ring(tech):
    generated = cross_pair("nmos_lv_unit", count=4, tie_source=True, tech=tech)
    assert subckt_ports(generated.spice) == ["OP", "ON", "VSS"]
    assert Counter(devices(generated.spice)) == {("OP", "ON", "VSS", "VSS"): 4, ("ON", "OP", "VSS", "VSS"): 4}
    pins = sorted(element.netname for _, element in generated.design.items() if type(element).__name__ == "Pin")
    assert pins == ["ON", "OP", "VSS"]


def test_source_on_ring_draws_via1_at_joins(tech):
    def cuts(generated):
        return sum(1 for _, element in generated.design.items()
                   if getattr(element, "cellname", None) == "via_m1m2")

    apart = cross_pair("nmos_lv_unit", count=4, tech=tech)
    joined = cross_pair("nmos_lv_unit", count=4, tie_source=True, tech=tech)
    assert cuts(joined) == cuts(apart) + 4


@pytest.mark.parametrize("value", [1, "yes", None])
def test_tie_source_must_be_bool(tech, value):
    with pytest.raises(ValueError, match="tie_source must be True or False"):
        cross_pair("nmos_lv_unit", count=2, tie_source=value, tech=tech)


# ----------------------------------------------------------------------------
#  Rows and plates of the cross pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, rows, message", [
    (8,  3,            "rows must lie from 2 to 16, not 3|16 units do not fill 3 rows"),
    (8,  1,            "rows must lie from 2 to 16, not 1"),
    (8,  MAX_ROWS + 2, "rows must lie from 2 to 16, not 18"),
    (3,  4,            "6 units do not fill 4 rows in pairs of rows evenly"),
    (5,  6,            "10 units do not fill 6 rows in pairs of rows evenly"),
    (8,  2.0,          "rows must be a whole number, not 2.0"),
])
def test_cross_pair_rows_refused(tech, count, rows, message):
    with pytest.raises(ValueError, match=message):
        cross_pair(count=count, rows=rows, tech=tech)


@pytest.mark.parametrize("value", [1, "yes", None])
def test_plates_must_be_bool(tech, value):
    with pytest.raises(ValueError, match="plates must be True or False"):
        cross_pair(count=2, plates=value, tech=tech)


@pytest.mark.parametrize("template, count, rows", [("nmos_lv_unit", 8, 2), ("pmos_lv_unit", 16, 4),
                                                    ("nmos_lv_unit", 6, 6)])
def test_rows_keep_the_netlist(tech, template, count, rows):
    two = cross_pair(template, count=count, tech=tech)
    more = cross_pair(template, count=count, rows=rows, plates=True, tech=tech)
    assert Counter(devices(more.spice)) == Counter(devices(two.spice))
    assert more.bbox[3] == rows // 2 * two.bbox[3]


def pins_of(generated):
    return {(element.netname, element.layer[0]) for _, element in generated.design.items()
            if type(element).__name__ == "Pin"}


def test_plates_carry_op_and_on(tech):
    plain = cross_pair("nmos_lv_unit", count=8, tech=tech)
    plated = cross_pair("nmos_lv_unit", count=8, plates=True, tech=tech)
    assert pins_of(plain) == {("OP", "Metal3"), ("ON", "Metal3"), ("S", "Metal3")}
    assert pins_of(plated) == {("OP", "Metal5"), ("ON", "Metal5"), ("S", "Metal3")}


def test_plates_are_half_turn_images(tech):
    generated = cross_pair("pmos_lv_unit", count=16, rows=4, plates=True, tech=tech)
    width, height = generated.bbox[2], generated.bbox[3]
    boxes = {element.netname: element.xy.tolist() for _, element in generated.design.items()
             if type(element).__name__ == "Pin" and element.layer[0] == "Metal5"}
    (x0, y0), (x1, y1) = boxes["OP"]
    assert boxes["ON"] == [[width - x1, height - y1], [width - x0, height - y0]]
    assert x1 < width // 2 < width - x1
