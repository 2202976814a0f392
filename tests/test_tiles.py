# ============================================================================
#  test_tiles.py  --  tile list, guard-ring closure and cross-pair symmetry
# ============================================================================

import klayout.db as db
import pytest

from conftest import tie_instances
from geode_tiles.rings import judge
from geode_tiles.tiles import BUILDERS, CELLS_FILE, build_tile, read_cells

CELLS_HEADER = "[library]\ncells = "
OPEN_RING    = "p ties form no closed loop (1 open piece)"
NO_LABEL     = "the p ring at (-0.960, -0.840) um carries no Metal1 label"


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def merged(layout, cell, tech, name, purpose="drawing"):
    """Shapes of one layer in cell and below, flattened and merged."""
    index = layout.layer(*tech.layers[(name, purpose)])
    region = db.Region(cell.begin_shapes_rec(index))
    region.min_coherence = True
    return region.merged()


def half_turn_faults(layout, tech, names=("Metal2", "Metal3")):
    """Layers that change under a half turn about the centre of the top cell."""
    top = layout.top_cell()
    box = top.bbox()
    turn = db.Trans(2, False, box.left + box.right, box.bottom + box.top)
    faults = []
    for name in names:
        region = merged(layout, top, tech, name)
        if region.is_empty():
            faults.append(f"{name} is empty")
        difference = region ^ region.transformed(turn)
        if not difference.is_empty():
            faults.append(f"{name} differs by {difference.area()} square nm under a half turn")
    return faults


def write_cells(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
#  Tile list
# ----------------------------------------------------------------------------

def test_tile_list_matches_builders():
    cells = read_cells()
    assert sorted(cells) == sorted(BUILDERS)
    assert len(set(cells)) == len(cells)
    assert read_cells(CELLS_FILE) == cells


def test_tile_list_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read the tile list"):
        read_cells(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    CELLS_HEADER + '["tile_nmos_unit",',
    '[library]\nnames = ["tile_nmos_unit"]\n',
    '[other]\ncells = ["tile_nmos_unit"]\n',
])
def test_tile_list_garbled(tmp_path, text):
    with pytest.raises(ValueError, match="cannot read the tile list"):
        read_cells(write_cells(tmp_path / "cells.toml", text))


@pytest.mark.parametrize("text", [
    CELLS_HEADER + "[]\n",
    CELLS_HEADER + '"tile_nmos_unit"\n',
    CELLS_HEADER + '["tile_nmos_unit", 8]\n',
])
def test_tile_list_not_names(tmp_path, text):
    with pytest.raises(ValueError, match="must list tile names as strings"):
        read_cells(write_cells(tmp_path / "cells.toml", text))


def test_tile_without_generator(tmp_path):
    path = write_cells(tmp_path / "cells.toml", CELLS_HEADER + '["tile_nmos_unit", "tile_nmos_array3"]\n')
    with pytest.raises(ValueError, match="no generator draws: tile_nmos_array3$"):
        read_cells(path)


def test_tile_list_repeated(tmp_path):
    path = write_cells(tmp_path / "cells.toml", CELLS_HEADER + '["tile_pring", "tile_nmos_unit", "tile_pring"]\n')
    with pytest.raises(ValueError, match="names tiles twice: tile_pring$"):
        read_cells(path)


def test_tile_list_small(tmp_path):
    path = write_cells(tmp_path / "cells.toml", CELLS_HEADER + '["tile_pring", "tile_nmos_unit"]\n')
    assert read_cells(path) == ["tile_pring", "tile_nmos_unit"]


def test_unknown_tile(tech):
    with pytest.raises(ValueError, match="no tile is called 'tile_nmos_array3'"):
        build_tile("tile_nmos_array3", tech)


# ----------------------------------------------------------------------------
#  Guard ring closure, judged by geode_tiles.rings
# ----------------------------------------------------------------------------

def ring_faults(layout, tech):
    return judge(layout, tech.layers).faults


def test_ring_closed(tiles, tech):
    verdict = judge(tiles["tile_pring"].read(), tech.layers)
    assert verdict.passed, verdict.line()
    assert [str(ring) for ring in verdict.rings] == ["p on VSS (1 hole)"]


# The bottom-left corner lies under the VSS pin, which keeps Metal1 closed
# there, so the corner case takes the top-right tie.
@pytest.mark.parametrize("place", ["left side", "top side", "top-right corner"])
def test_ring_without_one_tie(tiles, tech, place):
    layout = tiles["tile_pring"].layout.dup()
    top = layout.top_cell()
    ties = tie_instances(top)
    xs = sorted({instance.trans.disp.x for instance in ties})
    ys = sorted({instance.trans.disp.y for instance in ties})
    x, y = {
        "left side":        (xs[0], ys[len(ys) // 2]),
        "top side":         (xs[len(xs) // 2], ys[-1]),
        "top-right corner": (xs[-1], ys[-1]),
    }[place]
    chosen = [instance for instance in ties if (instance.trans.disp.x, instance.trans.disp.y) == (x, y)]
    assert len(chosen) == 1
    chosen[0].delete()
    assert len(tie_instances(top)) == len(ties) - 1
    assert ring_faults(layout, tech) == [OPEN_RING]


def test_ring_open_at_corner_activ(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    top = layout.top_cell()
    ties = tie_instances(top)
    corner = min(ties, key=lambda instance: (instance.trans.disp.x, instance.trans.disp.y))
    corner.delete()
    assert ring_faults(layout, tech) == [OPEN_RING]


def test_ring_without_label(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    layout.top_cell().shapes(layout.layer(*tech.layers[("Metal1", "text")])).clear()
    assert ring_faults(layout, tech) == [NO_LABEL]


def test_ring_label_off_metal(tiles, tech):
    layout = tiles["tile_pring"].layout.dup()
    top = layout.top_cell()
    text = layout.layer(*tech.layers[("Metal1", "text")])
    top.shapes(text).clear()
    top.shapes(text).insert(db.Text("VSS", db.Trans(top.bbox().center())))
    assert ring_faults(layout, tech) == [NO_LABEL]


# ----------------------------------------------------------------------------
#  Cross-pair symmetry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tile_nmos_xpair8", "tile_pmos_xpair16"])
def test_cross_pair_half_turn(tiles, tech, name):
    layout = tiles[name].read()
    assert half_turn_faults(layout, tech, ("Metal2", "Metal3", "Metal4", "Metal5")) == []


def test_cross_pair_half_turn_detects_extra_wire(tiles, tech):
    layout = tiles["tile_nmos_xpair8"].layout.dup()
    top = layout.top_cell()
    box = top.bbox()
    stub = db.Box(box.left + 1000, box.bottom + 1000, box.left + 1200, box.bottom + 1480)
    top.shapes(layout.layer(*tech.layers[("Metal3", "drawing")])).insert(stub)
    faults = half_turn_faults(layout, tech)
    assert len(faults) == 1 and faults[0].startswith("Metal3 differs"), faults
