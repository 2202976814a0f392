# ============================================================================
#  vias.py  --  via stacks and cut arrays between the metals
# ============================================================================

import math

from .kit import RESOLUTION, um

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ----------------------------------------------------------------------------
#  Cut and pad sizes
# ----------------------------------------------------------------------------


def via_size(rules, cut):
    """Side of one square cut in design units."""
    if cut == "TopVia1":
        return um(rules["TV1_a"])
    if cut == "TopVia2":
        return um(rules["TV2_a"])
    return um(rules["V1_a"] if cut == "Via1" else rules["Vn_a"])


def via_space(rules, cut, cuts):
    """Space between cuts of one array; arrays of three by three and more keep the wider space."""
    if cut == "TopVia1":
        return um(rules["TV1_b"])
    if cut == "TopVia2":
        return um(rules["TV2_b"])
    prefix = "V1" if cut == "Via1" else "Vn"
    if min(cuts) >= rules[f"{prefix}_b1_nr"]:
        return um(rules[f"{prefix}_b1"])
    return um(rules[f"{prefix}_b"])


def enclosure(rules, metal, cut):
    """Enclosure of a cut by the metal on either side of it, on every edge."""
    if cut == "TopVia1":
        return um(rules["TV1_c"] if metal == "Metal5" else rules["TV1_d"])
    if cut == "TopVia2":
        return um(rules["TV2_c"] if metal == "TopMetal1" else rules["TV2_d"])
    return um(max(rules["Vn_c1"], rules["Mn_c1"], rules["V1_c1"]))


def least_side(rules, metal):
    """Side of the smallest square pad that meets the metal's width and area rules."""
    if metal == "TopMetal1":
        return um(rules["TM1_a"])
    if metal == "TopMetal2":
        return um(rules["TM2_a"])
    area = rules["M1_d"] if metal == "Metal1" else rules["Mn_d"]
    width = rules["M1_a"] if metal == "Metal1" else rules["Mn_a"]
    side = max(math.ceil(math.sqrt(area) / 0.01 - 1e-9) * 0.01, width)     # 10 nm steps
    return um(side)


def least_height(rules, metal, width):
    """Height in design units, on the 10 nm grid, that gives a pad of width its least area."""
    area = rules["M1_d"] if metal == "Metal1" else rules["Mn_d"]
    steps = math.ceil(area / (width * RESOLUTION) / 0.01 - 1e-9)
    return um(steps * 0.01)


def pad_size(rules, metal, cut):
    """Square pad on metal around one cut, wide and large enough for its rules."""
    side = via_size(rules, cut) + 2 * enclosure(rules, metal, cut)
    side = max(side, least_side(rules, metal))
    return side + side % 2

# ----------------------------------------------------------------------------
#  Stacks
# ----------------------------------------------------------------------------


def cut_array(rules, cut, x, y, cuts):
    """Boxes of an array of cuts centred on (x, y)."""
    side = via_size(rules, cut)
    pitch = side + via_space(rules, cut, cuts)
    boxes = []
    for column in range(cuts[0]):
        for row in range(cuts[1]):
            cx = x + (2 * column - cuts[0] + 1) * pitch // 2
            cy = y + (2 * row - cuts[1] + 1) * pitch // 2
            boxes.append((cx - side // 2, cy - side // 2, cx + side // 2, cy + side // 2))
    return boxes


def stack_boxes(rules, x, y, lower, upper, cuts=(1, 1), tall=()):
    """Layer and box of every cut and pad of a stack from lower to upper metal.

    Each level has cuts[0] by cuts[1] cuts. Pads of the metals in tall are as
    narrow as their enclosure allows and take their least area in height, so
    that the stack fits between wires on neighbouring tracks.
    """
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"a via stack runs upward, not from {lower} to {upper}")
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in cuts):
        raise ValueError(f"cuts must be two whole numbers of at least 1, not {cuts!r}")
    shapes = []
    for index in range(first, last):
        cut = CUTS[index]
        array = cut_array(rules, cut, x, y, cuts)
        shapes += [(cut, box) for box in array]
        x0 = min(box[0] for box in array)
        y0 = min(box[1] for box in array)
        x1 = max(box[2] for box in array)
        y1 = max(box[3] for box in array)
        for metal in (METALS[index], METALS[index + 1]):
            grow = enclosure(rules, metal, cut)
            least = pad_size(rules, metal, cut) // 2
            half_x = max((x1 - x0) // 2 + grow, least)
            half_y = max((y1 - y0) // 2 + grow, least)
            if metal in tall:
                half_x = (x1 - x0) // 2 + grow
                half_y = max((y1 - y0) // 2 + grow, least_height(rules, metal, 2 * half_x) // 2)
            shapes.append((metal, (x - half_x, y - half_y, x + half_x, y + half_y)))
    return shapes
