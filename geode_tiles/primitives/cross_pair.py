# ============================================================================
#  cross_pair.py  --  cross-coupled pair in interleaved ABBA columns
# ============================================================================

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import WIRES
from ..tech.kit import um
from ..tech.vias import pad_size, stack_boxes
from .common import (LV_UNITS, MAX_COUNT, MAX_ROWS, Generated, Router, metal2_stub, mos_kind, mos_line, new_design,
                     pin, subckt, whole_number)
from .mos_array import UnitFrame, place_units

NETS = ["OP", "ON", "S"]
SWAP = {"A": "B", "B": "A"}

# An NMOS pair sits in the substrate on VSS. A PMOS pair's n-well and ring
# sit on its source net, as in the rectifier, where S is OUT.
WELLS = {"p": "VSS", "n": "S"}

# Side A drains OP and is gated by ON; side B the reverse.
SIDES = {"A": {"drain": "OP", "gate": "ON"}, "B": {"drain": "ON", "gate": "OP"}}

PLATE_GAP = 0.96            # um between the OP and ON plates


def pattern(count):
    """Two rows; the second is the first turned by 180 degrees with sides swapped."""
    first = [("A", "B", "B", "A")[index % 4] for index in range(count)]
    second = [SWAP[side] for side in reversed(first)]
    return [first, second]


def ports(well, source):
    nets = ["OP", "ON", source]
    return nets if well in nets else nets + [well]


def layout(template, count, rows, source, plates, design, tech):
    template = tech.templates[template]
    per_row = 2 * count // rows
    frame = UnitFrame(tech, template, per_row + 2, rows)
    active, ties = place_units(design, frame, per_row, True, tech)
    geometry = frame.geometry
    router = Router(design, tech)
    sides = pattern(per_row)
    first = 1
    last = frame.columns - 1
    low, high = geometry.drain_rows[0], geometry.drain_rows[-1]
    edge = geometry.columns - 1

    # straps, half-turn symmetric
    strap_rows = {0: {"OP": low, "ON": high}, 1: {"ON": low, "OP": high}}
    gate_track = {"A": 1, "B": edge}
    joins = [("OP", (0, edge)), ("ON", (last, 1)), ("S", (0, 1)), ("S", (last, edge))]

    def strap_y(net, row):
        local = frame.source_row if net == "S" else strap_rows[row % 2][net]
        return frame.y(row, local)

    def strap_span(net):
        ys = [strap_y(net, row) for row in range(rows)]
        return min(ys), max(ys)

    straps = {(net, row): [] for net in ("OP", "ON", "S") for row in range(rows)}
    for column, row in active:
        side = sides[row % 2][column - first]
        drain, gate = SIDES[side]["drain"], SIDES[side]["gate"]

        # drain onto its strap
        x = frame.x(column, geometry.drain_track)
        router.via1(x, strap_y(drain, row))
        straps[(drain, row)].append(x)

        # gate crossing
        x = frame.x(column, gate_track[side])
        y_gate = frame.y(row, geometry.gate_row)
        router.via1(x, y_gate)
        router.via2(x, y_gate)
        design.append(metal2_stub(router, x, y_gate))
        router.metal3(x, y_gate, strap_y(gate, row))
        router.via2(x, strap_y(gate, row))
        straps[(gate, row)].append(x)

        # source on both bar tracks
        for track in (1, edge):
            x = frame.x(column, track)
            router.via1(x, strap_y("S", row))
            straps[("S", row)].append(x)

    # joins between the rows
    for net, join in joins:
        x = frame.x(*join)
        for row in range(rows):
            router.via2(x, strap_y(net, row))
            straps[(net, row)].append(x)
        router.metal3(x, *strap_span(net))

    # source tied through dummies
    if source != "S" or WELLS[mos_kind("cross_pair", template.name).ring] == "S":
        for net, join in joins:
            if net == "S":
                for row in range(rows):
                    router.via1(frame.x(*join), strap_y(net, row))

    # straps reach plate stacks
    feeds = plate_feeds(frame) if plates else {}
    for net, xs in feeds.items():
        for row in range(rows):
            straps[(net, row)] += xs

    for (net, row), xs in straps.items():
        router.metal2(min(xs), max(xs), strap_y(net, row))

    pinned = draw_plates(design, frame, rows, strap_y, strap_span, feeds, tech) if plates else {}

    # pins on joins or plates
    half = WIRES["Metal3"]["width"] // 2
    for net, join in joins:
        if net in pinned:
            continue
        x = frame.x(*join)
        y0, y1 = strap_span(net)
        pinned[net] = ([[x - half, y0], [x + half, y1]], "Metal3")
    for net, (xy, layer) in pinned.items():
        pin(design, source if net == "S" else net, xy, layer)
    return frame, ties

