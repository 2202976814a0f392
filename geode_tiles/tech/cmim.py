# ============================================================================
#  cmim.py  --  MIM capacitor unit, its dummy and the top via
# ============================================================================

import math

from .grids import TOP, WIRES
from .kit import KitError, to_um, um
from .cells import CellTemplate, box, pcell_value

KEYS = ("pcell", "model", "side_um")

# The cmim PCell's own Vmim space, which the technology file lacks.
VMIM_SPACE = 0.84

# ----------------------------------------------------------------------------
#  Unit parameters
# ----------------------------------------------------------------------------


def check_entry(units, path):
    """Refuses a missing or garbled [cmim_unit] entry."""
    entry = units.get("cmim_unit")
    if not isinstance(entry, dict):
        raise KitError(f"{path} lacks the table cmim_unit")
    for key in KEYS:
        if key not in entry:
            raise KitError(f"{path} lacks cmim_unit.{key}")
    for key in ("pcell", "model"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise KitError(f"cmim_unit.{key} must be a name (got {entry[key]!r})")
    side = entry["side_um"]
    if not isinstance(side, (int, float)) or isinstance(side, bool) or not math.isfinite(side) or side <= 0:
        raise KitError(f"cmim_unit.side_um must be a positive number (got {side!r})")

# ----------------------------------------------------------------------------
#  Geometry
# ----------------------------------------------------------------------------


class CmimGeometry:
    """Where the PCell draws its plates, and the unit's pitch and top-via tracks.

    Lengths are in um. The PCell's origin is the lower-left corner of MIM.
    """

    def __init__(self, rules, side):
        self.side = side
        if side < rules["Mim_a"]:
            raise KitError(f"cmim_unit side {side} um is under the MIM width rule of {rules['Mim_a']} um")

        # PCell's own via arithmetic
        cut, over = rules["TV1_a"], rules["Mim_d"]
        cuts = math.floor((side - 2 * over + VMIM_SPACE) / (cut + VMIM_SPACE) + 1e-6)
        if cuts < 1:
            raise KitError(f"cmim_unit side {side} um holds no Vmim cut")
        span = cuts * (cut + VMIM_SPACE) - VMIM_SPACE + 2 * over
        offset = math.floor((side - span) / 2 * 200 + 1e-6) / 200
        self.plate_low  = round(offset + over - rules["TV1_d"], 4)
        self.plate_high = round(offset + over + (cuts - 1) * (cut + VMIM_SPACE) + cut + rules["TV1_d"], 4)
        self.plate      = self.plate_high - self.plate_low

        # An odd number of top tracks puts the unit's centre between two
        # tracks, so that two vias land on each plate.
        top = to_um(TOP)
        tracks = math.ceil((self.plate + rules["TM1_b"]) / top - 1e-9)
        tracks += 1 - tracks % 2
        self.pitch  = tracks * top
        self.offset = to_um((um(self.pitch) - um(side)) // 2)
        self.tracks = [self.pitch / 2 - top / 2, self.pitch / 2 + top / 2]
        if self.pitch - side < rules["Mim_b"]:
            raise KitError(f"cmim_unit MIM plates {self.pitch - side:.3f} um apart break MIM.b")

        # top vias inside the plate
        reach = rules["TV2_a"] / 2 + rules["TV2_c"]
        low, high = self.offset + self.plate_low, self.offset + self.plate_high
        if self.tracks[0] - reach < low - 1e-9 or self.tracks[1] + reach > high + 1e-9:
            raise KitError(f"cmim_unit side {side} um is too small for two top vias {top} um apart")

        # dummy tab to bottom plate
        self.tie_via   = rules["TV1_a"]
        self.tie_right = self.offset - rules["Mim_e"]
        self.tie_left  = self.tie_right - self.tie_via
        self.tab_left  = self.tie_left - rules["TV1_d"]
        self.tab_half  = max(rules["TM1_a"], 2 * rules["TV1_d"] + self.tie_via) / 2
        neighbour = self.offset + self.plate_high - self.pitch
        if self.tab_left - neighbour < rules["TM1_b"] - 1e-9:
            raise KitError(f"cmim_unit dummy tab lies {self.tab_left - neighbour:.3f} um from the next plate")

    @property
    def area(self):
        return self.side * self.side

    @property
    def perimeter(self):
        return 4 * self.side

# ----------------------------------------------------------------------------
#  Templates
# ----------------------------------------------------------------------------


def _rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return box(layer, *(um(round(value, 4)) for value in (x0, y0, x1, y1)), purpose)


def cmim_unit(rules, parameters, dummy=False):
    """One MIM unit on a Metal5 sheet that covers its whole cell.

    Abutted units share one bottom plate. A dummy ties its top plate to
    that sheet through a TopMetal1 tab and one TopVia1 outside MIM.
    """
    geometry = CmimGeometry(rules, parameters["side_um"])
    low, high = geometry.offset + geometry.plate_low, geometry.offset + geometry.plate_high
    shapes = [_rect("Metal5", 0, 0, geometry.pitch, geometry.pitch)]
    pins = {"BOT": _rect("Metal5", 0, 0, geometry.pitch, geometry.offset - rules["Mim_c"], "pin")}
    name = "cmim_unit"
    if dummy:
        middle = geometry.pitch / 2
        tab = geometry.tab_half
        shapes.append(_rect("TopMetal1", geometry.tab_left, middle - tab, low, middle + tab))
        half = geometry.tie_via / 2
        shapes.append(_rect("TopVia1", geometry.tie_left, middle - half, geometry.tie_right, middle + half))
        name = "cmim_dummy"
    else:
        pins["TOP"] = _rect("TopMetal1", low, low, high, high, "pin")

    side = pcell_value(geometry.side)
    corner = um(geometry.offset)
    pcell = (parameters["pcell"], (corner, corner), {"model": parameters["model"], "w": side, "l": side})
    template = CellTemplate(name, (um(geometry.pitch), um(geometry.pitch)), shapes, [pcell], pins)
    template.geometry = geometry
    template.model = parameters["model"]
    template.device_params = {"w": side, "l": side}
    return template


def top_via(rules):
    """TopVia2 with square pads as wide as the top wires."""
    cut = um(rules["TV2_a"])
    if cut % 2:
        raise KitError(f"TopVia2 side {cut} is odd in database units")
    pad = WIRES["TopMetal1"]["width"]
    if (pad - cut) // 2 < um(max(rules["TV2_c"], rules["TV2_d"])):
        raise KitError("the top wires are too narrow to enclose TopVia2")
    shapes = [
        box("TopVia2", -cut // 2, -cut // 2, cut // 2, cut // 2),
        box("TopMetal1", -pad // 2, -pad // 2, pad // 2, pad // 2),
        box("TopMetal2", -pad // 2, -pad // 2, pad // 2, pad // 2),
    ]
    return CellTemplate("via_tm1tm2", (0, 0), shapes, [], {})


def cmim_templates(rules, units):
    parameters = units["cmim_unit"]
    return {
        "cmim_unit":  cmim_unit(rules, parameters),
        "cmim_dummy": cmim_unit(rules, parameters, dummy=True),
        "via_tm1tm2": top_via(rules),
    }
