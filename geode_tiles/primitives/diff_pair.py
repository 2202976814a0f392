# ============================================================================
#  diff_pair.py  --  common-centroid differential pair in ABBA groups
# ============================================================================

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import TAP_X, TAP_Y, WIRES
from ..tech.kit import to_um
from .common import (MAX_COUNT, MAX_ROWS, Generated, Router, metal2_stub, mos_kind, mos_line, new_design, pin, subckt,
                     whole_number)
from .guard_ring import NET
from .mos_array import UnitFrame

HV_UNITS = ("pmos_hv_unit", "nmos_hv_unit")
SIDES    = {"A": {"gate": "GA", "drain": "DA"}, "B": {"gate": "GB", "drain": "DB"}}
SWAP     = {"A": "B", "B": "A", "GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
SIGNALS  = ["GA", "GB", "DA", "DB"]
NETS     = SIGNALS + ["S"]
GROUP    = 4                # units per side in one ABBA group

# An NMOS pair sits in the substrate on VSS, a PMOS pair's well on its source.
WELLS = {"p": "VSS", "n": "S"}

# latch-up rule that bounds the array, by ring kind
LATCH_UP = {"n": "LU_a", "p": "LU_b"}

TRANSFORMS = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}


def pattern(per_row, rows):
    """Sides row by row, ABBA over BAAB in every pair of rows."""
    first = [("A", "B", "B", "A")[index % 4] for index in range(per_row)]
    second = [SWAP[side] for side in first]
    return [first if row % 2 == 0 else second for row in range(rows)]


def ports(well):
    return NETS if well == "S" else NETS + [well]

# ----------------------------------------------------------------------------
#  Frame and tracks
# ----------------------------------------------------------------------------


class TurnedFrame(UnitFrame):
    """Rows as in UnitFrame, the upper half the lower half turned by 180 degrees."""

    def turned(self, row):
        return row >= self.rows // 2

    def place(self, design, column, row, template):
        grid = self.tech.grids[mos_kind("placement", self.template.name).grid]
        mirrored, turned = self.mirrored(row), self.turned(row)
        instance = template.generate(name=f"U{row}_{column}", transform=TRANSFORMS[(mirrored, turned)])
        return design.place(inst=instance, grid=grid, mn=[column + turned, row + mirrored])


