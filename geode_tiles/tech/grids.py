# ============================================================================
#  grids.py  --  laygo2 placement and routing grids
# ============================================================================

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from .kit import um

# ----------------------------------------------------------------------------
#  Pitches and wires
# ----------------------------------------------------------------------------

TRACK_X = um(0.48)          # vertical tracks, Metal1 and Metal3
TRACK_Y = um(0.42)          # horizontal tracks, Metal2
TAP_X   = um(0.48)          # substrate tie unit
TAP_Y   = um(0.42)
TOP     = um(4.0)           # top tracks, both ways

# A wire ends half a via pad past its last track, over the pad's end cap.
# Metal3 reaches 5 nm further, so that a one-track piece meets the minimum area.
WIRES = {
    "Metal1":    {"width": um(0.16), "extension": um(0.145)},
    "Metal2":    {"width": um(0.20), "extension": um(0.145)},
    "Metal3":    {"width": um(0.20), "extension": um(0.15)},
    "TopMetal1": {"width": um(2.0),  "extension": um(1.0)},
    "TopMetal2": {"width": um(2.0),  "extension": um(1.0)},
}


def placement_grid(name, width, height):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, width], elements=[0]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, height], elements=[0]),
    )


def routing_grid(name, vertical, horizontal, via, pitch=(TRACK_X, TRACK_Y)):
    def mapping(value):
        return CircularMapping([value])

    def layers(layer, purpose):
        return CircularMapping([[layer, purpose]], dtype=object)

    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, pitch[0]], elements=[0]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, pitch[1]], elements=[0]),
        vwidth=mapping(WIRES[vertical]["width"]),
        hwidth=mapping(WIRES[horizontal]["width"]),
        vextension=mapping(WIRES[vertical]["extension"]),
        hextension=mapping(WIRES[horizontal]["extension"]),
        vextension0=mapping(WIRES[vertical]["extension"]),
        hextension0=mapping(WIRES[horizontal]["extension"]),
        vlayer=layers(vertical, "drawing"),
        hlayer=layers(horizontal, "drawing"),
        pin_vlayer=layers(vertical, "pin"),
        pin_hlayer=layers(horizontal, "pin"),
        viamap=CircularMappingArray(np.array([[via]], dtype=object), dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
    )


def build_grids(templates):
    def size(name):
        return [int(value) for value in templates[name].size()]

    return {
        "placement_lv":   placement_grid("placement_lv", *size("nmos_lv_unit")),
        "placement_hv":   placement_grid("placement_hv", *size("pmos_hv_unit")),
        "placement_hv_nmos": placement_grid("placement_hv_nmos", *size("nmos_hv_unit")),
        "placement_hv_pr": placement_grid("placement_hv_pr", *size("pmos_hv_pr")),
        "placement_tap":  placement_grid("placement_tap", TAP_X, TAP_Y),
        "placement_cmim": placement_grid("placement_cmim", *size("cmim_unit")),
        "routing_m1m2":   routing_grid("routing_m1m2", "Metal1", "Metal2", templates["via_m1m2"]),
        "routing_m2m3":   routing_grid("routing_m2m3", "Metal3", "Metal2", templates["via_m2m3"]),
        "routing_top":    routing_grid("routing_top", "TopMetal2", "TopMetal1", templates["via_tm1tm2"], (TOP, TOP)),
    }
