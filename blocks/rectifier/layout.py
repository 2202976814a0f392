# ============================================================================
#  layout.py  --  rectifier layout from the library's primitives
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from geode_tiles.block import Block, moved
from geode_tiles.export import export
from geode_tiles.primitives import cap_array, cross_pair
from geode_tiles.tech import Technology, technology
from geode_tiles.tech.kit import to_um, um
from geode_tiles.tiles import ringed

NAME = "rectifier"

# Gate widths from Finger study of the lv unit, section 6.
NMOS_WIDTH = 10.0           # um per side
PMOS_WIDTH = 20.0
ROW_UNITS  = 8              # most units to a row
CSTR_UNITS = 16
CSTR_ROWS  = 4

# placement in um
RING_GAP   = 1.26           # between the two rings
CSTR_GAP   = 2.0            # n ring to C_STR bus

# wiring in um
LEAD       = 1.5            # OP and ON leads
LEAD_LABEL = 0.5            # OP and ON label height
VSS_INSET  = 0.24           # p ring band middle
VSS_WIDTH  = 0.4            # Metal5 riser
VSS_REACH  = 0.5            # riser into C_STR
VSS_CUTS   = (1, 4)
VSS_LABEL  = (0.48, 0.84)   # one tie by two
OUT_LABEL  = (0.96, 0.84)   # two ties by two
OUT_CUTS   = (2, 2)
OUT_PITCH  = 1.92           # one stack to a column
OUT_MARGIN = 1.05           # half a stack pad
OUT_REACH  = 1.0            # TopMetal1 into C_STR's bus
BUS_LABEL  = 2.0            # bus label height

# Parts that the wiring trace may leave out. C_STR must go with either of
# the others, since it hangs on the OUT and VSS wiring.
PARTS      = ("cstr", "out", "vss")

# ----------------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Sizes:
    """Unit counts per side and the rows that hold them."""

    nmos:    int
    pmos:    int
    per_row: int

    @property
    def nmos_rows(self):
        return 2 * self.nmos // self.per_row

    @property
    def pmos_rows(self):
        return 2 * self.pmos // self.per_row

    @property
    def columns(self):
        return self.per_row + 2          # dummy at each row end

    def axis(self, tech):
        """x of the mirror axis in um, the middle of the column grid."""
        return self.columns * to_um(tech.templates["nmos_lv_unit"].size()[0]) / 2


def unit_count(width, unit_width, pair):
    count = width / unit_width
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise ValueError(f"{width} um of {pair} is no whole number of {unit_width} um units")
    return round(count)


