# ============================================================================
#  test_rectifier_layout.py  --  rectifier layout generator
# ============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from geode_tiles.block import Block, moved
from geode_tiles.export import export
from geode_tiles.tech import Technology
from geode_tiles.tech.templates import UNITS_FILE as UNITS
from geode_tiles.rings import check

ROOT      = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "blocks" / "rectifier" / "layout.py"

spec = importlib.util.spec_from_file_location("rectifier_layout", GENERATOR)
generator = importlib.util.module_from_spec(spec)
sys.modules["rectifier_layout"] = generator
spec.loader.exec_module(generator)


@pytest.fixture(scope="module")
def built(tech, tmp_path_factory):
    path = tmp_path_factory.mktemp("rectifier") / "rectifier.gds"
    export(generator.rectifier(tech), path, tech)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def region(layout, tech, name, purpose="drawing"):
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layers[(name, purpose)])))
    return shapes.merged()


def labels(layout, tech, metal):
    index = layout.layer(*tech.layers[(metal, "text")])
    return sorted(shape.text_string for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts))


# ----------------------------------------------------------------------------
#  Ports and rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("metal, nets", [
    ("Metal1",    ["OUT", "VSS"]),
    ("Metal5",    ["ON", "OP"]),
    ("TopMetal1", ["OUT"]),
])
def test_port_labels(built, tech, metal, nets):
    _, layout = built
    assert labels(layout, tech, metal) == nets


def test_labels_on_their_metal(built, tech):
    _, layout = built
    top = layout.top_cell()
    for metal in ("Metal1", "Metal5", "TopMetal1"):
        metal_region = region(layout, tech, metal)
        for shape in top.shapes(layout.layer(*tech.layers[(metal, "text")])).each(db.Shapes.STexts):
            assert metal_region.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))), \
                f"{shape.text_string} on {metal} lies off the metal"


def test_rings(built, tech):
    path, _ = built
    verdict = check(path, tech.layers)
    assert verdict.passed, verdict.line()
    assert sorted(str(ring) for ring in verdict.rings) == ["n on OUT (1 hole)", "p on VSS (1 hole)"]


def test_moved_box():
    assert moved((0, 10, 20, 30), (5, -40)) == (5, -30, 25, -10)


def test_placed_primitive_reports_its_box(tech):
    nmos = generator.parts(tech, generator.sizes(tech))[0]
    x0, y0, x1, y1 = nmos.bbox
    assert Block("placed", tech).place(nmos, (480, -420)) == (x0 + 480, y0 - 420, x1 + 480, y1 - 420)


# ----------------------------------------------------------------------------
#  Symmetry of OP and ON
# ----------------------------------------------------------------------------

# Metal4 is left out, since the pairs' strips follow a half turn, which
# test_tiles.py checks.
@pytest.mark.parametrize("metal", ["Metal5", "TopMetal1", "TopMetal2"])
def test_upper_metals_mirrored(built, tech, metal):
    _, layout = built
    axis = round(generator.sizes(tech).axis(tech) / layout.dbu)
    shapes = region(layout, tech, metal)
    assert not shapes.is_empty()
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, 2 * axis, 0))
    assert (shapes ^ mirrored).is_empty()


def test_op_line_found_by_mirror_test(built, tech):
    _, layout = built
    shapes = region(layout, tech, "Metal5")
    extra = shapes + db.Region(db.Box(0, -4000, 400, -3000))
    axis = round(generator.sizes(tech).axis(tech) / layout.dbu)
    assert not (extra ^ extra.transformed(db.Trans(db.Trans.M90, 2 * axis, 0))).is_empty()


# ----------------------------------------------------------------------------
#  Nothing between OP and ON
# ----------------------------------------------------------------------------

def sheets(layout, tech):
    """The Metal5 sheets of OP and ON, found under their labels."""
    metal5 = region(layout, tech, "Metal5")
    found = {}
    texts = layout.top_cell().shapes(layout.layer(*tech.layers[("Metal5", "text")]))
    for shape in texts.each(db.Shapes.STexts):
        point = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))
        found[shape.text_string] = metal5.interacting(point).bbox()
    return found


