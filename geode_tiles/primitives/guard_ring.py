# ============================================================================
#  guard_ring.py  --  closed ring of substrate ties
# ============================================================================

import re

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import TAP_X, TAP_Y
from ..tech.kit import um
from .common import Generated, new_design, pin, subckt, whole_number

KINDS = {"p": "ptap_unit", "n": "ntap_unit"}
NET   = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# ntap1 draws nBuLay 0.24 um past its Activ, so an n band of one 0.42 um tie
# leaves nBuLay 0.90 um wide, under NBL.a.
LEAST_WIDTH = {"p": 1, "n": 2}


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

    # full-width bottom and top bands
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


def well(design, outer, tech):
    """One NWell over the ring and all that it encloses."""
    margin = um(tech.rules["NW_e"])
    x0, y0, x1, y1 = outer
    design.append(Rect(xy=np.array([[x0 - margin, y0 - margin], [x1 + margin, y1 + margin]]),
                       layer=["NWell", "drawing"]))


def netlist(name, net):
    return subckt(name, [net], [])


def guard_ring(kind="p", box=(0, 0, 0, 0), width=None, net=None, design=None, name="guard_ring", tech=None):
    """Closed ring of ties around box (design units); the ring is the port net.

    A p ring sits on VSS. An n ring carries its NWell and sits on the net
    that the caller names, the well's net.
    """
    tech = tech or technology()
    if kind not in KINDS:
        raise ValueError(f"guard ring kind must be one of {sorted(KINDS)}, not {kind!r}")
    width = whole_number("width", LEAST_WIDTH[kind] if width is None else width, LEAST_WIDTH[kind], 8)
    if kind == "p":
        net = "VSS" if net is None else net
        if net != "VSS":
            raise ValueError(f"a p ring ties the substrate, which is VSS, not {net!r}")
    elif not isinstance(net, str) or not NET.match(net) or net == "VSS":
        raise ValueError(f"an n ring needs the name of its well's net, other than VSS, not {net!r}")
    x0, y0, x1, y1 = box
    if not (x1 > x0 and y1 > y0):
        raise ValueError(f"box {box} encloses nothing")
    design = new_design(name, design)
    inner, outer = layout(kind, box, width, design, tech)
    if kind == "n":
        well(design, outer, tech)
    pin(design, net, [[outer[0], outer[1]], [inner[0], inner[1] + TAP_Y]], "Metal1", key=f"{net}_ring")
    return Generated(design=design, spice=netlist(name, net), ports=[net], bbox=outer, ties=[inner],
                     ring=(kind, net))


def tie(design, ring_inner, points, width):
    """Metal1 from each point into the ring, left or right."""
    x_left, _, x_right, _ = ring_inner
    for x, y, side in points:
        target = x_left - TAP_X // 2 if side < 0 else x_right + TAP_X // 2
        x0, x1 = sorted((x, target))
        design.append(Rect(xy=np.array([[x0, y - width // 2], [x1, y + width // 2]]), layer=["Metal1", "drawing"]))
