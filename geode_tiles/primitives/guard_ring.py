# ============================================================================
#  guard_ring.py  --  closed ring of substrate ties
# ============================================================================

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import TAP_X, TAP_Y
from .common import Generated, new_design, pin, subckt, whole_number

KINDS = {"p": "ptap_unit"}


def _outward(value, pitch, down):
    return (value // pitch) * pitch if down else -((-value) // pitch) * pitch


def ring_frame(box, width, clearance=1):
    """Inner and outer edges of a ring around box, on the tie pitch."""
    x0, y0, x1, y1 = box
    inner = (_outward(x0, TAP_X, True) - clearance * TAP_X, _outward(y0, TAP_Y, True) - clearance * TAP_Y,
             _outward(x1, TAP_X, False) + clearance * TAP_X, _outward(y1, TAP_Y, False) + clearance * TAP_Y)
    outer = (inner[0] - width * TAP_X, inner[1] - width * TAP_Y, inner[2] + width * TAP_X, inner[3] + width * TAP_Y)
    return inner, outer


def layout(kind, box, width, design, tech=None):
    tech = tech or technology()
    template = tech.templates[KINDS[kind]]
    grid = tech.grids["placement_tap"]
    inner, outer = ring_frame(box, width)
    columns = (outer[2] - outer[0]) // TAP_X
    sides = (inner[3] - inner[1]) // TAP_Y
    m0, n0 = outer[0] // TAP_X, outer[1] // TAP_Y
    n_top = inner[3] // TAP_Y
    m_right = inner[2] // TAP_X

    # bottom and top bands span the full width, the sides fill between them
    bands = [
        ((m0, n0), (columns, width)),
        ((m0, n_top), (columns, width)),
        ((m0, n0 + width), (width, sides)),
        ((m_right, n0 + width), (width, sides)),
    ]
    for (m, n), shape in bands:
        instance = template.generate(shape=np.array(shape), pitch=np.array([TAP_X, TAP_Y]))
        design.place(inst=instance, grid=grid, mn=[m, n])
    return inner, outer


def netlist(name):
    return subckt(name, ["VSS"], [])


def guard_ring(kind="p", box=(0, 0, 0, 0), width=1, design=None, name="guard_ring", tech=None):
    """Closed ring of ties around box (design units); the ring is the VSS port."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind must be one of {sorted(KINDS)}, not {kind!r}")
    width = whole_number("width", width, 1, 8)
    x0, y0, x1, y1 = box
    if not (x1 > x0 and y1 > y0):
        raise ValueError(f"box {box} encloses nothing")
    design = new_design(name, design)
    inner, outer = layout(kind, box, width, design, tech)
    pin(design, "VSS", [[outer[0], outer[1]], [inner[0], inner[1] + TAP_Y]], "Metal1")
    return Generated(design=design, spice=netlist(name), ports=["VSS"], bbox=outer, ties=[inner])


def tie(design, ring_inner, points, width):
    """Metal1 from each point into the ring, left or right."""
    x_left, _, x_right, _ = ring_inner
    for x, y, side in points:
        target = x_left - TAP_X // 2 if side < 0 else x_right + TAP_X // 2
        x0, x1 = sorted((x, target))
        design.append(Rect(xy=np.array([[x0, y - width // 2], [x1, y + width // 2]]), layer=["Metal1", "drawing"]))
