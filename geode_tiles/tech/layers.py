# ============================================================================
#  layers.py  --  layer table from the kit's KLayout layer properties
# ============================================================================

import re
import xml.etree.ElementTree as ElementTree

from .kit import KIT_NAME, KitError, klayout_tech

SOURCE = re.compile(r"^(\d+)/(\d+)$")


class LayerTable:
    """Maps (name, purpose) such as ('Metal1', 'drawing') to GDS layer and datatype."""

    def __init__(self, entries):
        self.entries = dict(entries)

    def __getitem__(self, key):
        name, purpose = key
        try:
            return self.entries[(name, purpose)]
        except KeyError:
            raise KitError(f"layer {name}.{purpose} is not in the kit's layer table") from None

    def __contains__(self, key):
        return tuple(key) in self.entries

    def __len__(self):
        return len(self.entries)

    @classmethod
    def read(cls, path):
        try:
            root = ElementTree.parse(path).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise KitError(f"cannot read layer properties {path}: {error}") from None
        entries = {}
        for properties in root.iter("properties"):
            name = properties.findtext("name")
            source = properties.findtext("source")
            if not name or not source or "." not in name:
                continue
            match = SOURCE.match(source.strip())
            if not match:
                raise KitError(f"layer {name} in {path} has an unreadable source '{source}'")
            layer, purpose = name.strip().split(".", 1)
            entries[(layer, purpose)] = (int(match.group(1)), int(match.group(2)))
        if not entries:
            raise KitError(f"{path} holds no layers")
        return cls(entries)

    @classmethod
    def from_kit(cls, name=KIT_NAME):
        return cls.read(klayout_tech(name) / "tech" / "sg13g2.lyp")
