# ============================================================================
#  cap_array.py  --  MIM unit arrays in a chosen order
# ============================================================================

import re

import numpy as np

from ..tech import technology
from ..tech.grids import TOP, WIRES
from ..tech.kit import um
from .common import MAX_COUNT, MAX_ROWS, Generated, new_design, pin, subckt, whole_number

ORDERS         = ("plain", "common_centroid", "binary")
MAX_CAPACITORS = 8
TRACKS         = 2          # top-plate tracks over each column
NAME           = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------


def check(capacitors, order, dummies, bottom, rows):
    """The capacitors as (name, count) pairs in the order given, and rows."""
    if order not in ORDERS:
        raise ValueError(f"order must be one of {', '.join(ORDERS)}, not {order!r}")
    if not isinstance(capacitors, dict) or not capacitors:
        raise ValueError(f"capacitors must map names to unit counts, not {capacitors!r}")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    names = list(capacitors) + [bottom]
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"net name {name!r} is not a plain SPICE name")
    folded = [name.lower() for name in names]
    repeated = sorted({name for name in names if folded.count(name.lower()) > 1})
    if repeated:
        raise ValueError(f"net names must differ in more than case: {', '.join(repeated)}")

    wanted = {"plain": (1, 1), "common_centroid": (2, 2), "binary": (2, MAX_CAPACITORS)}[order]
    if not wanted[0] <= len(capacitors) <= wanted[1]:
        span = str(wanted[0]) if wanted[0] == wanted[1] else f"{wanted[0]} to {wanted[1]}"
        raise ValueError(f"{len(capacitors)} capacitors do not suit order {order}, which takes {span}")
    counts = [(name, whole_number(f"count of {name}", count, 1, MAX_COUNT)) for name, count in capacitors.items()]
    total = sum(count for _, count in counts)
    if total > MAX_COUNT:
        raise ValueError(f"the capacitors hold {total} units, more than {MAX_COUNT}")
    if order == "common_centroid":
        odd = [name for name, count in counts if count % 2]
        if odd:
            raise ValueError(f"common_centroid needs even counts, and {', '.join(odd)} is odd")
    rows = whole_number("rows", rows, 1, MAX_ROWS)
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows evenly")
    return counts, rows

# ----------------------------------------------------------------------------
#  Order of the units
# ----------------------------------------------------------------------------