def sizes(tech, nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH):
    """Counts for the unit in tech, with as many units to a row as both pairs allow up to ROW_UNITS."""
    unit = tech.units["nmos_lv_unit"]
    unit_width = unit["finger_width_um"] * unit["fingers"]
    nmos = unit_count(nmos_width, unit_width, "NMOS")
    pmos = unit_count(pmos_width, unit_width, "PMOS")

    # one unit always fits
    per_row = max(units for units in range(1, ROW_UNITS + 1)
                  if all((2 * count) % units == 0 and (2 * count // units) % 2 == 0 for count in (nmos, pmos)))
    return Sizes(nmos, pmos, per_row)

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------


def parts(tech, drawn):
    nmos = cross_pair("nmos_lv_unit", count=drawn.nmos, rows=drawn.nmos_rows, tie_source=True, plates=True,
                      name="nmos_pair", tech=tech)
    pmos = cross_pair("pmos_lv_unit", count=drawn.pmos, rows=drawn.pmos_rows, plates=True, name="pmos_pair",
                      tech=tech)
    cstr = cap_array({"OUT": CSTR_UNITS}, order="plain", dummies=False, bottom="VSS", rows=CSTR_ROWS,
                     name="cstr", tech=tech)
    return ringed("nmos_pair", nmos, tech), ringed("pmos_pair", pmos, tech), cstr


def pin_box(generated, net, layer):
    """The box of a primitive's pin of net on layer, in design units."""
    for _, element in generated.design.items():
        if (type(element).__name__ == "Pin" and element.netname == net and element.layer[0] == layer):
            (x0, y0), (x1, y1) = element.xy
            return (int(x0), int(y0), int(x1), int(y1))
    raise ValueError(f"{generated.design.name} has no pin {net} on {layer}")


def rectifier(tech=None, lead=LEAD, drawn=None, without=()):
    tech = tech or technology()
    drawn = drawn or sizes(tech)
    without = set(without)
    if unknown := sorted(without - set(PARTS)):
        raise ValueError(f"no part {', '.join(unknown)} to leave out; the parts are {', '.join(PARTS)}")
    if without & {"out", "vss"} and "cstr" not in without:
        raise ValueError("C_STR hangs on the OUT and VSS wiring, so it must be left out with either")
    nmos, pmos, cstr = parts(tech, drawn)
    block = Block(NAME, tech)

    # pairs on one axis
    pmos_at = (0, nmos.bbox[3] + um(RING_GAP) - pmos.bbox[1])
    plates = {net: (pin_box(nmos, net, "Metal5"), moved(pin_box(pmos, net, "Metal5"), pmos_at))
              for net in ("OP", "ON")}
    nmos_box = block.place(nmos, (0, 0))
    pmos_box = block.place(pmos, pmos_at)
    axis = um(drawn.axis(tech))
    if (nmos_box[0] + nmos_box[2]) // 2 != axis or (pmos_box[0] + pmos_box[2]) // 2 != axis:
        raise ValueError(f"the two pairs are not centred on x = {drawn.axis(tech)} um")

    # C_STR above both
    cstr_at = (axis - (cstr.bbox[0] + cstr.bbox[2]) // 2, pmos_box[3] + um(CSTR_GAP) - cstr.bbox[1])
    cstr_box = moved(cstr.bbox, cstr_at) if "cstr" in without else block.place(cstr, cstr_at)

    # OP and ON sheets
    bottom = nmos_box[1] - um(lead)
    top = max(upper[3] for _, upper in plates.values())
    for net, (lower, upper) in plates.items():
        x0, x1 = lower[0], lower[2]
        if (upper[0], upper[2]) != (x0, x1):
            raise ValueError(f"the {net} plates of the two pairs are not aligned")
        block.box("Metal5", x0, bottom, x1, top)
        block.label(net, "Metal5", x0, bottom, x1, bottom + um(LEAD_LABEL))
    if plates["OP"][0][2] + plates["ON"][0][0] != 2 * axis:
        raise ValueError("the OP and ON sheets are not mirror images")

    # VSS risers to C_STR
    band = (nmos_box[0] + um(VSS_INSET), nmos_box[2] - um(VSS_INSET))
    middle = (nmos_box[1] + nmos_box[3]) // 2
    if "vss" not in without:
        for x in band:
            block.stack(x, middle, "Metal1", "Metal5", VSS_CUTS)
            block.wire("Metal5", (x, middle), (x, cstr_at[1] + um(VSS_REACH)), um(VSS_WIDTH))

    # ring labels
    block.label("VSS", "Metal1", nmos_box[0], nmos_box[1],
                nmos_box[0] + um(VSS_LABEL[0]), nmos_box[1] + um(VSS_LABEL[1]))
    block.label("OUT", "Metal1", pmos_box[0], pmos_box[1],
                pmos_box[0] + um(OUT_LABEL[0]), pmos_box[1] + um(OUT_LABEL[1]))

    # OUT stacks to C_STR bus
    if "out" in without:
        return block.design
    ring_band = pmos_box[3] - (pmos_at[1] - pmos_box[1]) // 2
    stacks = drawn.columns
    xs = [axis + (2 * index - stacks + 1) * um(OUT_PITCH) // 2 for index in range(stacks)]
    for x in xs:
        block.stack(x, ring_band, "Metal1", "TopMetal1", OUT_CUTS)
    bus = cstr_box[1] + um(OUT_REACH)
    block.box("TopMetal1", min(xs) - um(OUT_MARGIN), ring_band - um(OUT_MARGIN), max(xs) + um(OUT_MARGIN), bus)
    block.label("OUT", "TopMetal1", cstr_box[0], cstr_box[1], cstr_box[2], cstr_box[1] + um(BUS_LABEL))
    return block.design

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python blocks/rectifier/layout.py")
    parser.add_argument("--out", default="build", help="build folder; the layout goes to OUT/gds/rectifier.gds")
    parser.add_argument("--longer", type=float, default=0.0,
                        help="um added to the OP and ON leads, for the wiring hand check")
    parser.add_argument("--units", type=Path, help="unit-cell file in place of the library's, for the finger study")
    parser.add_argument("--nmos-width", type=float, default=NMOS_WIDTH, help="NMOS gate width per side in um")
    parser.add_argument("--pmos-width", type=float, default=PMOS_WIDTH, help="PMOS gate width per side in um")
    parser.add_argument("--without", action="extend", default=[], type=lambda text: text.split(","),
                        help=f"parts left out for the wiring trace, of {', '.join(PARTS)}, parted by commas")
    args = parser.parse_args(argv)
    path = Path(args.out) / "gds" / f"{NAME}.gds"
    tech = Technology(units_file=args.units) if args.units else technology()
    try:
        drawn = sizes(tech, args.nmos_width, args.pmos_width)
        design = rectifier(tech, lead=LEAD + args.longer, drawn=drawn, without=args.without)
    except ValueError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    export(design, path)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
