# ============================================================================
#  caps.py  --  capacitor tile figures against the drawn units
# ============================================================================

import os
import re
import sys
from pathlib import Path

from runlog import LogError, log_path, read_figures, read_text

ROOT     = Path(__file__).resolve().parents[2]
MODELS   = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "capacitors_mod.lib"
DEVICE   = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)
SIZE     = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.IGNORECASE)
CORE     = re.compile(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
SIDEWALL = re.compile(r"\bCJSW\s*=\s*([0-9.eE+-]+)")

UNIT     = ("unit_top_ff", "unit_bot_ff", "unit_both_ff")
PAIR     = ("pair_a_ff", "pair_b_ff")
BINARY   = tuple(f"binary_c{index}_ff" for index in range(5))
WANTED   = UNIT + PAIR + BINARY + ("cstr_out_ff", "carea_ff_um2")
TILES    = ("tile_cmim_unit", "tile_cap_pair", "tile_cap_binary", "tile_cap_cstr")


class CapsError(LogError):
    pass

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------


def drawn_units(text, path):
    """Units per top net and the unit's w and l in um, from a tile schematic."""
    counts, sizes = {}, set()
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        top, bottom = match[1].upper(), match[2].upper()
        size = dict((key.lower(), float(value)) for key, value in SIZE.findall(match[3]))
        if set(size) != {"w", "l"}:
            raise CapsError(f"{path} has a cap_cmim line without w and l in um: {line.strip()}")
        sizes.add((size["w"], size["l"]))
        if top != bottom:
            counts[top] = counts.get(top, 0) + 1
    if not counts:
        raise CapsError(f"{path} holds no cap_cmim unit")
    if len(sizes) != 1:
        raise CapsError(f"{path} mixes unit sizes {sorted(sizes)}")
    return counts, sizes.pop()


def sidewall_density(text, path):
    """CJSW of the kit's cmim_core model, in fF per um."""
    core = CORE.search(text)
    value = SIDEWALL.search(core[1]) if core else None
    if not value:
        raise CapsError(f"{path} gives no CJSW in a cmim_core model")
    return float(value[1]) * 1e15

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------


def figures(values, schematics, sidewall):
    units = {name: drawn_units(text, name) for name, text in schematics.items()}
    (unit_counts, (w, l)) = units["tile_cmim_unit"]
    hand = w * l * values["carea_ff_um2"] + 2 * (w + l) * sidewall

    # plate and substrate parts
    top, bottom, both = (values[name] for name in UNIT)
    plates = (top + bottom - both) / 2
    result = {
        "unit_cap_ff":          plates,
        "unit_hand_ff":         hand,
        "unit_vs_hand":         plates / hand,
        "unit_top_sub_ff":      top - plates,
        "unit_bot_sub_ff":      bottom - plates,
        "unit_plate_margin_ff": (bottom - plates) - (top - plates),
    }

    # pair against drawn ratio
    pair, _ = units["tile_cap_pair"]
    if set(pair) != {"A", "B"}:
        raise CapsError(f"tile_cap_pair draws {sorted(pair)}, not A and B")
    drawn = pair["A"] / pair["B"]
    ratio = values["pair_a_ff"] / values["pair_b_ff"]
    result |= {"pair_ratio": ratio, "pair_drawn_ratio": drawn, "pair_ratio_error_pct": (ratio / drawn - 1) * 100}

    # binary units against the largest
    binary, _ = units["tile_cap_binary"]
    names = [f"C{index}" for index in range(len(BINARY))]
    if set(binary) != set(names):
        raise CapsError(f"tile_cap_binary draws {sorted(binary)}, not {', '.join(names)}")
    largest = max(names, key=lambda name: (binary[name], name))
    per_unit = {name: values[f"binary_{name.lower()}_ff"] / binary[name] for name in names}
    errors = [(per_unit[name] / per_unit[largest] - 1) * 100 for name in names]
    result["binary_ratio_error_pct"] = max(errors, key=abs)

    # storage capacitor against units
    cstr, _ = units["tile_cap_cstr"]
    if set(cstr) != {"OUT"}:
        raise CapsError(f"tile_cap_cstr draws {sorted(cstr)}, not OUT alone")
    result["cstr_vs_hand"] = values["cstr_out_ff"] / (cstr["OUT"] * hand)
    return result


def main(arguments):
    """Arguments: the bench log and the folder of tile schematics, both optional."""
    try:
        path = log_path(arguments[:1])
        folder = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "spice"
        values = read_figures(read_text(path, "bench log"), path, WANTED)
        schematics = {name: read_text(folder / f"{name}.spice", "schematic") for name in TILES}
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise CapsError("PDK_ROOT is not set, so the kit's cmim model cannot be read")
        models = Path(kit) / MODELS
        result = figures(values, schematics, sidewall_density(read_text(models, "kit model file"), models))
    except LogError as error:
        sys.exit(f"caps: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
