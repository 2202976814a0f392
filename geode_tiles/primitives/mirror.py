# ============================================================================
#  mirror.py  --  stacked current mirror in common-centroid rows
# ============================================================================

import re

import numpy as np
from laygo2.object.physical import Rect

from ..tech import technology
from ..tech.grids import TRACK_X, TRACK_Y, WIRES
from ..tech.kit import to_um, um
from .common import MAX_COUNT, MAX_ROWS, Generated, Router, mos_kind, mos_line, new_design, pin, subckt, whole_number
from .mos_array import UnitFrame, place_units

# One-finger units only, because a stack runs from the drain strip at the
# right edge of one unit to the source strip at the left edge of the next.
UNITS     = ("nmos_hv_unit", "pmos_hv_unit")
MAX_STACK = MAX_COUNT // MAX_ROWS
NAME      = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------


def rail_of(template, kind, rail):
    """The rail net; an NMOS mirror's sits on the substrate, a PMOS mirror's holds its well."""
    if kind.ring == "p":
        rail = kind.bulk if rail is None else rail
        if rail != kind.bulk:
            raise ValueError(f"the rail of a {template} mirror is the substrate, {kind.bulk}, not {rail!r}")
        return rail
    if rail is None:
        raise ValueError(f"a {template} mirror needs the name of its rail, which also holds its n-well")
    if not isinstance(rail, str) or not NAME.match(rail) or rail.upper() == "VSS":
        raise ValueError(f"the rail of a {template} mirror must be a plain SPICE name other than VSS, not {rail!r}")
    return rail


def check(counts, stack, diode, rail):
    """The branches as (name, count) pairs in the order given, and the stack depth."""
    if not isinstance(counts, dict) or len(counts) < 2:
        raise ValueError(f"counts must map at least two branch names to stack counts, not {counts!r}")
    for name in counts:
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"branch name {name!r} is not a plain SPICE name")
    branches = [(name, whole_number(f"count of {name}", count, 1, MAX_ROWS)) for name, count in counts.items()]

    # An odd row count would leave a row and its image about the middle
    # with the same orientation, and the mirrored rows' devices off centre.
    odd = [name for name, count in branches if count % 2]
    if odd:
        verb = "is" if len(odd) == 1 else "are"
        raise ValueError(f"common centroid needs an even count in every branch, and {', '.join(odd)} {verb} odd")
    total = sum(count for _, count in branches)
    if total > MAX_ROWS:
        raise ValueError(f"the branches take {total} rows, more than {MAX_ROWS}")
    stack = whole_number("stack", stack, 1, MAX_STACK)
    if not isinstance(diode, str) or diode not in counts:
        raise ValueError(f"diode names {diode!r}, which is not a branch of {', '.join(counts)}")

    names = [name for name, _ in branches] + [rail]
    folded = [name.upper() for name in names]
    repeated = sorted({name for name in names if folded.count(name.upper()) > 1})
    if repeated:
        raise ValueError(f"net names must differ in more than case: {', '.join(repeated)}")
    taken = sorted(name for name in inner_nets(branches, stack) if name.upper() in folded)
    if taken:
        raise ValueError(f"{', '.join(taken)} would name both a port and a node inside a stack")
    return branches, stack


def inner_net(branch, index, node):
    return f"{branch}_{index}_{node}"


def inner_nets(branches, stack):
    return [inner_net(name, index, node) for name, count in branches for index in range(count)
            for node in range(1, stack)]

# ----------------------------------------------------------------------------
#  Row order
# ----------------------------------------------------------------------------


