# ============================================================================
#  pr_pair.py  --  two pseudo-resistor units back to back
# ============================================================================

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import TRACK_X, TRACK_Y, WIRES
from .common import Generated, Router, mos_kind, mos_line, new_design, pin, subckt

UNIT  = "pmos_hv_pr"
PORTS = ["A", "B", "M", "G"]

# Unit A lies mirrored under unit B, so that the two source bars face each
# other across the middle line and A and B are mirror images about it.
SIDES = {"A": ("MX", 1), "B": ("R0", 1)}


def placed(xy, height, transform):
    """A box of the unit in the design, the unit sitting on the middle line at height."""
    xy = np.asarray(xy, dtype=int)
    if transform == "MX":
        return np.array([[xy[0][0], height - xy[1][1]], [xy[1][0], height - xy[0][1]]])
    return xy + np.array([0, height])


def netlist(name, unit):
    devices = [mos_line(f"M{side}", side, "G", "M", "M", unit) for side in SIDES]
    return subckt(name, PORTS, devices)


def pr_pair(design=None, name="pr_pair", tech=None):
    """Units A and B in series, sources and well on M, one gate G."""
    tech = tech or technology()
    kind = mos_kind("pr_pair", UNIT, (UNIT,))
    unit = tech.templates[UNIT]
    geometry = unit.geometry
    grid = tech.grids[kind.grid]
    width, height = (int(value) for value in unit.size())
    design = new_design(name, design)
    router = Router(design, tech)

    # units
    for side, (transform, row) in SIDES.items():
        design.place(inst=unit.generate(name=f"U{side}", transform=transform), grid=grid, mn=[0, row])

    # source bars joined on the middle line
    source = {side: placed(unit.pin_shapes["S"].xy, height, transform)
              for side, (transform, _) in SIDES.items()}
    x0, x1 = int(source["A"][0][0]), int(source["A"][1][0])
    y0, y1 = int(source["A"][0][1]), int(source["B"][1][1])
    design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=["Metal1", "drawing"]))

    # gate link on Metal3
    gate_x = TRACK_X
    gate_y = {side: height + (-1 if transform == "MX" else 1) * geometry.gate_row * TRACK_Y
              for side, (transform, _) in SIDES.items()}
    for y in gate_y.values():
        router.via1(gate_x, y)
        router.via2(gate_x, y)
        router.metal2(gate_x, gate_x + TRACK_X, y)
    router.metal3(gate_x, gate_y["A"], gate_y["B"])

    # pins
    for side, (transform, _) in SIDES.items():
        pin(design, side, placed(unit.pin_shapes["D"].xy, height, transform), "Metal1")
    half = WIRES["Metal3"]["width"] // 2
    pin(design, "G", [[gate_x - half, gate_y["A"]], [gate_x + half, gate_y["B"]]], "Metal3")

    # the middle node meets the ring on both sides
    ties = [(x0, height, -1), (x1, height, 1)]
    return Generated(design=design, spice=netlist(name, unit), ports=list(PORTS), bbox=(0, 0, width, 2 * height),
                     ties=ties, ring=(kind.ring, "M"))
