# ============================================================================
#  block.py  --  blocks composed of placed primitives and upper-metal wiring
# ============================================================================

import copy
import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from .primitives.common import pin
from .tech import technology
from .tech.cells import LIBNAME
from .tech.kit import um

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ----------------------------------------------------------------------------
#  Placement of a primitive
# ----------------------------------------------------------------------------


def shifted(element, offset):
    element = copy.deepcopy(element)
    element.xy = np.asarray(element.xy) + np.asarray(offset, dtype=int)
    return element


class Block:
    """A top design that primitives are copied into at an offset."""

    def __init__(self, name, tech=None):
        self.tech   = tech or technology()
        self.design = Design(name=name, libname=LIBNAME)
        self.count  = 0

    def add(self, element):
        self.count += 1
        element.name = f"E{self.count}"
        self.design.append(element)
        return element

    def place(self, generated, offset):
        """Copies a primitive's shapes and cells; its pins become plain metal without labels."""
        for _, element in generated.design.items():
            if isinstance(element, Pin):
                self.add(Rect(xy=np.asarray(element.xy) + np.asarray(offset, dtype=int),
                              layer=[element.layer[0], "drawing"]))
            elif isinstance(element, (Rect, Instance, VirtualInstance)):
                self.add(shifted(element, offset))
            else:
                raise TypeError(f"cannot place {type(element).__name__} of {generated.design.name}")
        x0, y0, x1, y1 = generated.bbox
        return (x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1])

    # ------------------------------------------------------------------------
    #  Wiring
    # ------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        return self.add(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))

    def wire(self, layer, start, end, width):
        """A straight wire of the given width between two points on one axis."""
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer} from {start} to {end} is not straight")
        half = width // 2
        if x0 == x1:
            return self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        return self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)

    def pad(self, layer, x, y, side):
        half = side // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, lower, upper):
        """Vias from lower to upper metal at one point, with pads of legal area."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first >= last:
            raise ValueError(f"a via stack runs upward, not from {lower} to {upper}")
        for index in range(first, last):
            cut, side = via_size(self.tech.rules, CUTS[index])
            self.pad(CUTS[index], x, y, side)
            for metal in (METALS[index], METALS[index + 1]):
                self.pad(metal, x, y, pad_size(self.tech.rules, metal, CUTS[index]))

    def label(self, net, layer, x0, y0, x1, y1):
        self.count += 1
        return pin(self.design, net, [[int(x0), int(y0)], [int(x1), int(y1)]], layer, key=f"{net}_{self.count}")


def via_size(rules, cut):
    return cut, um(rules["TV1_a"] if cut == "TopVia1" else rules["TV2_a"] if cut == "TopVia2" else rules["Vn_a"])


def pad_size(rules, metal, cut):
    """Square pad on metal around cut, wide and large enough for its rules."""
    _, side = via_size(rules, cut)
    if metal == "TopMetal1":
        return max(um(rules["TM1_a"]), side + 2 * um(rules["TV1_d"] if cut == "TopVia1" else rules["TV2_c"]))
    if metal == "TopMetal2":
        return max(um(rules["TM2_a"]), side + 2 * um(rules["TV2_d"]))
    if cut == "TopVia1":
        enclosure = um(rules["TV1_c"])
    else:
        enclosure = um(max(rules["Vn_c1"], rules["Mn_c1"]))
    least_area = math.ceil(math.sqrt(rules["Mn_d"]) / 0.01 - 1e-9) * 2     # 10 nm steps, in design units
    side = max(side + 2 * enclosure, least_area, um(rules["Mn_a"]))
    return side + side % 2
