# ============================================================================
#  test_caps.py  --  cmim unit, cap_array limits, orders and netlists
# ============================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from geode_tiles.primitives import cap_array
from geode_tiles.primitives.cap_array import MAX_CAPACITORS, arrange
from geode_tiles.primitives.common import MAX_COUNT, MAX_ROWS
from geode_tiles.tech import KitError, Technology
from geode_tiles.tech.cmim import CmimGeometry
from geode_tiles.tech.kit import RESOLUTION
from geode_tiles.tech.pcell import create_variant, new_layout
from geode_tiles.tech.templates import read_units

CASES  = Path(__file__).resolve().parent / "cases"
NM     = round(RESOLUTION * 1000)
PAIR   = {"A": 8, "B": 8}
BINARY = {"C0": 1, "C1": 1, "C2": 2, "C3": 4, "C4": 8}


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def centroid(placed, name):
    units = [position for position, owner in placed.items() if owner == name]
    return (sum(x for x, _ in units) / len(units), sum(y for _, y in units) / len(units))


def centre(placed):
    columns = 1 + max(x for x, _ in placed)
    rows = 1 + max(y for _, y in placed)
    return ((columns - 1) / 2, (rows - 1) / 2)


def distances(placed, name):
    cx, cy = centre(placed)
    return [((x - cx) ** 2 + (y - cy) ** 2) ** 0.5 for (x, y), owner in placed.items() if owner == name]


def device_lines(spice):
    """(top, bottom) of every cap_cmim line."""
    return [tuple(line.split()[1:3]) for line in spice.splitlines() if line.startswith("X") and "cap_cmim" in line]


def placed_units(design):
    """How many units and dummies the design places."""
    return Counter(instance.cellname for instance in design.virtual_instances.values()
                   if instance.cellname.startswith("cmim"))


def pcell_region(layout, cell, tech, name):
    index = layout.layer(*tech.layers[(name, "drawing")])
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
#  cmim unit entry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("units_cmim_missing.toml",  "lacks the table cmim_unit"),
    ("units_cmim_no_side.toml",  "lacks cmim_unit.side_um"),
    ("units_cmim_text.toml",     "cmim_unit.side_um must be a positive number"),
    ("units_cmim_zero.toml",     "cmim_unit.side_um must be a positive number"),
    ("units_cmim_model.toml",    "cmim_unit.model must be a name"),
])
def test_cmim_entry_refused(case, message):
    with pytest.raises(KitError, match=message):
        read_units(CASES / case)


@pytest.mark.parametrize("side, message", [
    (1.0, "under the MIM width rule"),
    (5.0, "too small for two top vias"),
])
def test_cmim_side_refused(tech, side, message):
    with pytest.raises(KitError, match=message):
        CmimGeometry(tech.rules, side)


def test_cmim_unit_near_120_ff(tech):
    geometry = tech.templates["cmim_unit"].geometry
    capacitance = geometry.area * 1.5 + geometry.perimeter * 0.04
    assert capacitance == pytest.approx(120.24, abs=0.01)


def test_cmim_unit_on_top_grid(tech):
    unit = tech.templates["cmim_unit"]
    pitch = tech.grids["placement_cmim"]
    size = [int(v) for v in unit.size()]
    assert size == [int(pitch.vgrid.range[1]), int(pitch.hgrid.range[1])] == [2400, 2400]
    assert size[0] % 800 == 0


def test_cmim_plate_matches_pcell(tech):
    """The template's TOP pin lies on the TopMetal1 plate the PCell draws."""
    unit = tech.templates["cmim_unit"]
    cellname, (x, y), params = unit.pcells[0]
    layout = new_layout()
    cell = create_variant(layout, cellname, params)
    plate = pcell_region(layout, cell, tech, "TopMetal1").bbox()
    mim = pcell_region(layout, cell, tech, "MIM").bbox()
    (x0, y0), (x1, y1) = unit.pin_shapes["TOP"].xy
    assert (plate.left + x * NM, plate.bottom + y * NM, plate.right + x * NM, plate.top + y * NM) == \
        (x0 * NM, y0 * NM, x1 * NM, y1 * NM)
    assert mim.width() == mim.height() == 8900