class Tracks:
    """Unit rows and tracks that the pair's wiring uses, in the unit's own frame."""

    def __init__(self, frame):
        geometry = frame.geometry
        self.source      = frame.source_row
        self.gate        = geometry.gate_row
        self.drain       = geometry.drain_rows[len(geometry.drain_rows) // 2]
        self.gate_track  = geometry.columns // 2
        self.drain_track = geometry.drain_track

        # Gate straps lie between the drain row and the gate row, drain
        # straps between the source row and the drain row, a free row apart
        # where the unit leaves room.
        self.straps = {}
        for nets, top, bottom in ((("GA", "GB"), self.gate, self.drain), (("DA", "DB"), self.drain, self.source)):
            room = top - bottom - 1
            if room < 2:
                raise ValueError(f"{frame.template.name} has {room} free rows between rows {bottom} and {top}, "
                                 f"and a pair needs two")
            step = 2 if room >= 4 else 1
            for index, net in enumerate(nets):
                self.straps[net] = top - step * (index + 1)
        self.straps["S"] = self.source

        # Source vias start three tracks in and stay left of the drain
        # strip, since a pad beside either strip leaves a Metal1 notch.
        self.source_tracks = list(range(3, self.drain_track, 4))

        # joins over the left dummy; the right dummy's are their images
        self.joins = {"GA": 3, "DA": 5, "S": geometry.columns // 2}

# ----------------------------------------------------------------------------
#  Half-turn drawing
# ----------------------------------------------------------------------------


class Sketch:
    """Wiring that is drawn as given and again turned by half a turn about the array's centre."""

    def __init__(self, width, height):
        self.width  = width
        self.height = height
        self.items  = []

    def add(self, kind, *values):
        self.items.append((kind, values))

    def turn(self, kind, values):
        w, h = self.width, self.height
        if kind in ("via1", "via2", "stub"):
            x, y = values
            return w - x, h - y
        if kind == "metal2":
            x0, x1, y = values
            return w - x1, w - x0, h - y
        if kind == "metal3":
            x, y0, y1 = values
            return w - x, h - y1, h - y0
        layer, (x0, y0, x1, y1) = values
        return layer, (w - x1, h - y1, w - x0, h - y0)

    def draw(self, design, router):
        for kind, values in self.items:
            for shape in (values, self.turn(kind, values)):
                emit(design, router, kind, shape)


def emit(design, router, kind, values):
    if kind == "via1":
        router.via1(*values)
    elif kind == "via2":
        router.via2(*values)
    elif kind == "metal2":
        router.metal2(*values)
    elif kind == "metal3":
        router.metal3(*values)
    elif kind == "stub":
        design.append(metal2_stub(router, *values))
    else:
        layer, (x0, y0, x1, y1) = values
        design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------


def layout(template, count, rows, well, design, tech):
    unit = tech.templates[template]
    kind = mos_kind("diff_pair", template)
    per_row = 2 * count // rows
    frame = TurnedFrame(tech, unit, per_row + 2, rows)
    tracks = Tracks(frame)
    router = Router(design, tech)
    width, height = frame.columns * frame.width, rows * frame.height
    sketch = Sketch(width, height)
    last = frame.columns - 1
    half = rows // 2

    # units, dummies at the row ends
    dummy = tech.templates[kind.dummy]
    for row in range(rows):
        for column in range(frame.columns):
            frame.place(design, column, row, dummy if column in (0, last) else unit)

    def strap_y(net, row):
        return frame.y(row, tracks.straps[net])

    joins = {net: frame.x(0, track) for net, track in tracks.joins.items()}
    joins.update({SWAP[net]: width - joins[net] for net in ("GA", "DA")})
    source_ends = (joins["S"], width - joins["S"])

    straps = {(net, row): [] for net in NETS for row in range(half)}
    sides = pattern(per_row, rows)
    for row in range(half):
        for index, side in enumerate(sides[row]):
            column = index + 1
            for net, local, track in ((SIDES[side]["gate"], tracks.gate, tracks.gate_track),
                                      (SIDES[side]["drain"], tracks.drain, tracks.drain_track)):
                x, y = frame.x(column, track), frame.y(row, local)

                # contact up to Metal3, down to its strap
                sketch.add("via1", x, y)
                sketch.add("via2", x, y)
                sketch.add("stub", x, y)
                sketch.add("metal3", x, *sorted((y, strap_y(net, row))))
                sketch.add("via2", x, strap_y(net, row))
                straps[(net, row)].append(x)

            # source bar
            for track in tracks.source_tracks:
                sketch.add("via1", frame.x(column, track), strap_y("S", row))

    # straps reach their joins
    for (net, row), xs in straps.items():
        if net != "S":
            xs.append(joins[net])
            sketch.add("metal2", min(xs), max(xs), strap_y(net, row))

    # Facing source rows share one wide Metal2 bus. The bus across the
    # middle is its own image and is drawn once.
    extension = WIRES["Metal2"]["extension"]
    sketch.add("metal2", *source_ends, strap_y("S", 0))
    for row in range(1, half, 2):
        low, high = strap_y("S", row), strap_y("S", row + 1)
        box = (source_ends[0] - extension, low - WIRES["Metal2"]["width"] // 2,
               source_ends[1] + extension, high + WIRES["Metal2"]["width"] // 2)
        if row + 1 < half:
            sketch.add("rect", "Metal2", box)
        else:
            emit(design, router, "rect", ("Metal2", box))
    sketch.draw(design, router)

    # joins over the dummies, each with its image
    source_rows = [strap_y("S", row) for row in range(half)]
    source_rows += [height - y for y in reversed(source_rows)]
    levels = {
        "GA": [strap_y("GA", row) for row in range(half)] + [height - strap_y("GB", row) for row in range(half)],
        "DA": [strap_y("DA", row) for row in range(half)] + [height - strap_y("DB", row) for row in range(half)],
        "S":  source_rows,
    }
    joined = Sketch(width, height)
    for net, ys in levels.items():
        x = joins[net]
        for y in ys:
            joined.add("via2", x, y)
            if net == "S" and well == "S":
                joined.add("via1", x, y)
        joined.add("metal3", x, min(ys), max(ys))
    joined.draw(design, router)

    # pins on the joins
    metal3 = WIRES["Metal3"]["width"] // 2
    for net, ys in levels.items():
        x, y0, y1 = joins[net], min(ys), max(ys)
        pin(design, net, [[x - metal3, y0], [x + metal3, y1]], "Metal3")
        if net != "S":
            x, y0, y1 = joined.turn("metal3", (x, y0, y1))
            pin(design, SWAP[net], [[x - metal3, y0], [x + metal3, y1]], "Metal3")

    # dummies tied to the ring at their source rows
    bar = dummy.pin_shapes["B"].xy
    ties = []
    for row in range(half):
        y = strap_y("S", row)
        for x, side in ((frame.x(0, 0) + int(bar[0][0]), -1), (frame.x(last, 0) + int(bar[1][0]), 1)):
            ties += [(x, y, side), (width - x, height - y, -side)]
    return frame, ties


def netlist(name, template, count, well, tech):
    unit = tech.templates[template]
    devices = []
    for side in ("A", "B"):
        nets = SIDES[side]
        devices += [mos_line(f"M{side}{index}", nets["drain"], nets["gate"], "S", well, unit) for index in range(count)]
    return subckt(name, ports(well), devices)

# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------


def check_well(template, ring, well):
    expected = WELLS[ring]
    well = expected if well is None else well
    if ring == "p" and well != expected:
        raise ValueError(f"the well of a {template} pair is the substrate on VSS, not {well!r}")
    if ring == "n" and (not isinstance(well, str) or not NET.match(well) or well == "VSS" or well in SIGNALS):
        raise ValueError(f"the well of a {template} pair needs a net name other than VSS, GA, GB, DA and DB, "
                         f"not {well!r}")
    return well


def check_size(count, rows):
    count = whole_number("count", count, GROUP, MAX_COUNT // 2)
    rows = whole_number("rows", rows, 4, MAX_ROWS)
    if count % 2:
        raise ValueError(f"count {count} is odd, and common-centroid ABBA groups take an even count per side")
    if count % GROUP:
        raise ValueError(f"count {count} does not fill whole ABBA groups of {GROUP} units per side")
    if rows % 4:
        raise ValueError(f"rows must be a multiple of 4, so that the source bus runs in the middle between "
                         f"whole ABBA groups, not {rows}")
    groups = count // GROUP
    if groups % (rows // 2):
        raise ValueError(f"{count} units per side make {groups} ABBA groups, which do not fill {rows // 2} "
                         f"pairs of rows evenly")
    return count, rows


def check_latch_up(template, ring, count, rows, tech):
    """The middle of the array lies within the kit's latch-up distance of the ring."""
    unit = tech.templates[template]
    columns = 2 * count // rows + 2
    width, height = columns * int(unit.size()[0]), rows * int(unit.size()[1])
    reach = min(to_um(width // 2 + TAP_X), to_um(height // 2 + TAP_Y))
    rule = LATCH_UP[ring]
    limit = tech.rules[rule]
    if reach > limit:
        raise ValueError(f"a {columns} by {rows} array of {template} leaves its middle {reach:.2f} um from the "
                         f"ring, past the {limit:g} um of {rule.replace('_', '.')}")


def diff_pair(template="pmos_hv_unit", count=8, rows=4, well=None, design=None, name="diff_pair", tech=None):
    """count units per side in ABBA groups, two rows of four units each.

    The upper half of the array is the lower half turned by 180 degrees
    with the sides swapped, units and wiring alike, so that GA and GB, and
    DA and DB, are images of each other. Rows face each other with their
    gates inside each group and with their sources between groups, where a
    Metal2 bus carries S. A PMOS pair's well and ring sit on S unless well
    names another net.
    """
    tech = tech or technology()
    kind = mos_kind("diff_pair", template, HV_UNITS)
    well = check_well(template, kind.ring, well)
    count, rows = check_size(count, rows)
    check_latch_up(template, kind.ring, count, rows, tech)
    design = new_design(name, design)
    frame, ties = layout(template, count, rows, well, design, tech)
    return Generated(design=design, spice=netlist(name, template, count, well, tech), ports=ports(well),
                     bbox=frame.bbox, ties=ties, ring=(kind.ring, well))
