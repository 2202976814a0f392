# ============================================================================
#  rules.py  --  layout rule values from the kit's technology file
# ============================================================================

import json

from .kit import KIT_NAME, KitError, klayout_tech


class Rules:
    """Rule values in um, keyed as the kit writes them, such as 'Cnt_a'."""

    def __init__(self, values):
        self.values = dict(values)

    def __getitem__(self, key):
        try:
            return float(self.values[key])
        except KeyError:
            raise KitError(f"rule {key} is not in the kit's technology file") from None
        except (TypeError, ValueError):
            raise KitError(f"rule {key} has an unreadable value {self.values[key]!r}") from None

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)["techParams"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise KitError(f"cannot read rules from {path}: {error}") from None
        return cls(values)

    @classmethod
    def from_kit(cls, name=KIT_NAME):
        return cls.read(klayout_tech(name) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
