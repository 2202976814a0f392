# ============================================================================
#  mos_array.py  --  rows of unit transistors with shared straps
# ============================================================================

from ..tech import technology
from ..tech.grids import TRACK_X, TRACK_Y, WIRES
from ..tech.kit import to_um
from .common import (MAX_COUNT, MAX_ROWS, Generated, Router, mos_kind, mos_line, new_design, pin, subckt,
                     whole_number)

NETS = ["D", "G", "S"]


def ports(kind):
    return NETS + [kind.bulk]


class UnitFrame:
    """Rows of units; odd rows are mirrored so that gates face gates."""

    def __init__(self, tech, template, columns, rows):
        self.tech     = tech
        self.template = template
        self.geometry = template.geometry
        self.width    = int(template.size()[0])
        self.height   = int(template.size()[1])
        self.columns  = columns
        self.rows     = rows

    def mirrored(self, row):
        return row % 2 == 1

    def y(self, row, local_row):
        """Design y of a track row given in the unit's own rows."""
        if self.mirrored(row):
            return (row + 1) * self.height - local_row * TRACK_Y
        return row * self.height + local_row * TRACK_Y

    def x(self, column, track):
        return column * self.width + track * TRACK_X

    def place(self, design, column, row, template):
        grid = self.tech.grids[mos_kind("placement", self.template.name).grid]
        transform = "MX" if self.mirrored(row) else "R0"
        instance = template.generate(name=f"U{row}_{column}", transform=transform)
        return design.place(inst=instance, grid=grid, mn=[column, row + 1 if self.mirrored(row) else row])

    @property
    def source_row(self):
        return round(self.geometry.source_y / to_um(TRACK_Y))

    @property
    def bbox(self):
        return (0, 0, self.columns * self.width, self.rows * self.height)


def check(count, rows, dummies):
    count = whole_number("count", count, 1, MAX_COUNT)
    rows = whole_number("rows", rows, 1, MAX_ROWS)
    if count % rows:
        raise ValueError(f"count {count} does not fill {rows} rows evenly")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    return count, rows


def place_units(design, frame, per_row, dummies, tech):
    """Active units and dummies; returns active (column, row) pairs and tie points."""
    active, ties = [], []
    unit = frame.template
    dummy = tech.templates[mos_kind("place_units", unit.name).dummy]
    first = 1 if dummies else 0
    for row in range(frame.rows):
        for index in range(per_row):
            frame.place(design, first + index, row, unit)
            active.append((first + index, row))
        if dummies:
            for column, side in ((0, -1), (frame.columns - 1, 1)):
                frame.place(design, column, row, dummy)
                pins = dummy.pin_shapes["B"].xy
                edge = pins[0][0] if side < 0 else pins[1][0]
                ties.append((frame.x(column, 0) + int(edge), frame.y(row, frame.source_row), side))
    return active, ties


def layout(template, count, rows, dummies, design, tech):
    template = tech.templates[template]
    per_row = count // rows
    frame = UnitFrame(tech, template, per_row + (2 if dummies else 0), rows)
    active, ties = place_units(design, frame, per_row, dummies, tech)
    geometry = frame.geometry
    router = Router(design, tech)
    last = frame.columns - 1
    drain_row = geometry.drain_rows[len(geometry.drain_rows) // 2]
    nets = {
        "S": (frame.source_row, list(geometry.bar_tracks), (0, 1)),
        "G": (geometry.gate_row, list(geometry.bar_tracks), (0, geometry.columns - 1)),
        "D": (drain_row, [geometry.drain_track], (last, geometry.drain_track)),
    }
    straps = {}
    for net, (local_row, tracks, join) in nets.items():
        for row in range(rows):
            y = frame.y(row, local_row)
            xs = [frame.x(column, track) for column, unit_row in active if unit_row == row for track in tracks]
            for x in xs:
                router.via1(x, y)
            if rows > 1:
                xs.append(frame.x(*join))
                router.via2(frame.x(*join), y)
            router.metal2(min(xs), max(xs), y)
            straps[(net, row)] = (min(xs), max(xs), y)
        if rows > 1:
            router.metal3(frame.x(*join), frame.y(0, local_row), frame.y(rows - 1, local_row))

    # pins on first-row straps
    half = WIRES["Metal2"]["width"] // 2
    for net in ("D", "G", "S"):
        x0, x1, y = straps[(net, 0)]
        pin(design, net, [[x0, y - half], [x1, y + half]], "Metal2")
    return frame, ties


def netlist(name, template, count, tech):
    kind = mos_kind("mos_array", template)
    unit = tech.templates[template]
    devices = [mos_line(f"M{index}", "D", "G", "S", kind.bulk, unit) for index in range(count)]
    return subckt(name, ports(kind), devices)


def mos_array(template="nmos_lv_unit", count=1, rows=1, dummies=True, design=None, name="mos_array", tech=None):
    """count units in rows, a dummy at each row end, straps on Metal2 and Metal3."""
    tech = tech or technology()
    kind = mos_kind("mos_array", template)
    count, rows = check(count, rows, dummies)
    design = new_design(name, design)
    frame, ties = layout(template, count, rows, dummies, design, tech)
    return Generated(design=design, spice=netlist(name, template, count, tech), ports=ports(kind),
                     bbox=frame.bbox, ties=ties, ring=(kind.ring, kind.bulk))
