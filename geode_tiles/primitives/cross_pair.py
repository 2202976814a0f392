# ============================================================================
#  cross_pair.py  --  cross-coupled pair in interleaved ABBA columns
# ============================================================================

import math

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import WIRES
from ..tech.kit import um
from .common import MAX_COUNT, Generated, Router, mos_kind, mos_line, new_design, pin, subckt, whole_number
from .mos_array import UnitFrame, place_units

NETS = ["OP", "ON", "S"]
SWAP = {"A": "B", "B": "A"}

# An NMOS pair sits in the substrate on VSS. A PMOS pair's n-well and ring
# sit on its source net, as in the rectifier, where S is OUT.
WELLS = {"p": "VSS", "n": "S"}

# Side A drains OP and is gated by ON; side B the reverse.
SIDES = {"A": {"drain": "OP", "gate": "ON"}, "B": {"drain": "ON", "gate": "OP"}}


def pattern(count):
    """Two rows; the second is the first turned by 180 degrees with sides swapped."""
    first = [("A", "B", "B", "A")[index % 4] for index in range(count)]
    second = [SWAP[side] for side in reversed(first)]
    return [first, second]


def ports(well, source):
    nets = ["OP", "ON", source]
    return nets if well in nets else nets + [well]


def layout(template, count, source, design, tech):
    template = tech.templates[template]
    frame = UnitFrame(tech, template, count + 2, 2)
    active, ties = place_units(design, frame, count, True, tech)
    geometry = frame.geometry
    router = Router(design, tech)
    rows = pattern(count)
    first = 1
    last = frame.columns - 1
    low, high = geometry.drain_rows[0], geometry.drain_rows[-1]
    edge = geometry.columns - 1

    # The pair is symmetric under a half turn that swaps OP and ON, so the
    # two nets see the same wiring and the same neighbours.
    strap_rows = {0: {"OP": low, "ON": high}, 1: {"ON": low, "OP": high}}
    gate_track = {"A": 1, "B": edge}
    joins = [("OP", (0, edge)), ("ON", (last, 1)), ("S", (0, 1)), ("S", (last, edge))]

    def strap_y(net, row):
        local = frame.source_row if net == "S" else strap_rows[row][net]
        return frame.y(row, local)

    straps = {(net, row): [] for net in ("OP", "ON", "S") for row in (0, 1)}
    for column, row in active:
        side = rows[row][column - first]
        drain, gate = SIDES[side]["drain"], SIDES[side]["gate"]

        # drain onto its strap
        x = frame.x(column, geometry.columns // 2)
        router.via1(x, strap_y(drain, row))
        straps[(drain, row)].append(x)

        # gate up through Metal2 and down Metal3 to the other strap
        x = frame.x(column, gate_track[side])
        y_gate = frame.y(row, geometry.gate_row)
        router.via1(x, y_gate)
        router.via2(x, y_gate)
        design.append(_metal2_stub(router, x, y_gate))
        router.metal3(x, y_gate, strap_y(gate, row))
        router.via2(x, strap_y(gate, row))
        straps[(gate, row)].append(x)

        # source on both tracks of the bar
        for track in (1, edge):
            x = frame.x(column, track)
            router.via1(x, strap_y("S", row))
            straps[("S", row)].append(x)

    # joins between the rows
    for net, join in joins:
        x = frame.x(*join)
        for row in (0, 1):
            router.via2(x, strap_y(net, row))
            straps[(net, row)].append(x)
        router.metal3(x, strap_y(net, 0), strap_y(net, 1))

    # a source on the ring's net reaches the ring through the dummies
    if source != "S" or WELLS[mos_kind("cross_pair", template.name).ring] == "S":
        for net, join in joins:
            if net == "S":
                for row in (0, 1):
                    router.via1(frame.x(*join), strap_y(net, row))

    for (net, row), xs in straps.items():
        router.metal2(min(xs), max(xs), strap_y(net, row))

    # pins on the first join of each net
    half = WIRES["Metal3"]["width"] // 2
    pinned = {}
    for net, join in joins:
        pinned.setdefault(net, join)
    for net, join in pinned.items():
        x = frame.x(*join)
        y0, y1 = sorted((strap_y(net, 0), strap_y(net, 1)))
        pin(design, source if net == "S" else net, [[x - half, y0], [x + half, y1]], "Metal3")
    return frame, ties


def _metal2_stub(router, x, y):
    """A Metal2 piece long enough for the layer's minimum area."""
    rules = router.tech.rules
    width = um(rules["Mn_a"])
    length = um(math.ceil(rules["Mn_d"] / rules["Mn_a"] * 100 - 1e-9) / 100)
    return Rect(xy=np.array([[x - length // 2, y - width // 2], [x + length // 2, y + width // 2]]),
                layer=["Metal2", "drawing"])


def netlist(name, template, count, well, source, tech):
    unit = tech.templates[template]
    devices = []
    for side in ("A", "B"):
        nets = SIDES[side]
        devices += [mos_line(f"M{side}{index}", nets["drain"], nets["gate"], source, well, unit)
                    for index in range(count)]
    return subckt(name, ports(well, source), devices)


def cross_pair(template="nmos_lv_unit", count=1, well=None, tie_source=False, design=None, name="cross_pair",
               tech=None):
    """count units per side in two rows, gates crossed on Metal2 and Metal3.

    The row-end dummies are always drawn, since the row joins run over them.
    With tie_source the common source joins the ring, as in the rectifier's
    NMOS pair; a PMOS pair's source is always on its well.
    """
    tech = tech or technology()
    kind = mos_kind("cross_pair", template)
    expected = WELLS[kind.ring]
    well = expected if well is None else well
    if well != expected:
        raise ValueError(f"the well of a {template} pair sits on {expected}, not {well!r}")
    if not isinstance(tie_source, bool):
        raise ValueError(f"tie_source must be True or False, not {tie_source!r}")
    count = whole_number("count", count, 1, MAX_COUNT // 2)
    source = well if tie_source else "S"
    design = new_design(name, design)
    frame, ties = layout(template, count, source, design, tech)
    return Generated(design=design, spice=netlist(name, template, count, well, source, tech),
                     ports=ports(well, source), bbox=frame.bbox, ties=ties, ring=(kind.ring, well))
