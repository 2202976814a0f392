# ============================================================================
#  test_mirror.py  --  stacked mirror limits, netlist and row order
# ============================================================================

import importlib
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest
from conftest import devices, subckt_ports

from geode_tiles.export import export
from geode_tiles.primitives import mirror
from geode_tiles.primitives.common import MAX_ROWS
from geode_tiles.primitives.mirror import MAX_STACK, arrange, link_row
from geode_tiles.tech import KitError, Technology, technology, to_um
from geode_tiles.tech.grids import TRACK_X, TRACK_Y

CASES  = Path(__file__).resolve().parent / "cases"
PAIR   = {"IN": 2, "OUT": 2}
MODULE = importlib.import_module("geode_tiles.primitives.mirror")


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def read_layout(tech, design, folder):
    path = folder / f"{design.cellname}.gds"
    export(design, path, tech)
    layout = db.Layout()
    layout.read(str(path))
    return layout


class Probe:
    """Nets of the drawn metals from Metal1 to Metal3, named by their labels."""

    def __init__(self, layout, tech):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
        layers = {}
        for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            layers[name] = self.l2n.make_layer(layout.layer(*tech.layers[(name, "drawing")]), name)
            self.l2n.connect(layers[name])
        ordered = list(layers.values())
        for lower, upper in zip(ordered, ordered[1:]):
            self.l2n.connect(lower, upper)
        for name in ("Metal1", "Metal3"):
            texts = self.l2n.make_text_layer(layout.layer(*tech.layers[(name, "text")]), f"{name}_text")
            self.l2n.connect(layers[name], texts)
        self.metal1 = layers["Metal1"]
        self.l2n.extract_netlist()

    def net(self, point):
        net = self.l2n.probe_net(self.metal1, point)
        return net.name if net is not None and net.name else None


def pin_centre(unit, name):
    (x0, y0), (x1, y1) = unit.pin_shapes[name].xy.tolist()
    return db.DPoint(to_um(x0 + x1) / 2, to_um(y0 + y1) / 2)


def units_by_row(layout, tech, template):
    """Active units of each row, left to right, as (instance, gate centre in um), and the row's top drain net."""
    cell = layout.cell(template)
    channel = (db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers[("GatPoly", "drawing")]))) &
               db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers[("Activ", "drawing")]))))
    centre = channel.bbox().center().to_dtype(layout.dbu)
    rows = {}
    for instance in layout.top_cell().each_inst():
        if instance.cell.name == template:
            row = round(instance.dbbox().center().y, 3)
            rows.setdefault(row, []).append((instance, instance.dcplx_trans * centre))

    # branch of each row
    probe = Probe(layout, tech)
    drain = pin_centre(tech.templates[template], "D")
    found = {}
    for row, units in rows.items():
        units.sort(key=lambda unit: unit[1].x)
        found[row] = (units, probe.net(units[-1][0].dcplx_trans * drain))
    return found


def centroids(layout, tech, template):
    """Centroid of each branch's gates, the branch read from its rows' top drains."""
    sums = {}
    for units, branch in units_by_row(layout, tech, template).values():
        for _, point in units:
            x, y, n = sums.get(branch, (0.0, 0.0, 0))
            sums[branch] = (x + point.x, y + point.y, n + 1)
    return {branch: (round(x / n, 4), round(y / n, 4)) for branch, (x, y, n) in sums.items()}


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def test_small_netlist(tech):
    generated = mirror("nmos_hv_unit", counts=PAIR, stack=3, diode="IN", tech=tech)
    assert subckt_ports(generated.spice) == ["IN", "OUT", "VSS"]
    found = devices(generated.spice)
    assert len(found) == 12
    assert {gate for _, gate, _, _ in found} == {"IN"}
    assert {bulk for _, _, _, bulk in found} == {"VSS"}
    assert generated.spice.count("sg13_hv_nmos w=2u l=8u ng=1") == 12

    # series nodes, each one drain and one source
    drains = Counter(drain for drain, _, _, _ in found)
    sources = Counter(source for _, _, source, _ in found)
    inner = set(drains) - {"IN", "OUT"}
    assert len(inner) == 8
    assert all(drains[net] == 1 and sources[net] == 1 for net in inner)
    assert not inner & set(subckt_ports(generated.spice))

    # two stacks on each branch, three deep
    assert drains["IN"] == 2 and drains["OUT"] == 2 and sources["VSS"] == 4
    by_source = {source: (drain, source) for drain, _, source, _ in found if source != "VSS"}
    for drain, _, source, _ in found:
        if source == "VSS":
            depth, node = 1, drain
            while node in by_source:
                depth, node = depth + 1, by_source[node][0]
            assert depth == 3 and node in ("IN", "OUT")