def test_gap_between_sheets_is_empty(built, tech):
    _, layout = built
    found = sheets(layout, tech)
    op, on = found["OP"], found["ON"]
    assert op.right < on.left and op.bottom == on.bottom and op.top == on.top
    gap = db.Region(db.Box(op.right, op.bottom, on.left, op.top))
    for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert (region(layout, tech, metal) & gap).is_empty(), metal


def test_gap_test_finds_a_wire(built, tech):
    _, layout = built
    found = sheets(layout, tech)
    op, on = found["OP"], found["ON"]
    copy = layout.dup()
    wire = db.Box((op.right + on.left) // 2 - 100, op.bottom, (op.right + on.left) // 2 + 100, op.top)
    copy.top_cell().shapes(copy.layer(*tech.layers[("Metal4", "drawing")])).insert(wire)
    gap = db.Region(db.Box(op.right, op.bottom, on.left, op.top))
    assert not (region(copy, tech, "Metal4") & gap).is_empty()


# ----------------------------------------------------------------------------
#  Sizes of each finger width
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, expected", [(0.5, (16, 32, 8)), (1.0, (8, 16, 8)), (2.0, (4, 8, 4)),
                                             (4.0, (2, 4, 2))])
def test_counts_hold_total_width(tmp_path, width, expected):
    units = tmp_path / "units.toml"
    units.write_text(re.sub(r"(?m)^finger_width_um\s*=.*$", f"finger_width_um = {width}", UNITS.read_text()))
    # finger study's gate widths
    drawn = generator.sizes(Technology(units_file=units), 16.0, 32.0)
    assert (drawn.nmos, drawn.pmos, drawn.per_row) == expected
    assert drawn.nmos_rows % 2 == 0 and drawn.pmos_rows % 2 == 0


def test_library_unit_gives_the_signed_off_grid(tech):
    drawn = generator.sizes(tech)
    assert (drawn.nmos, drawn.pmos, drawn.per_row) == (5, 10, 5)
    assert (drawn.nmos_rows, drawn.pmos_rows, drawn.columns) == (2, 4, 7)
    assert drawn.axis(tech) == pytest.approx(6.72)


@pytest.mark.parametrize("widths, message", [((15.0, 32.0), "15.0 um of NMOS"), ((16.0, 31.0), "31.0 um of PMOS"),
                                             ((0.0, 32.0), "0.0 um of NMOS")])
def test_width_of_no_whole_count_fails(tech, widths, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        generator.sizes(tech, *widths)


def test_odd_count_falls_back_to_narrower_rows(tech):
    # odd count, one per row
    assert generator.sizes(tech, 6.0, 32.0).per_row == 1
    assert generator.sizes(tech, 24.0, 32.0).per_row == 4


# ----------------------------------------------------------------------------
#  Parts left out for the wiring trace
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bare(tech, tmp_path_factory):
    path = tmp_path_factory.mktemp("bare") / "rectifier.gds"
    export(generator.rectifier(tech, without=generator.PARTS), path, tech)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_bare_copy_keeps_pairs_and_sheets(built, bare, tech):
    _, layout = built
    for metal in ("MIM", "TopMetal1", "TopMetal2"):
        assert not region(layout, tech, metal).is_empty(), metal
        assert region(bare, tech, metal).is_empty(), metal

    # the OP and ON sheets, over the pairs' plates, are all the Metal5 left
    found = sheets(bare, tech)
    assert found == sheets(layout, tech)
    assert (region(bare, tech, "Metal5") ^ db.Region([found["OP"], found["ON"]])).is_empty()


@pytest.mark.parametrize("without, message", [
    (("cstr", "plates"), "no part plates to leave out"),
    (("out",),           "C_STR hangs on the OUT and VSS wiring"),
    (("vss",),           "C_STR hangs on the OUT and VSS wiring"),
])
def test_part_refused(tech, without, message):
    with pytest.raises(ValueError, match=message):
        generator.rectifier(tech, without=without)


def test_command_line_refuses_a_part(tmp_path, capsys):
    assert generator.main(["--out", str(tmp_path), "--without", "out"]) == 1
    assert "C_STR hangs on the OUT and VSS wiring" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
