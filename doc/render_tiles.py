# ============================================================================
#  render_tiles.py  --  layout pictures of the tiles and blocks
# ============================================================================
# KLayout's batch mode exits with status 0 on sys.exit, so every failure
# raises an exception instead.

import os
import tomllib
from pathlib import Path

import pya

ROOT       = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "signoff" / "tiles.cells.toml"
BLOCKS     = ["rectifier"]
LONG_SIDE  = 800            # long side, pixels
MARGIN     = 0.04           # share of the long side
DEPTH      = 16             # hierarchy levels drawn
LABEL      = 14             # port label height, pixels

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------


def setting(name, default):
    """A -rd value of KLayout's batch mode, which arrives as a global."""
    return Path(str(globals().get(name) or default))


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RuntimeError(f"the kit's layer properties are missing at {path}")
    return path


def read_cells():
    try:
        with open(CELLS_FILE, "rb") as handle:
            return tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RuntimeError(f"cannot read the tile list from {CELLS_FILE}: {error}") from None

# ----------------------------------------------------------------------------
#  Picture of one cell
# ----------------------------------------------------------------------------


def new_view():
    # dark background, kit's colours
    view = pya.LayoutView()
    view.set_config("background-color",  "#000000")
    view.set_config("grid-visible",      "false")
    view.set_config("text-visible",      "true")
    view.set_config("text-color",        "#ffffff")
    view.set_config("text-font",         "2")
    return view


def port_labels_only(layout, top):
    """Drops the labels inside the kit PCells, which repeat in every unit."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(text)


def render(view, gds, lyp, png):
    # editable, to drop PCell labels
    layout = pya.Layout(True)
    layout.read(str(gds))
    top = layout.top_cell()
    port_labels_only(layout, top)

    # cell's aspect ratio
    box = top.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)

    # Labels carry no size, so the default size gives them one height in
    # pixels on every tile.
    view.set_config("default-text-size", f"{LABEL / scale:.4f}")
    view.show_layout(layout, False)
    view.load_layer_props(str(lyp))
    view.min_hier_levels = 0
    view.max_hier_levels = DEPTH
    view.zoom_box(box)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)

# ----------------------------------------------------------------------------
#  All tiles
# ----------------------------------------------------------------------------


def main():
    build = setting("build", "build")
    out = setting("out", "doc/tiles")
    blocks_out = setting("blocks_out", "doc/blocks")
    lyp = layer_properties()
    jobs = [(cell, out) for cell in read_cells()] + [(block, blocks_out) for block in BLOCKS]

    missing = [cell for cell, _ in jobs if not (build / "gds" / f"{cell}.gds").is_file()]
    if missing:
        raise RuntimeError(f"{build / 'gds'} lacks {', '.join(missing)}. Build the layouts first")

    view = new_view()
    for cell, folder in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        png = folder / f"{cell}.png"
        render(view, build / "gds" / f"{cell}.gds", lyp, png)
        print(f"wrote {png}")


main()
