# ============================================================================
#  export.py  --  laygo2 design to KLayout layout and GDS
# ============================================================================

from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

from .tech import technology
from .tech.kit import RESOLUTION
from .tech.pcell import LIBRARY, create_variant, new_layout

SCALE = round(RESOLUTION / 0.001)     # design units to 1 nm

TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True)}


def _box(xy, hextension=0, vextension=0):
    xy = np.asarray(xy, dtype=int)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    return db.Box((x0 - hextension) * SCALE, (y0 - vextension) * SCALE,
                  (x1 + hextension) * SCALE, (y1 + vextension) * SCALE)


def _trans(transform, xy):
    if transform not in TRANSFORMS:
        raise ValueError(f"transform {transform} is not supported by the exporter")
    rotation, mirror = TRANSFORMS[transform]
    return db.Trans(rotation, mirror, int(xy[0]) * SCALE, int(xy[1]) * SCALE)


class Exporter:
    """Writes one design; each template and each PCell variant becomes one cell."""

    def __init__(self, tech=None):
        self.tech     = tech or technology()
        self.layout   = new_layout()
        self.cells    = {}
        self.variants = {}

    def layer(self, layer, purpose):
        number, datatype = self.tech.layers[(layer, purpose)]
        return self.layout.layer(number, datatype)

    def variant(self, cellname, params):
        key = (cellname, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = create_variant(self.layout, cellname, params)
        return self.variants[key]

    def template_cell(self, instance):
        name = instance.cellname
        if name not in self.cells:
            cell = self.layout.create_cell(name)
            self.cells[name] = cell
            for element in instance.native_elements.values():
                self.emit(cell, element, labels=False)
        return self.cells[name]

    def emit(self, cell, element, labels=True):
        if isinstance(element, Pin):
            # no labels inside templates
            if not labels:
                return
            layer = element.layer[0]
            shape = _box(element.xy)
            cell.shapes(self.layer(layer, "pin")).insert(shape)
            cell.shapes(self.layer(layer, "drawing")).insert(shape)
            centre = shape.center()
            cell.shapes(self.layer(layer, "text")).insert(db.Text(element.netname, db.Trans(centre.x, centre.y)))
        elif isinstance(element, Rect):
            layer, purpose = element.layer[0], element.layer[1]
            cell.shapes(self.layer(layer, purpose)).insert(
                _box(element.xy, int(element.hextension), int(element.vextension)))
        elif isinstance(element, Text):
            layer = element.layer[0]
            cell.shapes(self.layer(layer, "text")).insert(
                db.Text(element.text, db.Trans(int(element.xy[0]) * SCALE, int(element.xy[1]) * SCALE)))
        elif isinstance(element, VirtualInstance):
            child = self.template_cell(element)
            self.insert(cell, child, element)
        elif isinstance(element, Instance):
            if element.libname != LIBRARY:
                raise ValueError(f"instance {element.name} of {element.libname}/{element.cellname} has no layout")
            child = self.variant(element.cellname, element.params["pcell"])
            self.insert(cell, child, element)
        else:
            raise TypeError(f"cannot export {type(element).__name__} {getattr(element, 'name', '')}")

    def insert(self, cell, child, element):
        trans = _trans(element.transform, element.xy)
        shape = getattr(element, "shape", None)
        if shape is not None and tuple(shape) != (1, 1):
            columns, rows = (int(v) for v in shape)
            pitch = [int(v) * SCALE for v in element.pitch]
            cell.insert(db.CellInstArray(child.cell_index(), trans,
                                         db.Vector(pitch[0], 0), db.Vector(0, pitch[1]), columns, rows))
        else:
            cell.insert(db.CellInstArray(child.cell_index(), trans))

    def write(self, design, path):
        top = self.layout.create_cell(design.cellname)
        for _, element in design.items():
            self.emit(top, element)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # no time stamps, identical rebuilds
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return top


def export(design, path, tech=None):
    """Writes design to path as GDS and returns the KLayout layout."""
    exporter = Exporter(tech)
    exporter.write(design, path)
    return exporter.layout
