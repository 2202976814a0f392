# ============================================================================
#  kit.py  --  process kit location and database units
# ============================================================================

import os
from pathlib import Path

KIT_NAME   = "ihp-sg13g2"
RESOLUTION = 0.005          # um, the kit's manufacturing grid


class KitError(RuntimeError):
    pass


def um(value):
    """Micrometres to database units, refusing values off the 5 nm grid."""
    units = round(value / RESOLUTION)
    if abs(units * RESOLUTION - value) > 1e-9:
        raise ValueError(f"{value} um is off the {RESOLUTION} um grid")
    return int(units)


def to_um(units):
    return round(units * RESOLUTION, 6)


def kit_root(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported; geode-tiles is drawn for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def klayout_tech(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout"