def test_diode_branch_sets_the_gate(tech):
    generated = mirror("nmos_hv_unit", counts={"A": 2, "B": 2}, stack=1, diode="B", tech=tech)
    assert Counter(devices(generated.spice)) == {("A", "B", "VSS", "VSS"): 2, ("B", "B", "VSS", "VSS"): 2}


def test_pmos_mirror_rail_holds_the_well(tech):
    generated = mirror("pmos_hv_unit", counts=PAIR, stack=2, diode="IN", rail="VDD", tech=tech)
    assert subckt_ports(generated.spice) == ["IN", "OUT", "VDD"]
    assert generated.ring == ("n", "VDD")
    found = devices(generated.spice)
    assert {bulk for _, _, _, bulk in found} == {"VDD"}
    assert sum(source == "VDD" for _, _, source, _ in found) == 4
    assert generated.spice.count("sg13_hv_pmos w=8u l=5u ng=1") == 8

# ----------------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("counts, stack, message", [
    ({"IN": 0, "OUT": 2},             1,             "count of IN must lie from 1 to 16, not 0"),
    ({"IN": 2, "OUT": MAX_ROWS + 2},  1,             "count of OUT must lie from 1 to 16, not 18"),
    ({"IN": 8, "OUT": 10},            1,             "the branches take 18 rows, more than 16"),
    ({"IN": 10, "OUT": 8},            1,             "the branches take 18 rows, more than 16"),
    (PAIR,                            0,             "stack must lie from 1 to 16, not 0"),
    (PAIR,                            MAX_STACK + 1, "stack must lie from 1 to 16, not 17"),
    (PAIR,                            2.5,           "stack must be a whole number, not 2.5"),
    (PAIR,                            True,          "stack must be a whole number, not True"),
    (PAIR,                            "4",           "stack must be a whole number, not '4'"),
])
def test_limits(tech, counts, stack, message):
    with pytest.raises(ValueError, match=message):
        mirror("nmos_hv_unit", counts=counts, stack=stack, diode="IN", tech=tech)


# The top stack takes seconds to draw, so it stands on four rows.
@pytest.mark.parametrize("counts, stack", [({"IN": 8, "OUT": 8}, 1), (PAIR, MAX_STACK)])
def test_within_limits(tech, counts, stack):
    generated = mirror("nmos_hv_unit", counts=counts, stack=stack, diode="IN", tech=tech)
    width, height = (int(value) for value in tech.templates["nmos_hv_unit"].size())
    rows = sum(counts.values())
    assert len(devices(generated.spice)) == rows * stack
    assert generated.bbox == (0, 0, (stack + 2) * width, rows * height)


@pytest.mark.parametrize("counts, odd", [
    ({"IN": 3, "OUT": 4}, "IN is"),
    ({"IN": 4, "OUT": 1}, "OUT is"),
    ({"IN": 1, "OUT": 3}, "IN, OUT are"),
])
def test_odd_count_refused(tech, counts, odd):
    with pytest.raises(ValueError, match=f"common centroid needs an even count in every branch, and {odd} odd"):
        mirror("nmos_hv_unit", counts=counts, stack=2, diode="IN", tech=tech)