# ----------------------------------------------------------------------------
#  cap_array parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ({"capacitors": {"C": 0}},                       "count of C must lie from 1 to 256, not 0"),
    ({"capacitors": {"C": MAX_COUNT + 1}},           "count of C must lie from 1 to 256, not 257"),
    ({"capacitors": {"C": 2.5}},                     "count of C must be a whole number"),
    ({"capacitors": {"A": 200, "B": 58}, "order": "common_centroid", "rows": 2},
                                                     "hold 258 units, more than 256"),
    ({"capacitors": {}},                             "capacitors must map names"),
    ({"capacitors": [("C", 4)]},                     "capacitors must map names"),
    ({"order": "checkerboard"},                      "order must be one of plain, common_centroid, binary"),
    ({"order": "Binary"},                            "order must be one of"),
    ({"capacitors": {"A": 7, "B": 8}, "order": "common_centroid", "rows": 3},
                                                     "common_centroid needs even counts, and A is odd"),
    ({"capacitors": PAIR},                           "2 capacitors do not suit order plain, which takes 1"),
    ({"capacitors": {"A": 2, "B": 2, "C": 2}, "order": "common_centroid"},
                                                     "3 capacitors do not suit order common_centroid, which takes 2"),
    ({"capacitors": {"C": 4}, "order": "binary"},    "1 capacitors do not suit order binary, which takes 2 to 8"),
    ({"capacitors": {f"C{k}": 1 for k in range(MAX_CAPACITORS + 1)}, "order": "binary"},
                                                     "9 capacitors do not suit order binary, which takes 2 to 8"),
    ({"rows": 0},                                    "rows must lie from 1 to 16, not 0"),
    ({"rows": MAX_ROWS + 1},                         "rows must lie from 1 to 16, not 17"),
    ({"rows": 3},                                    "4 units do not fill 3 rows evenly"),
    ({"dummies": 1},                                 "dummies must be True or False"),
    ({"capacitors": {"1A": 4}},                      "net name '1A' is not a plain SPICE name"),
    ({"capacitors": {"A": 2, "a": 2}, "order": "common_centroid"},
                                                     "must differ in more than case: A, a"),
    ({"bottom": "C"},                                "must differ in more than case: C"),
    ({"bottom": "VSS!"},                             "net name 'VSS!' is not a plain SPICE name"),
])
def test_cap_array_refused(tech, arguments, message):
    with pytest.raises(ValueError, match=message):
        cap_array(**({"capacitors": {"C": 4}, "order": "plain", "rows": 1} | arguments), tech=tech)


def test_cap_array_wrong_kit():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        cap_array({"C": 4}, tech=Technology("nokit"))


def test_crowded_column_refused(tech):
    with pytest.raises(ValueError, match="column 1 holds 3 capacitors"):
        cap_array(BINARY, order="binary", rows=4, tech=tech)


@pytest.mark.parametrize("arguments", [
    {"capacitors": {"C": 1}},
    {"capacitors": {"C": MAX_COUNT}, "rows": MAX_ROWS, "dummies": False},
    {"capacitors": {"A": 2, "B": 2}, "order": "common_centroid", "rows": 2},
    {"capacitors": {"C0": 1, "C1": 1}, "order": "binary"},
])
def test_cap_array_within_limits(tech, arguments):
    generated = cap_array(**arguments, tech=tech)
    total = sum(arguments["capacitors"].values())
    tops = [top for top, bottom in device_lines(generated.spice) if top != bottom]
    assert len(tops) == total
    assert placed_units(generated.design)["cmim_unit"] == total

# ----------------------------------------------------------------------------
#  Orders
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("counts, rows", [
    ((("A", 8), ("B", 8)), 4),
    ((("A", 16), ("B", 16)), 4),
    ((("A", 8), ("B", 4)), 3),
    ((("A", 6), ("B", 4)), 2),
    ((("A", 100), ("B", 2)), 6),
])
def test_common_centroids_coincide(counts, rows):
    placed = arrange(list(counts), "common_centroid", rows)
    assert Counter(placed.values()) == dict(counts)
    for name, _ in counts:
        assert centroid(placed, name) == pytest.approx(centre(placed))


