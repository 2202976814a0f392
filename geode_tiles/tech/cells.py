# ============================================================================
#  cells.py  --  fixed-shape cell template shared by all units
# ============================================================================

import copy

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .pcell import LIBRARY

LIBNAME = "geode_tiles"


def pcell_value(value_um):
    return f"{value_um:.4g}u"


# ----------------------------------------------------------------------------
#  Template built from fixed shapes
# ----------------------------------------------------------------------------


def box(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])


def transformed(xy, transform):
    xy = np.asarray(xy)
    flip = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}
    if transform not in flip:
        raise ValueError(f"transform {transform} is not supported")
    result = xy * np.array(flip[transform])
    return np.array([result.min(axis=0), result.max(axis=0)])


class CellTemplate(UserDefinedTemplate):
    """A fixed cell: kit PCells, shapes and Metal1 pins in a bounding box."""

    def __init__(self, name, size, shapes, pcells, pins):
        self.size_xy     = np.array(size, dtype=int)
        self.shapes      = shapes
        self.pcells      = pcells
        self.pin_shapes  = pins
        super().__init__(
            name=name,
            bbox_func=lambda params=None: np.array([[0, 0], self.size_xy]),
            pins_func=lambda params=None: self._pin_objects("R0"),
            generate_func=self._virtual_instance,
        )

    def size(self, params=None):
        return self.size_xy

    def _pin_objects(self, transform):
        pins = {}
        for name, rect in self.pin_shapes.items():
            pins[name] = Pin(xy=transformed(rect.xy, transform), layer=list(rect.layer), netname=name)
        return pins

    def _virtual_instance(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {}
        for index, rect in enumerate(self.shapes):
            elements[f"R{index}"] = copy.deepcopy(rect)
        for index, (cellname, xy, pcell_params) in enumerate(self.pcells):
            elements[f"P{index}"] = Instance(
                xy=np.array(xy), libname=LIBRARY, cellname=cellname, name=f"P{index}",
                params={"pcell": dict(pcell_params)},
            )
        return VirtualInstance(
            xy=np.array([0, 0]), libname=LIBNAME, cellname=self.name, native_elements=elements,
            shape=shape, pitch=pitch, transform=transform, unit_size=self.size_xy,
            pins=self._pin_objects(transform), name=name, params=params,
        )