def arrange(branches, diode):
    """The branch of each row, bottom to top; the diode branch in the middle.

    Every other branch puts half its rows below the diode rows and half
    above, so that row r and row N-1-r always belong to one branch.
    """
    lower = [name for name, count in branches if name != diode for _ in range(count // 2)]
    middle = [diode] * dict(branches)[diode]
    return list(reversed(lower)) + middle + lower

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------


def link_row(geometry):
    """Track row of the links from a drain strip to the next source strip.

    The link must lie on the source strip, which ends where Activ ends, so
    it takes the drain row nearest the middle that still does.
    """
    top = geometry.offset_y + geometry.width - geometry.contact / 2
    rows = [row for row in geometry.drain_rows if row * to_um(TRACK_Y) <= top + 1e-9]
    if not rows:
        raise ValueError("no drain row of the unit lies on its source strip, so its stacks cannot be linked")
    return min(geometry.drain_rows[len(geometry.drain_rows) // 2], max(rows))


def layout(template, order, stack, rail, diode, design, tech):
    template = tech.templates[template]
    frame = UnitFrame(tech, template, stack + 2, len(order))
    _, ties = place_units(design, frame, stack, True, tech)
    geometry = frame.geometry
    router = Router(design, tech)
    last = frame.columns - 1
    tracks = geometry.bar_tracks
    drain_row = geometry.drain_rows[len(geometry.drain_rows) // 2]
    half = um(geometry.contact) // 2

    # joins over the dummies
    outputs = [diode] + [name for name in dict.fromkeys(order) if name != diode]
    joins = {rail: frame.x(0, geometry.columns // 2)}
    joins |= {name: frame.x(last, 2 + index) for index, name in enumerate(outputs)}
    spans = {net: [] for net in joins}

    # links along each stack
    drain_left = um(geometry.offset_x + geometry.strips_x[1])
    source_right = um(geometry.offset_x + geometry.strips_x[0] + geometry.contact)
    link = link_row(geometry)
    for row in range(len(order)):
        y = frame.y(row, link)
        for column in range(1, stack):
            x0, x1 = frame.x(column, 0) + drain_left, frame.x(column + 1, 0) + source_right
            design.append(Rect(xy=np.array([[x0, y - half], [x1, y + half]]), layer=["Metal1", "drawing"]))

    for row, name in enumerate(order):
        # gates onto the diode's join
        y = frame.y(row, geometry.gate_row)
        xs = [frame.x(column, track) for column in range(1, stack + 1) for track in tracks]
        for x in xs:
            router.via1(x, y)
        strap(router, xs, joins[diode], y)
        spans[diode].append(y)

        # bottom source onto the rail, tied through the left dummy
        y = frame.y(row, frame.source_row)
        xs = [frame.x(1, track) for track in tracks]
        for x in xs:
            router.via1(x, y)
        router.via1(joins[rail], y)
        strap(router, xs, joins[rail], y)
        spans[rail].append(y)

        # top drain onto its branch
        y = frame.y(row, drain_row)
        x = frame.x(stack, geometry.drain_track)
        router.via1(x, y)
        strap(router, [x], joins[name], y)
        spans[name].append(y)

    # joins and their pins
    width = WIRES["Metal3"]["width"] // 2
    for net, x in joins.items():
        low, high = min(spans[net]), max(spans[net])
        router.metal3(x, low, high)
        pin(design, net, [[x - width, low], [x + width, high]], "Metal3")
    return frame, ties


def strap(router, xs, join, y):
    """A Metal2 strap from the pins at xs to a join, with the Via2 there."""
    router.via2(join, y)
    router.metal2(min(xs + [join]), max(xs + [join]), y)

# ----------------------------------------------------------------------------
#  Schematic
# ----------------------------------------------------------------------------


def netlist(name, template, branches, stack, diode, rail, bulk, tech):
    unit = tech.templates[template]
    devices = []
    for branch, count in branches:
        for index in range(count):
            nodes = [rail] + [inner_net(branch, index, node) for node in range(1, stack)] + [branch]
            devices += [mos_line(f"M{branch}_{index}_{level}", nodes[level + 1], diode, nodes[level], bulk, unit)
                        for level in range(stack)]
    return subckt(name, ports(branches, rail), devices)


def ports(branches, rail):
    return [name for name, _ in branches] + [rail]


def mirror(template="nmos_hv_unit", counts=None, stack=1, diode=None, rail=None, design=None, name="mirror",
           tech=None):
    """counts stacks per branch, each stack of stack units in series, in common-centroid rows.

    The diode branch's top drains sit on the common gate, so its port is
    also the gate. The bottom sources sit on the rail, which is the
    substrate of an NMOS mirror and the n-well of a PMOS mirror.
    """
    tech = tech or technology()
    kind = mos_kind("mirror", template, UNITS)
    rail = rail_of(template, kind, rail)
    branches, stack = check(counts, stack, diode, rail)
    order = arrange(branches, diode)
    design = new_design(name, design)
    frame, ties = layout(template, order, stack, rail, diode, design, tech)
    bulk = kind.bulk if kind.ring == "p" else rail
    return Generated(design=design, spice=netlist(name, template, branches, stack, diode, rail, bulk, tech),
                     ports=ports(branches, rail), bbox=frame.bbox, ties=ties, ring=(kind.ring, rail))
