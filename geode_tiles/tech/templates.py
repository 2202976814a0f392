# ============================================================================
#  templates.py  --  unit-cell and via templates on the kit's PCells
# ============================================================================

import math
import tomllib
from pathlib import Path

from .cells import CellTemplate, box, pcell_value
from .cmim import check_entry as check_cmim
from .cmim import cmim_templates
from .grids import TAP_X, TAP_Y, TRACK_X, TRACK_Y
from .kit import KitError, to_um, um

UNITS_FILE = Path(__file__).with_name("units.toml")

# ----------------------------------------------------------------------------
#  Unit parameters
# ----------------------------------------------------------------------------


SIZE_KEYS = ("finger_width_um", "length_um", "fingers")

# hv units and the PCell each one wraps
HV_UNITS = {
    "pmos_hv_unit": "pmosHV",
    "nmos_hv_unit": "nmosHV",
    "pmos_hv_pr":   "pmosHV",
}


def read_units(path=UNITS_FILE):
    try:
        with open(path, "rb") as handle:
            units = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read unit parameters from {path}: {error}") from None
    wanted = {
        "nmos_lv_unit": ("pcell", "model") + SIZE_KEYS,
        "pmos_lv_unit": ("pcell", "model", "sizes"),
        "ptap_unit":    ("pcell", "width_um", "height_um"),
        "ntap_unit":    ("pcell", "width_um", "height_um"),
        **{unit: ("pcell", "model") + SIZE_KEYS for unit in HV_UNITS},
    }
    for unit, keys in wanted.items():
        for key in keys:
            if key not in units.get(unit, {}):
                raise KitError(f"{path} lacks {unit}.{key}")

    # PMOS unit borrows NMOS sizes
    pmos = units["pmos_lv_unit"]
    if own := [key for key in SIZE_KEYS if key in pmos]:
        raise KitError(f"pmos_lv_unit sets {', '.join(own)} itself; it takes its sizes from nmos_lv_unit")
    if pmos["sizes"] != "nmos_lv_unit":
        raise KitError(f"pmos_lv_unit.sizes must name nmos_lv_unit (got {pmos['sizes']!r})")
    pmos.update({key: units["nmos_lv_unit"][key] for key in SIZE_KEYS})

    nmos = units["nmos_lv_unit"]
    if not isinstance(nmos["fingers"], int) or nmos["fingers"] != 2:
        raise KitError(f"nmos_lv_unit.fingers must be 2, the drain sits between them (got {nmos['fingers']!r})")
    for unit in HV_UNITS:
        fingers = units[unit]["fingers"]
        if isinstance(fingers, bool) or fingers != 1:
            raise KitError(f"{unit}.fingers must be 1, one source and one drain strip (got {fingers!r})")
        if units[unit]["pcell"] != HV_UNITS[unit]:
            raise KitError(f"{unit}.pcell must be {HV_UNITS[unit]} (got {units[unit]['pcell']!r})")
    sizes = [(unit, key) for unit in HV_UNITS for key in ("finger_width_um", "length_um")]
    sizes += [("nmos_lv_unit", "finger_width_um"), ("nmos_lv_unit", "length_um"),
             ("ptap_unit", "width_um"), ("ptap_unit", "height_um"),
             ("ntap_unit", "width_um"), ("ntap_unit", "height_um")]
    for unit, key in sizes:
        value = units[unit][key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise KitError(f"{unit}.{key} must be a positive number (got {value!r})")
    check_cmim(units, path)
    return units


def hv_dummy(unit):
    return unit.removesuffix("_unit") + "_dummy"

# ----------------------------------------------------------------------------
#  Vias
# ----------------------------------------------------------------------------


def via_template(rules, name, cut, lower, upper, lower_vertical):
    """A single cut with end-capped pads, centred on the origin."""
    side = um(rules["V1_a"] if cut == "Via1" else rules["Vn_a"])
    lower_side = um(rules["V1_c"] if cut == "Via1" else rules["Vn_c"])
    lower_cap  = um(rules["V1_c1"] if cut == "Via1" else rules["Vn_c1"])
    upper_side = um(rules["Mn_c"])
    upper_cap  = um(rules["Mn_c1"])
    if side % 2:
        raise KitError(f"{cut} side {side} is odd in database units")
    half = side // 2

    def pad(layer, enclosure, endcap, vertical):
        width, length = half + enclosure, half + endcap
        if vertical:
            return box(layer, -width, -length, width, length)
        return box(layer, -length, -width, length, width)

    shapes = [
        box(cut, -half, -half, half, half),
        pad(lower, lower_side, lower_cap, lower_vertical),
        pad(upper, upper_side, upper_cap, not lower_vertical),
    ]
    return CellTemplate(name, (0, 0), shapes, [], {})

# ----------------------------------------------------------------------------
#  MOS units
# ----------------------------------------------------------------------------


class MosGeometry:
    """Where the PCell draws its strips and gates, and where the unit adds its own."""

    def __init__(self, rules, finger_width, length, fingers):
        self.contact     = rules["Cnt_a"]
        self.active_cont = rules["Cnt_c"]
        self.gate_cont   = rules["Cnt_f"]
        self.poly_cont   = rules["Cnt_d"]
        self.endcap      = rules["Gat_c"]
        self.metal_space = rules["M1_b"]
        self.pad_half    = rules["V1_a"] / 2 + rules["V1_c1"]
        self.fingers     = fingers
        self.length      = length
        self.width       = finger_width

        # PCell frame
        self.sd_pitch     = length + 2 * self.gate_cont + self.contact
        self.active_x     = fingers * self.sd_pitch + self.contact + 2 * self.active_cont
        self.strips_x     = [self.active_cont + k * self.sd_pitch for k in range(fingers + 1)]
        self.gates_x      = [self.active_cont + self.contact + self.gate_cont + k * self.sd_pitch
                             for k in range(fingers)]

        # unit frame, 10 nm grid
        track_x, track_y = to_um(TRACK_X), to_um(TRACK_Y)
        columns = math.ceil((self.active_x + rules["Act_b"]) / track_x)
        columns += columns % 2
        self.columns     = columns
        self.unit_x      = columns * track_x
        self.offset_x    = round((self.unit_x - self.active_x) / 2, 3)
        self.source_y    = track_y
        self.offset_y    = math.ceil((self.source_y + self.pad_half + self.metal_space) * 100 - 1e-6) / 100
        top = self.offset_y + finger_width + self.metal_space + self.pad_half
        self.gate_row    = math.ceil(top / track_y - 1e-9)

        # at least two drain rows
        while True:
            self.gate_y     = self.gate_row * track_y
            low  = self.source_y + self.contact / 2 + self.metal_space + self.pad_half
            high = self.gate_y - self.contact / 2 - self.metal_space - self.pad_half
            self.drain_rows = [n for n in range(self.gate_row) if low - 1e-9 <= n * track_y <= high + 1e-9]
            if len(self.drain_rows) >= 2:
                break
            self.gate_row += 1
        self.rows        = self.gate_row + 1
        self.unit_y      = self.rows * track_y
        self.drain_x     = self.offset_x + self.active_x / 2

        # A one-finger unit has its drain strip at its right edge. A Metal1
        # bar on the middle drain row brings it to the last track left of
        # the strip, and the strip runs from Activ to that bar only. The
        # primitives keep their source and gate vias on bar_tracks, left of
        # the drain.
        if fingers == 1:
            strip = self.offset_x + self.strips_x[1] + self.contact / 2
            bar = self.drain_rows[len(self.drain_rows) // 2] * track_y
            self.drain_track = math.floor(strip / track_x + 1e-9)
            self.bar_tracks  = (1, self.drain_track - 1)
            self.drain_low   = self.offset_y
            self.drain_high  = max(self.offset_y + finger_width, bar + self.pad_half)
        else:
            self.drain_track = columns // 2
            self.bar_tracks  = (1, columns - 1)
            self.drain_low   = min(self.offset_y, self.drain_rows[0] * track_y - self.pad_half)
            self.drain_high  = max(self.offset_y + finger_width, self.drain_rows[-1] * track_y + self.pad_half)


def mos_unit(rules, parameters, name, dummy=False):
    fingers = parameters["fingers"]
    geometry = MosGeometry(rules, parameters["finger_width_um"], parameters["length_um"], fingers)
    ox, oy = geometry.offset_x, geometry.offset_y
    half = geometry.contact / 2
    shapes = []

    def rect(layer, x0, y0, x1, y1, purpose="drawing"):
        return box(layer, *(um(round(value, 4)) for value in (x0, y0, x1, y1)), purpose)

    def add(layer, x0, y0, x1, y1):
        shapes.append(rect(layer, x0, y0, x1, y1))

    # gate fingers and poly strap
    strap_low = geometry.gate_y - half - geometry.poly_cont
    strap_high = geometry.gate_y + half + geometry.poly_cont
    finger_top = oy + geometry.width + geometry.endcap - 0.01
    for gate in geometry.gates_x:
        add("GatPoly", ox + gate, finger_top, ox + gate + geometry.length, strap_low + 0.01)
    centres = [ox + gate + geometry.length / 2 for gate in geometry.gates_x]
    add("GatPoly", centres[0] - half - geometry.poly_cont, strap_low,
        centres[-1] + half + geometry.poly_cont, strap_high)
    for centre in centres:
        add("Cont", centre - half, geometry.gate_y - half, centre + half, geometry.gate_y + half)

    # gate bar to edge tracks
    track = to_um(TRACK_X)
    bar_left, bar_right = track - geometry.pad_half, (geometry.columns - 1) * track + geometry.pad_half
    add("Metal1", bar_left, geometry.gate_y - half, bar_right, geometry.gate_y + half)

    # source strips and bar
    sources = geometry.strips_x[0::2]
    for strip in sources:
        add("Metal1", ox + strip, geometry.source_y - half, ox + strip + geometry.contact, oy)
    source_left, source_right = ox + sources[0], ox + sources[-1] + geometry.contact
    source_low, source_high = geometry.source_y - half, geometry.source_y + half

    # A one-finger bar runs the whole width as tall as a via pad, since a
    # pad beside the lone source strip would leave a notch under M1.b.
    if fingers == 1:
        source_left, source_right = min(source_left, bar_left), max(source_right, bar_right)
        source_low, source_high = geometry.source_y - geometry.pad_half, geometry.source_y + geometry.pad_half
    add("Metal1", source_left, source_low, source_right, source_high)

    # drain strip
    drain = ox + geometry.strips_x[1]
    add("Metal1", drain, geometry.drain_low, drain + geometry.contact, geometry.drain_high)
    if fingers == 1:
        drain_y = geometry.drain_rows[len(geometry.drain_rows) // 2] * to_um(TRACK_Y)
        add("Metal1", geometry.drain_track * track - geometry.pad_half, drain_y - geometry.pad_half,
            drain + geometry.contact, drain_y + geometry.pad_half)

    # The PCell's pSD stops 0.18 um past Activ and leaves a notch under pSD.b
    # between abutted units, so pSD covers the whole unit.
    if parameters["pcell"] in ("pmos", "pmosHV"):
        add("pSD", 0, 0, geometry.unit_x, geometry.unit_y)

    # The hv PCells draw ThickGateOx, and pmosHV its NWell, 0.27 to 0.62 um
    # past Activ. Mirrored rows would then leave gaps narrower than the
    # 0.86 um ThickGateOx space and the NW.b space, so both cover the whole
    # unit. pmosHV's reach past Activ (NW_e1) overhangs the unit's sides by
    # 0.1 um, and the cover takes it over the whole height, so that the rows
    # of an array end in one straight edge.
    if parameters["pcell"] in HV_UNITS.values():
        reach = rules["NW_e1"] if parameters["pcell"] == "pmosHV" else 0
        cover = (min(0, ox - reach), min(0, oy - reach),
                 max(geometry.unit_x, ox + geometry.active_x + reach),
                 max(geometry.unit_y, oy + geometry.width + reach))
        add("ThickGateOx", *cover)
        if parameters["pcell"] == "pmosHV":
            add("NWell", *cover)

    pins = {
        "S": rect("Metal1", source_left, source_low, source_right, source_high, "pin"),
        "G": rect("Metal1", bar_left, geometry.gate_y - half, bar_right, geometry.gate_y + half, "pin"),
        "D": rect("Metal1", drain, geometry.drain_low, drain + geometry.contact, geometry.drain_high, "pin"),
    }
    if dummy:
        # dummy tied to its source
        add("Metal1", drain, geometry.source_y - half, drain + geometry.contact, geometry.gate_y + half)
        pins = {"B": pins["S"]}

    device = {"w": pcell_value(fingers * geometry.width), "l": pcell_value(geometry.length), "ng": fingers}
    pcell = (parameters["pcell"], (um(ox), um(oy)),
             {"model": parameters["model"], "w": device["w"], "l": device["l"], "ng": str(fingers)})
    template = CellTemplate(name, (um(round(geometry.unit_x, 4)), um(round(geometry.unit_y, 4))), shapes, [pcell], pins)
    template.geometry = geometry
    template.model = parameters["model"]
    template.device_params = device
    return template

# ----------------------------------------------------------------------------
#  Substrate tie
# ----------------------------------------------------------------------------


def tap_unit(parameters, name="ptap_unit", net="VSS"):
    width, height = um(parameters["width_um"]), um(parameters["height_um"])
    if (width, height) != (TAP_X, TAP_Y):
        raise KitError(f"{name} must be {to_um(TAP_X)} by {to_um(TAP_Y)} um, the tie placement pitch")
    # Metal1 over the whole unit
    shapes = [box("Metal1", 0, 0, width, height)]
    pcell = (parameters["pcell"], (0, 0), {
        "w": pcell_value(parameters["width_um"]),
        "l": pcell_value(parameters["height_um"]),
    })
    return CellTemplate(name, (width, height), shapes, [pcell], {net: box("Metal1", 0, 0, width, height, "pin")})


def ptap_unit(parameters):
    return tap_unit(parameters, "ptap_unit", "VSS")


def ntap_unit(parameters):
    return tap_unit(parameters, "ntap_unit", "W")

# ----------------------------------------------------------------------------
#  Library
# ----------------------------------------------------------------------------


def build_templates(rules, units):
    return {
        "nmos_lv_unit":  mos_unit(rules, units["nmos_lv_unit"], "nmos_lv_unit"),
        "nmos_lv_dummy": mos_unit(rules, units["nmos_lv_unit"], "nmos_lv_dummy", dummy=True),
        "pmos_lv_unit":  mos_unit(rules, units["pmos_lv_unit"], "pmos_lv_unit"),
        "pmos_lv_dummy": mos_unit(rules, units["pmos_lv_unit"], "pmos_lv_dummy", dummy=True),
        **{name: mos_unit(rules, units[unit], name, dummy=dummy)
           for unit in HV_UNITS for name, dummy in ((unit, False), (hv_dummy(unit), True))},
        "ptap_unit":     ptap_unit(units["ptap_unit"]),
        "ntap_unit":     ntap_unit(units["ntap_unit"]),
        "via_m1m2":      via_template(rules, "via_m1m2", "Via1", "Metal1", "Metal2", lower_vertical=True),
        "via_m2m3":      via_template(rules, "via_m2m3", "Via2", "Metal2", "Metal3", lower_vertical=False),
        **cmim_templates(rules, units),
    }
