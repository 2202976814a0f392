# ============================================================================
#  pcell.py  --  SG13_dev PCell library through KLayout
# ============================================================================

import sys

from .kit import KIT_NAME, KitError, klayout_tech

LIBRARY = "SG13_dev"
_loaded = {}


def load_library(name=KIT_NAME):
    """Registers the kit's PCell library in this process and returns it."""
    if name in _loaded:
        return _loaded[name]
    import klayout.db as db

    python = klayout_tech(name) / "python"
    folders = [python, python / "pycell4klayout-api" / "source" / "python"]
    for folder in folders:
        if not folder.is_dir():
            raise KitError(f"the kit's PCell folder {folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as error:
        raise KitError(f"the kit's PCell library does not load: {error}") from None
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"PCell library {LIBRARY} is not registered")
    _loaded[name] = library
    return library


def new_layout():
    import klayout.db as db

    load_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def create_variant(layout, cellname, params):
    """One PCell variant in layout; params are strings such as '2u'."""
    library = load_library()
    if library.layout().pcell_declaration(cellname) is None:
        raise KitError(f"{LIBRARY} has no PCell '{cellname}'")
    cell = layout.create_cell(cellname, LIBRARY, dict(params))
    if cell is None:
        raise KitError(f"PCell {cellname} refused parameters {params}")
    return cell