@pytest.mark.parametrize("diode, message", [
    ("X",   "diode names 'X', which is not a branch of IN, OUT"),
    ("in",  "diode names 'in', which is not a branch of IN, OUT"),
    (None,  "diode names None, which is not a branch of IN, OUT"),
    (["IN"], r"diode names \['IN'\], which is not a branch of IN, OUT"),
])
def test_unknown_diode_refused(tech, diode, message):
    with pytest.raises(ValueError, match=message):
        mirror("nmos_hv_unit", counts=PAIR, stack=2, diode=diode, tech=tech)


@pytest.mark.parametrize("counts, message", [
    ({"IN": "2", "OUT": 2},       "count of IN must be a whole number, not '2'"),
    ({"IN": 2.0, "OUT": 2},       "count of IN must be a whole number, not 2.0"),
    ({"IN": None, "OUT": 2},      "count of IN must be a whole number, not None"),
    ({"IN": 2, "1OUT": 2},        "branch name '1OUT' is not a plain SPICE name"),
    ({"IN": 2, "": 2},            "branch name '' is not a plain SPICE name"),
    ({"IN": 2, 5: 2},             "branch name 5 is not a plain SPICE name"),
    ({"IN": 2, "in": 2},          "net names must differ in more than case: IN, in"),
    ({"IN": 2, "vss": 2},         "net names must differ in more than case: VSS, vss"),
    ({"IN": 2, "in_0_1": 2},      "IN_0_1 would name both a port and a node inside a stack"),
    ({"IN": 4},                   "counts must map at least two branch names"),
    ([("IN", 2), ("OUT", 2)],     "counts must map at least two branch names"),
    (None,                        "counts must map at least two branch names"),
])
def test_garbled_branch_entry_refused(tech, counts, message):
    with pytest.raises(ValueError, match=message):
        mirror("nmos_hv_unit", counts=counts, stack=2, diode="IN", tech=tech)


@pytest.mark.parametrize("template", ["nmos_lv_unit", "pmos_hv_pr", "nmos_hv_dummy", "ptap_unit", "cmim_unit"])
def test_other_template_refused(tech, template):
    with pytest.raises(ValueError, match=f"mirror draws nmos_hv_unit or pmos_hv_unit, not '{template}'"):
        mirror(template, counts=PAIR, stack=2, diode="IN", tech=tech)


@pytest.mark.parametrize("template, rail, message", [
    ("nmos_hv_unit", "VDD", "the rail of a nmos_hv_unit mirror is the substrate, VSS, not 'VDD'"),
    ("pmos_hv_unit", None,  "a pmos_hv_unit mirror needs the name of its rail"),
    ("pmos_hv_unit", "VSS", "plain SPICE name other than VSS, not 'VSS'"),
    ("pmos_hv_unit", "vss", "plain SPICE name other than VSS, not 'vss'"),
    ("pmos_hv_unit", "V D", "plain SPICE name other than VSS, not 'V D'"),
    ("pmos_hv_unit", "OUT", "net names must differ in more than case: OUT"),
])
def test_rail_refused(tech, template, rail, message):
    with pytest.raises(ValueError, match=message):
        mirror(template, counts=PAIR, stack=2, diode="IN", rail=rail, tech=tech)


