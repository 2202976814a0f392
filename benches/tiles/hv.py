# ============================================================================
#  hv.py  --  hv gate capacitance and pseudo-resistor against hand figures
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

from runlog import LogError, log_path, read_figures, read_text

ROOT    = Path(__file__).resolve().parents[2]
CARD    = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib"
TILE    = "tile_pmos_hv_unit"
EPS0    = 8.8541878128e-12          # F/m

DEVICE  = re.compile(r"^X\S+(\s+\S+){4}\s+sg13_hv_pmos\b(.*)$", re.IGNORECASE)
SIZE    = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.IGNORECASE)
FINGERS = re.compile(r"\bng\s*=\s*(\d+)\b", re.IGNORECASE)
MODEL   = re.compile(r"^\.model\s+sg13g2_hv_pmos_psp\s+psp103va\b", re.IGNORECASE | re.MULTILINE)
NEXT    = re.compile(r"^\.model\b", re.IGNORECASE | re.MULTILINE)
TOXO    = re.compile(r"\btoxo\s*=\s*'\s*([0-9.eE+-]+)\s*\*\s*sg13g2_hv_pmos_toxo\s*'", re.IGNORECASE)
EPSROXO = re.compile(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)

RESISTANCES = ("r_g0_tohm", "r_g200_tohm", "r_g400_tohm")
WANTED      = RESISTANCES + ("toxo_factor", "gate_ff")

# Resistance in TOhm of the kit model's schematic unit, 0.3/10 with source
# and well joined, at ss and 85 C, with its gate at the source and 0.2 and
# 0.4 V above it. Each is the chord over +-10 mV, which reads 2.5 to 5.5 %
# above the slope at zero that the bench takes, because the unit conducts
# less at -10 mV than at +10 mV.
KIT_TOHM = {"r_g0_tohm": 1.7, "r_g200_tohm": 10.8, "r_g400_tohm": 12.7}


class HvError(LogError):
    pass

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------


def gate_area(text, path):
    """W L in square um of the one hv PMOS of a unit tile's schematic."""
    devices = [line.strip() for line in text.splitlines() if DEVICE.match(line.strip())]
    if len(devices) != 1:
        raise HvError(f"{path} holds {len(devices)} sg13_hv_pmos devices, not one")
    size = {key.lower(): float(value) for key, value in SIZE.findall(devices[0])}
    fingers = FINGERS.search(devices[0])
    if set(size) != {"w", "l"} or not fingers:
        raise HvError(f"{path} gives no w, l in um and ng on {devices[0]}")
    if size["w"] <= 0 or size["l"] <= 0:
        raise HvError(f"{path} gives a device of no area: {devices[0]}")
    return size["w"] * size["l"]


def oxide(text, path):
    """Base oxide thickness in m and relative permittivity of the hv PMOS card."""
    card = MODEL.search(text)
    if not card:
        raise HvError(f"{path} holds no .model sg13g2_hv_pmos_psp")
    end = NEXT.search(text, card.end())
    body = text[card.end():end.start() if end else len(text)]
    thickness, permittivity = TOXO.search(body), EPSROXO.search(body)
    if not thickness or not permittivity:
        raise HvError(f"{path} gives no toxo scaled by sg13g2_hv_pmos_toxo and epsroxo for sg13g2_hv_pmos_psp")
    values = float(thickness[1]), float(permittivity[1])
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise HvError(f"{path} gives toxo {values[0]} and epsroxo {values[1]}, which are not both positive")
    return values

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------


def figures(values, area, thickness, permittivity):
    # Cox of the corner, F/m2 to fF/um2. At tt, 3.9 x 8.854e-12 F/m over
    # 6.945 nm gives 4.97 fF/um2, and 8 um by 5 um gives 198.9 fF.
    cox = permittivity * EPS0 / (thickness * values["toxo_factor"]) * 1e3

    # A channel in strong inversion holds its charge a little below the
    # oxide, and the poly gate depletes, which takes about 12 % off Cox W L
    # in the card. The wiring adds about 3 % and the card's overlaps under
    # 0.5 %, so the tile reads about 0.90 of the hand figure.
    hand = cox * area
    result = {
        "cox_ff_um2":   cox,
        "gate_hand_ff": hand,
        "gate_vs_hand": values["gate_ff"] / hand,
    }
    for name in RESISTANCES:
        result[name.replace("_tohm", "_vs_kit")] = values[name] / KIT_TOHM[name]
    return result


def main(arguments):
    """Arguments: the bench log and the folder of tile schematics, both optional."""
    try:
        path = log_path(arguments[:1])
        folder = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "spice"
        values = read_figures(read_text(path, "bench log"), path, WANTED)
        schematic = folder / f"{TILE}.spice"
        area = gate_area(read_text(schematic, "schematic"), schematic)
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise HvError("PDK_ROOT is not set, so the kit's hv PMOS card cannot be read")
        card = Path(kit) / CARD
        result = figures(values, area, *oxide(read_text(card, "kit model card"), card))
    except LogError as error:
        sys.exit(f"hv: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