def test_equal_pair_is_checkerboard():
    placed = arrange([("A", 8), ("B", 8)], "common_centroid", 4)
    for (x, y), name in placed.items():
        assert name == ("A" if (x + y) % 2 == 0 else "B")


@pytest.mark.parametrize("counts, rows", [
    ((("C0", 1), ("C1", 1), ("C2", 2), ("C3", 4), ("C4", 8)), 2),
    ((("C4", 8), ("C3", 4), ("C2", 2), ("C1", 1), ("C0", 1)), 2),
    ((("C0", 1), ("C1", 2), ("C2", 4), ("C3", 8), ("C4", 16)), 1),
    ((("C0", 2), ("C1", 4), ("C2", 8), ("C3", 16)), 2),
])
def test_binary_small_nearer_centre(counts, rows):
    placed = arrange(list(counts), "binary", rows)
    assert Counter(placed.values()) == dict(counts)
    ordered = sorted(counts, key=lambda item: item[1])
    largest = ordered[-1][0]
    for name, _ in ordered[:-1]:
        assert max(distances(placed, name)) < min(distances(placed, largest)), name


def test_binary_even_centroids_at_centre():
    placed = arrange([("C0", 1), ("C1", 1), ("C2", 2), ("C3", 4), ("C4", 8)], "binary", 2)
    for name in ("C2", "C3", "C4"):
        assert centroid(placed, name) == pytest.approx(centre(placed)), name
    # single units beside the centre
    assert centroid(placed, "C0") == pytest.approx(tuple(2 * c - v for c, v in
                                                         zip(centre(placed), centroid(placed, "C1"))))


def test_plain_row_major():
    placed = arrange([("OUT", 16)], "plain", 4)
    assert sorted(placed) == [(x, y) for x in range(4) for y in range(4)]
    assert set(placed.values()) == {"OUT"}


# ----------------------------------------------------------------------------
#  Layout against order, and netlists
# ----------------------------------------------------------------------------

def test_pair_layout_follows_order(tech):
    generated = cap_array(PAIR, order="common_centroid", rows=4, bottom="BOT", tech=tech)
    units = dict(generated.design.virtual_instances)
    pitch = 2400
    for (x, y), owner in arrange(list(PAIR.items()), "common_centroid", 4).items():
        instance = units[f"U{y + 1}_{x + 1}"]
        assert instance.cellname == "cmim_unit"
        assert [int(v) for v in instance.xy] == [(x + 1) * pitch, (y + 1) * pitch]
    assert placed_units(generated.design) == {"cmim_unit": 16, "cmim_dummy": 20}


def test_pair_netlist(tech):
    generated = cap_array(PAIR, order="common_centroid", rows=4, bottom="BOT", tech=tech)
    header = [line for line in generated.spice.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt cap_array A B BOT"]
    assert Counter(device_lines(generated.spice)) == {("A", "BOT"): 8, ("B", "BOT"): 8, ("BOT", "BOT"): 20}


def test_storage_netlist_top_plate_on_out(tiles):
    lines = device_lines(tiles["tile_cap_cstr"].spice)
    assert lines == [("OUT", "VSS")] * 16


def test_without_dummies(tech):
    generated = cap_array({"OUT": 16}, rows=4, dummies=False, bottom="VSS", tech=tech)
    assert placed_units(generated.design) == {"cmim_unit": 16}
    x0, y0, x1, y1 = generated.bbox
    assert (x1 - x0, y1) == (4 * 2400 + 400, 4 * 2400)


def test_top_plate_pins_on_topmetal1(tiles, tech):
    layout = tiles["tile_cap_binary"].read()
    top = layout.top_cell()
    texts = layout.layer(*tech.layers[("TopMetal1", "text")])
    names = sorted(shape.text_string for shape in top.shapes(texts).each(db.Shapes.STexts))
    assert names == ["C0", "C1", "C2", "C3", "C4"]