def arrange(counts, order, rows):
    """The capacitor of each active unit, as {(column, row): name}.

    Positions k and N-1-k in row-major order are images of each other under
    a half turn about the array's centre, so a capacitor that holds only
    such pairs has its centroid at the centre.
    """
    total = sum(count for _, count in counts)
    columns = total // rows
    positions = [(k % columns, k // columns) for k in range(total)]

    def image(k):
        return total - 1 - k

    if order == "plain":
        name = counts[0][0]
        return {position: name for position in positions}
    if order == "common_centroid":
        return _common_centroid(counts, rows, columns)

    # binary, smallest capacitor innermost
    centre = ((columns - 1) / 2, (rows - 1) / 2)

    def distance(k):
        x, y = positions[k]
        return (x - centre[0]) ** 2 + (y - centre[1]) ** 2

    representatives = sorted(range((total + 1) // 2), key=lambda k: (distance(k), k))
    sequence = []
    for k in representatives:
        sequence += [k] if image(k) == k else [k, image(k)]
    placed = {}
    for name, count in sorted(counts, key=lambda item: item[1]):
        for k in sequence[:count]:
            placed[positions[k]] = name
        sequence = sequence[count:]
    return placed


def _common_centroid(counts, rows, columns):
    """Half-turn pairs, shared out in proportion to the counts.

    The lower half is visited in serpentine order, each position with its
    half-turn image, so both centroids lie at the centre. Equal counts give
    a checkerboard.
    """
    half = [(column, row) for row in range(rows) for column in range(columns)][:rows * columns // 2]
    half.sort(key=lambda position: (position[1], position[0] if position[1] % 2 == 0 else -position[0]))

    names = [name for name, _ in counts]
    pairs = {name: count // 2 for name, count in counts}
    total = sum(pairs.values())
    given = {name: 0 for name in names}
    placed = {}
    for index, (column, row) in enumerate(half):
        # furthest behind its share
        waiting = [name for name in names if given[name] < pairs[name]]
        name = max(waiting, key=lambda name: (pairs[name] / total * (index + 1) - given[name], -names.index(name)))
        placed[(column, row)] = placed[(columns - 1 - column, rows - 1 - row)] = name
        given[name] += 1
    return placed


def column_nets(placed, counts):
    """Top-plate nets of each column, in the order the capacitors were given."""
    order = [name for name, _ in counts]
    nets = {}
    for (column, _), name in placed.items():
        nets.setdefault(column, set()).add(name)
    crowded = sorted(column for column, names in nets.items() if len(names) > TRACKS)
    if crowded:
        raise ValueError(f"column {crowded[0]} holds {len(nets[crowded[0]])} capacitors, and the top tracks "
                         f"over a column carry {TRACKS}: choose other rows")
    return {column: sorted(names, key=order.index) for column, names in nets.items()}

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------


def layout(counts, placed, rows, dummies, design, tech):
    unit = tech.templates["cmim_unit"]
    dummy = tech.templates["cmim_dummy"]
    placement = tech.grids["placement_cmim"]
    grid = tech.grids["routing_top"]
    pitch = int(unit.size()[0])
    per_unit = pitch // TOP
    tracks = [um(value) // TOP for value in unit.geometry.tracks]
    columns = len(placed) // rows
    ring = 1 if dummies else 0
    width, height = columns + 2 * ring, rows + 2 * ring

    # units and dummies
    for column in range(width):
        for row in range(height):
            active = (column - ring, row - ring) in placed
            template = unit if active else dummy
            name = f"{'U' if active else 'D'}{row}_{column}"
            design.place(inst=template.generate(name=name), grid=placement, mn=[column, row])

    # buses alternate below and above
    edge = per_unit * height
    buses = {name: -(index // 2 + 1) if index % 2 == 0 else edge + index // 2 + 1
             for index, (name, _) in enumerate(counts)}

    # column tracks and plate vias
    nets = column_nets(placed, counts)
    for column, names in sorted(nets.items()):
        owners = names * TRACKS if len(names) == 1 else names
        for track, name in zip(tracks, owners):
            m = per_unit * (column + ring) + track
            vias = [per_unit * (row + ring) + local for row in range(rows) if placed[(column, row)] == name
                    for local in tracks]
            far = max(vias) if buses[name] < 0 else min(vias)
            design.route(grid=grid, mn=[[m, buses[name]], [m, far]])
            for n in vias + [buses[name]]:
                design.via(grid=grid, mn=[m, n])

    # buses labelled full length
    half = WIRES["TopMetal1"]["width"] // 2
    extension = WIRES["TopMetal1"]["extension"]
    for name, n in buses.items():
        design.route(grid=grid, mn=[[0, n], [per_unit * width, n]])
        y = n * TOP
        pin(design, name, [[-extension, y - half], [width * pitch + extension, y + half]], "TopMetal1")
    low, high = min(buses.values()) * TOP - half, max(max(buses.values()) * TOP + half, height * pitch)
    bbox = (-extension, low, width * pitch + extension, high)
    return bbox, width * height - len(placed)


def netlist(name, counts, placed, bottom, dummies, template):
    params = template.device_params
    size = f"w={params['w']} l={params['l']}"
    devices = []
    for capacitor, count in counts:
        devices += [f"X{capacitor}_{index} {capacitor} {bottom} {template.model} {size}" for index in range(count)]
    # dummies shorted to bottom
    devices += [f"XDUMMY_{index} {bottom} {bottom} {template.model} {size}" for index in range(dummies)]
    return subckt(name, [capacitor for capacitor, _ in counts] + [bottom], devices)


def cap_array(capacitors, order="plain", dummies=True, bottom="BOT", rows=1, design=None, name="cap_array",
              tech=None):
    """cmim units of each capacitor in the chosen order on one Metal5 bottom plate.

    Each capacitor's top plates are joined by TopMetal2 tracks over the
    columns and a TopMetal1 bus below or above the array, which carries its
    port.
    """
    tech = tech or technology()
    counts, rows = check(capacitors, order, dummies, bottom, rows)
    placed = arrange(counts, order, rows)
    design = new_design(name, design)
    bbox, dummy_count = layout(counts, placed, rows, dummies, design, tech)

    # bottom-plate port on Metal5
    strip = tech.templates["cmim_unit"].pin_shapes["BOT"].xy
    pin(design, bottom, np.asarray(strip), "Metal5")
    ports = [capacitor for capacitor, _ in counts] + [bottom]
    spice = netlist(name, counts, placed, bottom, dummy_count, tech.templates["cmim_unit"])
    return Generated(design=design, spice=spice, ports=ports, bbox=bbox)
