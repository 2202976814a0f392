# ============================================================================
#  tiles.py  --  tile cells of the library, each signed off alone
# ============================================================================

import tomllib
from pathlib import Path

from laygo2.object.database import Design

from .primitives import cap_array, cross_pair, diff_pair, guard_ring, mirror, mos_array, pr_pair
from .primitives.common import Generated, mos_kind, mos_line, pin, subckt
from .primitives.guard_ring import tie
from .primitives.mos_array import ports
from .tech import technology
from .tech.grids import TRACK_X, TRACK_Y
from .tech.kit import um
from .tech.cells import LIBNAME

CELLS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "tiles.cells.toml"


def read_cells(path=CELLS_FILE):
    """The tile list that the Makefile, the sign-off configuration and the tests share."""
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the tile list from {path}: {error}") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ValueError(f"{path} must list tile names as strings")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise ValueError(f"{path} names tiles twice: {', '.join(repeated)}")
    unknown = [cell for cell in cells if cell not in BUILDERS]
    if unknown:
        raise ValueError(f"{path} names tiles that no generator draws: {', '.join(unknown)}")
    return cells

# ----------------------------------------------------------------------------
#  Tile builders
# ----------------------------------------------------------------------------


def ringed(name, generated, tech):
    """The primitive inside its guard ring, each dummy tied to the ring."""
    kind, net = generated.ring
    ring = guard_ring(kind, generated.bbox, net=net, design=generated.design, name=name, tech=tech)
    tie(generated.design, ring.ties[0], generated.ties, width=um(tech.rules["Cnt_a"]))
    return Generated(design=generated.design, spice=generated.spice, ports=generated.ports, bbox=ring.bbox,
                     ties=ring.ties, ring=generated.ring)


def _with_ring(name, generated, tech):
    generated = ringed(name, generated, tech)
    return generated.design, generated.spice


def unit_tile(template):
    def build(name, tech):
        kind = mos_kind("unit_tile", template)
        unit = tech.templates[template]
        design = Design(name=name, libname=LIBNAME)
        design.place(inst=unit.generate(name="U0"), grid=tech.grids[kind.grid], mn=[0, 0])
        for net, shape in unit.pin_shapes.items():
            pin(design, net, shape.xy, "Metal1")
        width, height = (int(v) for v in unit.size())
        generated = Generated(design=design, ports=ports(kind), bbox=(0, 0, width, height),
                              spice=subckt(name, ports(kind), [mos_line("M0", "D", "G", "S", kind.bulk, unit)]),
                              ring=(kind.ring, kind.bulk))
        return _with_ring(name, generated, tech)
    return build


def ringed_tile(primitive, **parameters):
    """A primitive with fixed parameters inside its guard ring."""
    def build(name, tech):
        generated = primitive(design=Design(name=name, libname=LIBNAME), name=name, tech=tech, **parameters)
        return _with_ring(name, generated, tech)
    return build


def ring_tile(kind, net):
    # ring around four-by-four tracks
    def build(name, tech):
        ring = guard_ring(kind, (0, 0, 4 * TRACK_X, 4 * TRACK_Y), net=net,
                          design=Design(name=name, libname=LIBNAME), name=name, tech=tech)
        return ring.design, ring.spice
    return build


# ----------------------------------------------------------------------------
#  Capacitor tiles
# ----------------------------------------------------------------------------


def cmim_unit_tile(name, tech):
    design = Design(name=name, libname=LIBNAME)
    template = tech.templates["cmim_unit"]
    design.place(inst=template.generate(name="U0"), grid=tech.grids["placement_cmim"], mn=[0, 0])
    pin(design, "TOP", template.pin_shapes["TOP"].xy, "TopMetal1")
    pin(design, "BOT", template.pin_shapes["BOT"].xy, "Metal5")
    size = f"w={template.device_params['w']} l={template.device_params['l']}"
    return design, subckt(name, ["TOP", "BOT"], [f"XC0 TOP BOT {template.model} {size}"])


def cap_tile(capacitors, order, dummies, bottom, rows):
    def build(name, tech):
        generated = cap_array(capacitors, order=order, dummies=dummies, bottom=bottom, rows=rows,
                              design=Design(name=name, libname=LIBNAME), name=name, tech=tech)
        return generated.design, generated.spice
    return build


BUILDERS = {
    "tile_nmos_unit":       unit_tile("nmos_lv_unit"),
    "tile_nmos_array8":     ringed_tile(mos_array, template="nmos_lv_unit", count=8, rows=1),
    "tile_nmos_array16":    ringed_tile(mos_array, template="nmos_lv_unit", count=16, rows=2),
    "tile_nmos_xpair8":     ringed_tile(cross_pair, template="nmos_lv_unit", count=8, rows=2, plates=True),
    "tile_pring":           ring_tile("p", "VSS"),
    "tile_pmos_unit":       unit_tile("pmos_lv_unit"),
    "tile_pmos_xpair16":    ringed_tile(cross_pair, template="pmos_lv_unit", count=16, rows=4, plates=True),
    "tile_nring":           ring_tile("n", "W"),
    "tile_cmim_unit":       cmim_unit_tile,
    "tile_cap_pair":        cap_tile({"A": 8, "B": 8}, "common_centroid", True, "BOT", 4),
    "tile_cap_binary":      cap_tile({"C0": 1, "C1": 1, "C2": 2, "C3": 4, "C4": 8}, "binary", True, "BOT", 2),
    "tile_cap_cstr":        cap_tile({"OUT": 16}, "plain", False, "VSS", 4),
    "tile_pmos_hv_unit":    unit_tile("pmos_hv_unit"),
    "tile_nmos_hv_unit":    unit_tile("nmos_hv_unit"),
    "tile_pmos_hv_array8":  ringed_tile(mos_array, template="pmos_hv_unit", count=8, rows=2),
    "tile_pmos_hv_pr_pair": ringed_tile(pr_pair),
    "tile_pmos_hv_dpair24": ringed_tile(diff_pair, template="pmos_hv_unit", count=24, rows=4),
    "tile_nmos_hv_mirror":  ringed_tile(mirror, template="nmos_hv_unit", counts={"IN": 4, "OUT": 4}, stack=4,
                                        diode="IN"),
}


def build_tile(name, tech=None):
    """The laygo2 design and the SPICE subcircuit of one tile."""
    if name not in BUILDERS:
        raise ValueError(f"no tile is called {name!r}")
    return BUILDERS[name](name, tech or technology())
