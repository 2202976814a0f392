# ============================================================================
#  layout.py  --  rectifier layout from the library's primitives
# ============================================================================

import argparse
import sys
from pathlib import Path

from geode_tiles.block import Block
from geode_tiles.export import export
from geode_tiles.primitives import cap_array, cross_pair
from geode_tiles.tech import technology
from geode_tiles.tech.kit import um
from geode_tiles.tiles import ringed

NAME = "rectifier"

# Sizes of architecture section 3.1, as counts of the library's units.
NMOS_PER_SIDE = 8
PMOS_PER_SIDE = 16
CSTR_UNITS    = 16
CSTR_ROWS     = 4

# Origins of the three parts in um. The NMOS pair sits centred under the
# PMOS pair, so that the whole block is a mirror image about x = 17.28 um
# with OP on the left and ON on the right. C_STR sits above both.
NMOS_AT = (7.68, 0.0)
PMOS_AT = (0.0, 8.4)
CSTR_AT = (-6.72, 21.0)

# Wiring in um, on the left half; the right half is its mirror image.
AXIS        = 17.28
OP_LINE     = 1.44          # Metal5 of OP, over the PMOS pair's OP join
OP_BRIDGE   = 2.1           # Metal4 from the NMOS pair's OP join
OP_TOP      = 10.92         # where the PMOS pair's OP join rises to Metal5
OP_END      = -2.0          # lower end of OP and ON, where they leave the block
VSS_LINE    = -2.5          # Metal5 from the p ring up to the bottom plate of C_STR
VSS_BRIDGE  = -0.63         # Metal4 along the p ring's lower band
OUT_LINE    = 0.48          # TopMetal1 from the PMOS pair's source join to the bus of C_STR
OUT_FOOT    = 12.18
WIDTH       = 0.4           # Metal4 and Metal5 wires

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------


def parts(tech):
    nmos = cross_pair("nmos_lv_unit", count=NMOS_PER_SIDE, tie_source=True, name="nmos_pair", tech=tech)
    pmos = cross_pair("pmos_lv_unit", count=PMOS_PER_SIDE, name="pmos_pair", tech=tech)
    cstr = cap_array({"OUT": CSTR_UNITS}, order="plain", dummies=False, bottom="VSS", rows=CSTR_ROWS,
                     name="cstr", tech=tech)
    return ringed("nmos_pair", nmos, tech), ringed("pmos_pair", pmos, tech), cstr


def pin_centre(generated, net):
    """Centre of a primitive's first pin of net, in design units."""
    for _, element in generated.design.items():
        if getattr(element, "netname", None) == net and type(element).__name__ == "Pin":
            (x0, y0), (x1, y1) = element.xy
            return (int(x0 + x1) // 2, int(y0 + y1) // 2)
    raise ValueError(f"{generated.design.name} has no pin {net}")


def rectifier(tech=None):
    tech = tech or technology()
    nmos, pmos, cstr = parts(tech)
    block = Block(NAME, tech)
    at = {name: (um(x), um(y)) for name, (x, y) in (("nmos", NMOS_AT), ("pmos", PMOS_AT), ("cstr", CSTR_AT))}

    # pin centres of the pairs in block coordinates, before the pins turn into plain metal
    def moved(generated, net, offset):
        x, y = pin_centre(generated, net)
        return (x + offset[0], y + offset[1])

    joins = {
        "nmos_op": moved(nmos, "OP", at["nmos"]),
        "nmos_on": moved(nmos, "ON", at["nmos"]),
        "pmos_op": moved(pmos, "OP", at["pmos"]),
        "pmos_on": moved(pmos, "ON", at["pmos"]),
    }
    nmos_box = block.place(nmos, at["nmos"])
    pmos_box = block.place(pmos, at["pmos"])
    cstr_box = block.place(cstr, at["cstr"])
    width = um(WIDTH)

    def mirror(x):
        return 2 * um(AXIS) - x

    for side, (net, nmos_join, pmos_join) in enumerate((("OP", joins["nmos_op"], joins["pmos_op"]),
                                                         ("ON", joins["nmos_on"], joins["pmos_on"]))):
        flip = mirror if side else (lambda x: x)

        # OP and ON: Metal4 from the NMOS join, Metal5 past the PMOS join
        line = flip(um(OP_LINE))
        if pmos_join[0] != line:
            raise ValueError(f"the PMOS join of {net} lies off its Metal5 line")
        bridge = (nmos_join[0], um(OP_BRIDGE))
        block.stack(*bridge, "Metal3", "Metal4")
        block.wire("Metal4", bridge, (line, bridge[1]), width)
        block.stack(line, bridge[1], "Metal4", "Metal5")
        # The joins of OP and ON span different rows, so both rise at one height.
        block.stack(line, um(OP_TOP), "Metal3", "Metal5")
        block.wire("Metal5", (line, um(OP_END)), (line, um(OP_TOP)), width)
        block.label(net, "Metal5", line - width // 2, um(OP_END) - width // 2, line + width // 2,
                    um(OP_END) + 2 * width)

        # VSS: the p ring's lower corner up to the bottom plate of C_STR
        corner = (flip(nmos_box[0] + um(0.24)), um(VSS_BRIDGE))
        vss = flip(um(VSS_LINE))
        block.stack(*corner, "Metal1", "Metal4")
        block.wire("Metal4", corner, (vss, corner[1]), width)
        block.stack(vss, corner[1], "Metal4", "Metal5")
        block.wire("Metal5", (vss, corner[1]), (vss, cstr_box[1] + um(5.0) + um(1.0)), width)
        block.label("VSS", "Metal5", vss - width // 2, corner[1] - width // 2, vss + width // 2,
                    corner[1] + 2 * width)

        # OUT: the PMOS pair's source join up to the bus of C_STR on TopMetal1
        foot = (flip(um(OUT_LINE)), um(OUT_FOOT))
        block.stack(*foot, "Metal3", "TopMetal1")
        bus = cstr_box[1] + um(1.0)
        block.wire("TopMetal1", foot, (foot[0], bus), um(tech.rules["TM1_a"]))

    # labels of the rings and of the storage capacitor's bus
    block.label("VSS", "Metal1", nmos_box[0], nmos_box[1], nmos_box[0] + um(0.48), nmos_box[1] + um(0.84))
    block.label("OUT", "Metal1", pmos_box[0], pmos_box[1], pmos_box[0] + um(0.96), pmos_box[1] + um(0.84))
    block.label("OUT", "TopMetal1", cstr_box[0], cstr_box[1], cstr_box[2], cstr_box[1] + um(2.0))
    return block.design

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python blocks/rectifier/layout.py")
    parser.add_argument("--out", default="build", help="build folder; the layout goes to OUT/gds/rectifier.gds")
    args = parser.parse_args(argv)
    path = Path(args.out) / "gds" / f"{NAME}.gds"
    export(rectifier(), path)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