# ----------------------------------------------------------------------------
#  Plates
# ----------------------------------------------------------------------------
# OP plate left, ON right


def plate_columns(columns):
    half = columns // 2
    return {"OP": range(0, half), "ON": range(columns - half, columns)}


def plate_feeds(frame):
    """x of every stack from a strap to its plate, for each net; ON's are OP's turned by half a turn."""
    tracks = (0, frame.geometry.columns // 2)
    op = [frame.x(column, track) for column in plate_columns(frame.columns)["OP"] for track in tracks]
    return {"OP": op, "ON": sorted(frame.columns * frame.width - x for x in op)}


def draw_plates(design, frame, rows, strap_y, strap_span, feeds, tech):
    rules = tech.rules
    side = pad_size(rules, "Metal4", "Via3") // 2
    shapes = []
    for net, xs in feeds.items():
        for row in range(rows):
            y = strap_y(net, row)
            for x in xs:
                shapes += [(layer, box) for layer, box in stack_boxes(rules, x, y, "Metal2", "Metal5", tall=["Metal3"])
                           if layer != "Metal2"]
            shapes.append(("Metal4", (min(xs) - side, y - side, max(xs) + side, y + side)))

    # plates over each half
    gap = um(PLATE_GAP) // 2
    side = pad_size(rules, "Metal5", "Via4") // 2
    middle = frame.columns * frame.width // 2
    plates = {}
    for net, xs in feeds.items():
        if net == "OP":
            x0, x1 = min(xs) - side, middle - gap
        else:
            x0, x1 = middle + gap, max(xs) + side
        low, high = strap_span(net)
        box = (x0, low - side, x1, high + side)
        shapes.append(("Metal5", box))
        plates[net] = ([[box[0], box[1]], [box[2], box[3]]], "Metal5")
    for layer, (x0, y0, x1, y1) in shapes:
        design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))
    return plates


def netlist(name, template, count, well, source, tech):
    unit = tech.templates[template]
    devices = []
    for side in ("A", "B"):
        nets = SIDES[side]
        devices += [mos_line(f"M{side}{index}", nets["drain"], nets["gate"], source, well, unit)
                    for index in range(count)]
    return subckt(name, ports(well, source), devices)


def cross_pair(template="nmos_lv_unit", count=1, rows=2, well=None, tie_source=False, plates=False, design=None,
               name="cross_pair", tech=None):
    """count units per side in rows, gates crossed on Metal2 and Metal3.

    Each pair of rows holds the ABBA pattern and its half turn. The row-end
    dummies are always drawn, since the row joins run over them. With
    tie_source the common source joins the ring, as in the rectifier's NMOS
    pair; a PMOS pair's source is always on its well. With plates OP and ON
    rise to Metal5 plates, which carry their pins.
    """
    tech = tech or technology()
    kind = mos_kind("cross_pair", template, LV_UNITS)
    expected = WELLS[kind.ring]
    well = expected if well is None else well
    if well != expected:
        raise ValueError(f"the well of a {template} pair sits on {expected}, not {well!r}")
    for flag, value in (("tie_source", tie_source), ("plates", plates)):
        if not isinstance(value, bool):
            raise ValueError(f"{flag} must be True or False, not {value!r}")
    count = whole_number("count", count, 1, MAX_COUNT // 2)
    rows = whole_number("rows", rows, 2, MAX_ROWS)
    if rows % 2 or (2 * count) % rows:
        raise ValueError(f"{2 * count} units do not fill {rows} rows in pairs of rows evenly")
    source = well if tie_source else "S"
    design = new_design(name, design)
    frame, ties = layout(template, count, rows, source, plates, design, tech)
    return Generated(design=design, spice=netlist(name, template, count, well, source, tech),
                     ports=ports(well, source), bbox=frame.bbox, ties=ties, ring=(kind.ring, well))