# ----------------------------------------------------------------------------
#  Unit geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("template, row", [("nmos_hv_unit", 5), ("pmos_hv_unit", 12), ("pmos_hv_pr", 2)])
def test_link_row_on_the_source_strip(tech, template, row):
    geometry = tech.templates[template].geometry
    top = geometry.offset_y + geometry.width
    assert link_row(geometry) == row
    assert row * to_um(TRACK_Y) + geometry.contact / 2 <= top + 1e-9
    if row < geometry.drain_rows[len(geometry.drain_rows) // 2]:
        assert (row + 1) * to_um(TRACK_Y) + geometry.contact / 2 > top


# A unit too narrow for the link, or too short for two vias, cannot be stacked.
def test_link_row_needs_a_drain_row_on_the_strip():
    geometry = SimpleNamespace(offset_y=0.75, width=0.15, contact=0.16, drain_rows=[2, 3])
    with pytest.raises(ValueError, match="no drain row of the unit lies on its source strip"):
        link_row(geometry)


# ----------------------------------------------------------------------------
#  Kit and unit entry
# ----------------------------------------------------------------------------

def test_wrong_kit_refused():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        mirror("nmos_hv_unit", counts=PAIR, stack=2, diode="IN", tech=Technology(kit="nokit"))


def test_wrong_kit_refused_by_the_cached_technology():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        technology("nokit")


def test_garbled_unit_entry_refused():
    with pytest.raises(KitError, match="nmos_hv_unit.finger_width_um must be a positive number"):
        Technology(units_file=CASES / "units_hv_text_width.toml")

# ----------------------------------------------------------------------------
#  Row order
# ----------------------------------------------------------------------------


def test_row_order_of_the_load():
    assert arrange([("IN", 4), ("OUT", 4)], "IN") == ["OUT", "OUT", "IN", "IN", "IN", "IN", "OUT", "OUT"]


@pytest.mark.parametrize("branches, diode", [
    ([("IN", 2), ("OUT", 2)], "OUT"),
    ([("A", 2), ("B", 6), ("C", 4)], "B"),
    ([("A", 4), ("B", 2), ("C", 2), ("D", 8)], "A"),
])
def test_row_order_is_symmetric(branches, diode):
    order = arrange(branches, diode)
    count = dict(branches)[diode]
    first = (len(order) - count) // 2
    assert order == order[::-1]
    assert order[first:first + count] == [diode] * count
    assert Counter(order) == dict(branches)


def test_tile_is_common_centroid(tiles, tech):
    found = centroids(tiles["tile_nmos_hv_mirror"].read(), tech, "nmos_hv_unit")
    assert sorted(found) == ["IN", "OUT"]
    assert found["IN"] == found["OUT"]


def test_tile_diode_rows_in_the_middle(tiles, tech):
    rows = units_by_row(tiles["tile_nmos_hv_mirror"].read(), tech, "nmos_hv_unit")
    assert [rows[y][1] for y in sorted(rows)] == ["OUT", "OUT", "IN", "IN", "IN", "IN", "OUT", "OUT"]
    assert all(len(units) == 4 for units, _ in rows.values())


# Every gate on the diode branch, the first unit of each stack on the rail
# and the others on series nodes, as drawn.
def test_tile_gates_and_rail(tiles, tech):
    layout = tiles["tile_nmos_hv_mirror"].read()
    unit = tech.templates["nmos_hv_unit"]
    probe = Probe(layout, tech)
    gate, source = pin_centre(unit, "G"), pin_centre(unit, "S")
    for units, _ in units_by_row(layout, tech, "nmos_hv_unit").values():
        assert [probe.net(instance.dcplx_trans * gate) for instance, _ in units] == ["IN"] * 4
        assert [probe.net(instance.dcplx_trans * source) for instance, _ in units] == ["VSS", None, None, None]


def test_pmos_mirror_is_common_centroid(tech, tmp_path):
    counts = {"A": 2, "B": 4, "C": 2}
    generated = mirror("pmos_hv_unit", counts=counts, stack=2, diode="B", rail="VDD", name="probe", tech=tech)
    found = centroids(read_layout(tech, generated.design, tmp_path), tech, "pmos_hv_unit")
    assert sorted(found) == ["A", "B", "C"]
    assert found["A"] == found["B"] == found["C"]


# A row order that is not common centroid must show in the reading.
def test_skewed_order_is_caught(tech, tmp_path, monkeypatch):
    monkeypatch.setattr(MODULE, "arrange", lambda branches, diode: ["IN", "IN", "OUT", "OUT"])
    generated = mirror("nmos_hv_unit", counts=PAIR, stack=2, diode="IN", name="skewed", tech=tech)
    found = centroids(read_layout(tech, generated.design, tmp_path), tech, "nmos_hv_unit")
    assert found["IN"][0] == found["OUT"][0]
    assert found["IN"][1] < found["OUT"][1]
