# ============================================================================
#  test_vias.py  --  via stacks and cut arrays
# ============================================================================

from collections import Counter

import pytest

from geode_tiles.tech.kit import um
from geode_tiles.tech.vias import least_height, stack_boxes, via_space


def cuts_of(shapes, layer):
    return sorted(box for name, box in shapes if name == layer)


def pads_of(shapes, layer):
    return [box for name, box in shapes if name == layer]


def gaps(boxes):
    """Spaces between neighbouring cuts along x and along y."""
    xs = sorted({box[0] for box in boxes})
    ys = sorted({box[1] for box in boxes})
    side = boxes[0][2] - boxes[0][0]
    return {b - a - side for a, b in zip(xs, xs[1:])} | {b - a - side for a, b in zip(ys, ys[1:])}

# ----------------------------------------------------------------------------
#  Single cuts
# ----------------------------------------------------------------------------


def test_single_stack_levels(tech):
    shapes = stack_boxes(tech.rules, 0, 0, "Metal1", "Metal5")
    layers = Counter(name for name, _ in shapes)
    assert layers == {"Via1": 1, "Via2": 1, "Via3": 1, "Via4": 1,
                      "Metal1": 1, "Metal2": 2, "Metal3": 2, "Metal4": 2, "Metal5": 1}


def test_pad_meets_least_area(tech):
    for _, (x0, y0, x1, y1) in (shape for shape in stack_boxes(tech.rules, 0, 0, "Metal2", "Metal4")
                                if shape[0].startswith("Metal")):
        assert (x1 - x0) * (y1 - y0) * 0.005 ** 2 >= tech.rules["Mn_d"] - 1e-9


@pytest.mark.parametrize("lower, upper", [("Metal3", "Metal3"), ("Metal4", "Metal2"), ("TopMetal2", "Metal1")])
def test_stack_runs_upward(tech, lower, upper):
    with pytest.raises(ValueError, match="runs upward"):
        stack_boxes(tech.rules, 0, 0, lower, upper)


@pytest.mark.parametrize("cuts", [(0, 1), (1, -2), (1.5, 1), (True, 1), ("2", 2)])
def test_garbled_cuts_refused(tech, cuts):
    with pytest.raises(ValueError, match="cuts must be two whole numbers"):
        stack_boxes(tech.rules, 0, 0, "Metal1", "Metal2", cuts)

# ----------------------------------------------------------------------------
#  Arrays
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cuts, rule", [((2, 2), "Vn_b"), ((2, 5), "Vn_b"), ((3, 3), "Vn_b1"), ((4, 3), "Vn_b1")])
def test_array_space(tech, cuts, rule):
    boxes = cuts_of(stack_boxes(tech.rules, 0, 0, "Metal2", "Metal3", cuts), "Via2")
    assert len(boxes) == cuts[0] * cuts[1]
    assert gaps(boxes) == {um(tech.rules[rule])}


def test_array_space_just_below_wide_rule(tech):
    # 3 by 3 widens
    assert via_space(tech.rules, "Via3", (2, 9)) == um(tech.rules["Vn_b"])
    assert via_space(tech.rules, "Via3", (3, 3)) == um(tech.rules["Vn_b1"])
    assert via_space(tech.rules, "Via1", (9, 2)) == um(tech.rules["V1_b"])


def test_array_centred(tech):
    for cuts in ((1, 4), (4, 1), (3, 3), (2, 2)):
        boxes = cuts_of(stack_boxes(tech.rules, 1000, -600, "Metal4", "Metal5", cuts), "Via4")
        assert min(box[0] for box in boxes) + max(box[2] for box in boxes) == 2000
        assert min(box[1] for box in boxes) + max(box[3] for box in boxes) == -1200


def test_array_pad_encloses_cuts(tech):
    shapes = stack_boxes(tech.rules, 0, 0, "Metal5", "TopMetal1", (2, 3))
    cuts = cuts_of(shapes, "TopVia1")
    (metal5,), (top,) = pads_of(shapes, "Metal5"), pads_of(shapes, "TopMetal1")
    for pad, rule in ((metal5, "TV1_c"), (top, "TV1_d")):
        assert pad[0] <= min(box[0] for box in cuts) - um(tech.rules[rule])
        assert pad[3] >= max(box[3] for box in cuts) + um(tech.rules[rule])

# ----------------------------------------------------------------------------
#  Tall pads
# ----------------------------------------------------------------------------


def test_tall_pad_narrow_with_least_area(tech):
    shapes = stack_boxes(tech.rules, 0, 0, "Metal2", "Metal4", tall=["Metal3"])
    for x0, y0, x1, y1 in pads_of(shapes, "Metal3"):
        assert x1 - x0 == um(tech.rules["Vn_a"] + 2 * tech.rules["Vn_c1"])
        assert (x1 - x0) * (y1 - y0) * 0.005 ** 2 >= tech.rules["Mn_d"] - 1e-9
        assert y1 - y0 > x1 - x0


def test_least_height_rounds_up(tech):
    width = um(0.29)
    height = least_height(tech.rules, "Metal3", width)
    assert height * width * 0.005 ** 2 >= tech.rules["Mn_d"]
    assert (height - um(0.01)) * width * 0.005 ** 2 < tech.rules["Mn_d"]
