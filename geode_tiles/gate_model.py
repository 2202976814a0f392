# ============================================================================
#  gate_model.py  --  GatPoly resistance added to an extracted netlist
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ITF    = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
MODELS = {"sg13_lv_nmos": "nmos_lv_unit", "sg13_lv_pmos": "pmos_lv_unit"}
SIZE   = re.compile(r"^(\d+(?:\.\d+)?(?:e-?\d+)?)u$")
HEADER = ("* {name}: written by geode_tiles.gate_model from {source}, with the GatPoly resistance\n"
          "* of every finger of the library's lv units, which Magic's netlist leaves out; do not edit\n")

# pce24.py reads LV_DEVICE under a bare python3, so the top level of this
# module imports the standard library alone.
LV_DEVICE = re.compile(r"^(X\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)"
                       r"[ \t]+(sg13_lv_[np]mos)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


class ModelError(Exception):
    pass

# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Finger:
    """One gate finger of a unit, as its template draws it, in um."""

    width:  float
    length: float
    run:    float               # GatPoly, Activ edge to strap

    def ohm(self, sheet):
        # Fed from one end, a distributed finger counts a third of its width.
        return sheet * (self.run + self.width / 3) / self.length


def finger_of(geometry):
    run = geometry.gate_y - geometry.contact / 2 - geometry.poly_cont - geometry.offset_y - geometry.width
    return Finger(geometry.width, geometry.length, round(run, 4))


def itf_value(text, kind, name, key, path):
    """A positive number of the kit's ITF file, as RPSQ of CONDUCTOR GatPoly."""
    block = re.search(rf"^{kind}\s+{name}\s*\{{([^}}]*)\}}", text, re.MULTILINE)
    value = block and re.search(rf"\b{key}\s*=\s*(\S+)", block[1])
    if not value:
        raise ModelError(f"{path} gives no {key} for {name}")
    try:
        number = float(value[1])
    except ValueError:
        raise ModelError(f"{path} gives {name} {key} as {value[1]!r}") from None
    if not number > 0:
        raise ModelError(f"{path} gives {name} {key} {number}, which is not positive")
    return number


def read_itf(root):
    path = Path(root) / ITF
    try:
        return path.read_text(), path
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None


def read_sheet(root):
    """GatPoly sheet resistance in Ohm per square from the kit's typical ITF file."""
    text, path = read_itf(root)
    return itf_value(text, "CONDUCTOR", "GatPoly", "RPSQ", path)


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def microns(value, line):
    match = SIZE.match(value)
    if not match:
        raise ModelError(f"cannot read the size {value!r} in {line!r}")
    return float(match[1])


def with_gate_resistors(text, fingers, sheet):
    """Text of the netlist with a resistor between each lv device's gate and its net.

    fingers maps a model name to the Finger its unit draws. Magic writes one
    device for each finger, so every device must be one finger of the unit.
    """
    lines, added, count = [], [], 0
    for line in text.splitlines():
        match = LV_DEVICE.match(line)
        if match and match[6] in fingers:
            finger = fingers[match[6]]
            pairs = match[7].split()
            if not all("=" in pair for pair in pairs):
                raise ModelError(f"cannot read the parameters of {line!r}")
            keys = dict(pair.split("=", 1) for pair in pairs)
            if "w" not in keys or "l" not in keys:
                raise ModelError(f"no w or l in {line!r}")
            if keys.get("ng", "1") != "1" or keys.get("m", "1") != "1":
                raise ModelError(f"a device of more than one finger in {line!r}")
            width, length = microns(keys["w"], line), microns(keys["l"], line)
            if abs(width - finger.width) > 1e-6 or abs(length - finger.length) > 1e-6:
                raise ModelError(f"{match[1]} is {width}/{length} um, not one {finger.width}/{finger.length} um finger "
                                 f"of the library's unit")
            count += 1
            node = f"{match[3]}__poly{count}"
            lines.append(" ".join([match[1], match[2], node, match[4], match[5], match[6]]) + match[7])
            added.append(f"Rpoly{count} {node} {match[3]} {finger.ohm(sheet):.4f}")
            continue
        if line.strip().lower().startswith(".ends"):
            lines += added
            added = []
        lines.append(line)
    if added:
        raise ModelError("a device lies outside any .subckt")
    if not count:
        raise ModelError(f"the netlist holds no device of {' or '.join(sorted(fingers))}")
    return "\n".join(lines) + "\n", count


def unit_fingers(units_file=None):
    from .tech import Technology, technology

    tech = Technology(units_file=units_file) if units_file else technology()
    return {model: finger_of(tech.templates[unit].geometry) for model, unit in MODELS.items()}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geode_tiles.gate_model")
    parser.add_argument("source", type=Path, help="netlist extracted by Magic")
    parser.add_argument("target", type=Path, help="netlist to write")
    parser.add_argument("--units", type=Path, help="unit-cell file in place of the library's")
    args = parser.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set")
        sheet = read_sheet(root)
        try:
            text = args.source.read_text()
        except OSError as error:
            raise ModelError(f"cannot read {args.source}: {error}") from None
        modelled, count = with_gate_resistors(text, unit_fingers(args.units), sheet)
    except ModelError as error:
        print(f"gate_model: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(HEADER.format(name=args.target.name, source=args.source) + modelled)
    print(f"wrote {args.target}: {count} fingers at {sheet} Ohm per square")
    return 0


if __name__ == "__main__":
    sys.exit(main())
