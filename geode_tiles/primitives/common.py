# ============================================================================
#  common.py  --  shared parts of the primitive generators
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import technology
from ..tech.cells import LIBNAME
from ..tech.kit import um

MAX_COUNT = 256             # units in one primitive
MAX_ROWS  = 16


@dataclass(frozen=True)
class MosKind:
    """What a transistor unit brings along: its dummy, its ring and its bulk net."""

    dummy: str
    ring:  str
    bulk:  str
    grid:  str = "placement_lv"


MOS_UNITS = {
    "nmos_lv_unit": MosKind(dummy="nmos_lv_dummy",    ring="p", bulk="VSS"),
    "pmos_lv_unit": MosKind(dummy="pmos_lv_dummy",    ring="n", bulk="W"),
    "pmos_hv_unit": MosKind(dummy="pmos_hv_dummy",    ring="n", bulk="W",   grid="placement_hv"),
    "nmos_hv_unit": MosKind(dummy="nmos_hv_dummy",    ring="p", bulk="VSS", grid="placement_hv_nmos"),
    "pmos_hv_pr":   MosKind(dummy="pmos_hv_pr_dummy", ring="n", bulk="W",   grid="placement_hv_pr"),
}


LV_UNITS = ("nmos_lv_unit", "pmos_lv_unit")


def mos_kind(primitive, template, allowed=tuple(MOS_UNITS)):
    if template not in allowed:
        raise ValueError(f"{primitive} draws {' or '.join(allowed)}, not {template!r}")
    return MOS_UNITS[template]


@dataclass
class Generated:
    """A primitive as drawn: its design, its subcircuit and its extent."""

    design: Design
    spice:  str
    ports:  list
    bbox:   tuple                         # x0, y0, x1, y1
    ties:   list = field(default_factory=list)
    ring:   tuple = ("p", "VSS")          # ring kind and net


def whole_number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must lie from {low} to {high}, not {value}")
    return int(value)


def new_design(name, design=None):
    return design if design is not None else Design(name=name, libname=LIBNAME)


def subckt(name, ports, devices):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += devices
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def mos_line(name, drain, gate, source, bulk, template):
    params = template.device_params
    return f"X{name} {drain} {gate} {source} {bulk} {template.model} w={params['w']} l={params['l']} ng={params['ng']}"


def pin(design, name, xy, layer, key=None):
    """A labelled pin; key tells apart two pins of one net."""
    xy = np.asarray(xy, dtype=int)
    shape = Pin(xy=xy, layer=[layer, "pin"], netname=name, name=key or name)
    design.append(shape)
    return shape


class Router:
    """Vias and straps on the tile grids, addressed by physical point."""

    def __init__(self, design, tech=None):
        self.design = design
        self.tech   = tech or technology()
        self.m1m2   = self.tech.grids["routing_m1m2"]
        self.m2m3   = self.tech.grids["routing_m2m3"]

    @staticmethod
    def mn(grid, x, y):
        mn = grid.mn[np.array([x, y])]
        if any(value is None for value in mn):
            raise ValueError(f"point ({x}, {y}) is off the grid {grid.name}")
        return [int(value) for value in mn]

    def via1(self, x, y):
        return self.design.via(grid=self.m1m2, mn=self.mn(self.m1m2, x, y))

    def via2(self, x, y):
        return self.design.via(grid=self.m2m3, mn=self.mn(self.m2m3, x, y))

    def metal2(self, x0, x1, y):
        return self.design.route(grid=self.m1m2, mn=[self.mn(self.m1m2, x0, y), self.mn(self.m1m2, x1, y)])

    def metal3(self, x, y0, y1):
        return self.design.route(grid=self.m2m3, mn=[self.mn(self.m2m3, x, y0), self.mn(self.m2m3, x, y1)])


def metal2_stub(router, x, y):
    """A Metal2 piece long enough for the layer's minimum area."""
    rules = router.tech.rules
    width = um(rules["Mn_a"])
    length = um(math.ceil(rules["Mn_d"] / rules["Mn_a"] * 100 - 1e-9) / 100)
    return Rect(xy=np.array([[x - length // 2, y - width // 2], [x + length // 2, y + width // 2]]),
                layer=["Metal2", "drawing"])
