# ============================================================================
#  __init__.py  --  technology for IHP SG13G2 tiles
# ============================================================================

from functools import lru_cache

from .grids import build_grids
from .kit import KIT_NAME, KitError, kit_root, to_um, um
from .layers import LayerTable
from .rules import Rules
from .templates import UNITS_FILE, build_templates, read_units


class Technology:
    def __init__(self, kit=KIT_NAME, units_file=UNITS_FILE):
        kit_root(kit)
        self.kit       = kit
        self.layers    = LayerTable.from_kit(kit)
        self.rules     = Rules.from_kit(kit)
        self.units     = read_units(units_file)
        self.templates = build_templates(self.rules, self.units)
        self.grids     = build_grids(self.templates)


@lru_cache(maxsize=None)
def technology(kit=KIT_NAME):
    return Technology(kit)


__all__ = ["KIT_NAME", "KitError", "LayerTable", "Rules", "Technology", "technology", "to_um", "um"]
