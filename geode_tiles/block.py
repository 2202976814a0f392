# ============================================================================
#  block.py  --  blocks composed of placed primitives and upper-metal wiring
# ============================================================================

import copy

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from .primitives.common import pin
from .tech import technology
from .tech.cells import LIBNAME
from .tech.vias import stack_boxes

# ----------------------------------------------------------------------------
#  Placement of a primitive
# ----------------------------------------------------------------------------


def shifted(element, offset):
    element = copy.deepcopy(element)
    element.xy = np.asarray(element.xy) + np.asarray(offset, dtype=int)
    return element


def moved(box, offset):
    """A box (x0, y0, x1, y1) moved by offset (x, y)."""
    x0, y0, x1, y1 = box
    return (x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1])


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
        return moved(generated.bbox, offset)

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

    def stack(self, x, y, lower, upper, cuts=(1, 1)):
        """Vias from lower to upper metal at one point, cuts[0] by cuts[1] at each level."""
        for layer, (x0, y0, x1, y1) in stack_boxes(self.tech.rules, x, y, lower, upper, cuts):
            self.box(layer, x0, y0, x1, y1)

    def label(self, net, layer, x0, y0, x1, y1):
        self.count += 1
        return pin(self.design, net, [[int(x0), int(y0)], [int(x1), int(y1)]], layer, key=f"{net}_{self.count}")

