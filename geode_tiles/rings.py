# ============================================================================
#  rings.py  --  tie-ring closure judged from layout geometry
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .tech import KitError, technology

# ring kind, devices enclosed
KINDS = {"p": "NMOS", "n": "PMOS"}


class RingError(RuntimeError):
    pass


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


@dataclass
class Ring:
    kind:  str
    net:   str
    holes: int

    def __str__(self):
        return f"{self.kind} on {self.net} ({counted(self.holes, 'hole')})"


@dataclass
class Verdict:
    cell:   str
    rings:  list = field(default_factory=list)
    faults: list = field(default_factory=list)
    note:   str  = ""

    @property
    def passed(self):
        return not self.faults

    def line(self):
        text = f"{self.cell:<20} {'PASS' if self.passed else 'FAIL'}  "
        text += self.note or "rings: " + (", ".join(str(ring) for ring in self.rings) or "none")
        if self.faults:
            text += "  faults: " + "; ".join(self.faults)
        return text

# ----------------------------------------------------------------------------
#  Layout access
# ----------------------------------------------------------------------------


def merged(region):
    """Merged so that pieces meeting only at a corner stay apart."""
    region = region.dup()
    region.min_coherence = True
    return region.merged()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} is unreadable: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} holds {len(tops)} top cells, not one")
    return layout


def drawn(layout, layers, name, purpose="drawing"):
    index = layout.find_layer(*layers[(name, purpose)])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def labels(layout, layers):
    """Texts on Metal1 in the top cell only, as (net, point)."""
    found = []
    for purpose in ("text", "pin"):
        index = layout.find_layer(*layers[("Metal1", purpose)])
        if index is not None:
            for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, shape.text_pos))
    return found


def contents_faults(layout, layers):
    """An empty top cell or a layer the kit does not know."""
    top = layout.top_cell()
    known = set(layers.entries.values())
    used = [index for index in layout.layer_indexes() if not top.begin_shapes_rec(index).at_end()]
    if not used:
        return ["the top cell holds no shape"]
    foreign = [layout.get_info(index) for index in used]
    return [f"layer {info.layer}/{info.datatype} is not in the kit's layer table"
            for info in foreign if (info.layer, info.datatype) not in known]

# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------


def judge(layout, layers):
    verdict = Verdict(layout.top_cell().name, faults=contents_faults(layout, layers))
    if verdict.faults:
        return verdict
    scale = layout.dbu

    def point(x, y):
        return f"({x * scale:.3f}, {y * scale:.3f})"

    def at(box):
        return f"{point(box.left, box.bottom)} um"

    def span(box):
        return f"{point(box.left, box.bottom)} to {point(box.right, box.top)} um"

    active, implant, well = (drawn(layout, layers, name) for name in ("Activ", "pSD", "NWell"))
    poly, contact, metal = (drawn(layout, layers, name) for name in ("GatPoly", "Cont", "Metal1"))
    wells, metal = merged(well), merged(metal)
    gates = active & poly
    devices = {"p": gates - well, "n": gates & well}

    # Poly across a tie splits its diffusion, so poly is cut out of the ties.
    ties = {"p": merged(((active & implant) - well) - poly),
            "n": merged(((active & well) - implant) - poly)}
    texts = labels(layout, layers)
    if all(ties[kind].is_empty() and devices[kind].is_empty() for kind in KINDS):
        verdict.note = "no tie and no transistor, so no ring is needed"
        return verdict

    for kind, device in KINDS.items():
        held, enclosed = devices[kind], db.Region()
        loops = [polygon for polygon in ties[kind].each() if polygon.holes()]
        if ties[kind].is_empty() and not held.is_empty():
            verdict.faults.append(f"{counted(held.count(), device + ' gate')} and no {kind} tie")
        elif not ties[kind].is_empty() and not loops:
            verdict.faults.append(f"{kind} ties form no closed loop ({counted(ties[kind].count(), 'open piece')})")

        for loop in loops:
            band = db.Region(loop)
            inside = band.holes()
            if kind == "n":
                # only the ring's own well
                inside &= wells.interacting(band)
            enclosed += inside

            # ring Metal1 closed
            ring_metal = merged(metal & band)
            if not band.holes().not_inside(ring_metal.holes()).is_empty():
                verdict.faults.append(f"Metal1 over the {kind} ring at {at(loop.bbox())} is open")
            if (contact & band).is_empty():
                verdict.faults.append(f"the {kind} ring at {at(loop.bbox())} has no contact")

            # one label on ring Metal1
            joined = list(metal.interacting(ring_metal).each())
            nets = sorted({net for net, point in texts if any(piece.inside(point) for piece in joined)})
            if not nets:
                verdict.faults.append(f"the {kind} ring at {at(loop.bbox())} carries no Metal1 label")
            elif len(nets) > 1:
                verdict.faults.append(f"the {kind} ring at {at(loop.bbox())} joins labels {', '.join(nets)}")
            verdict.rings.append(Ring(kind, ",".join(nets) or "no label", loop.holes()))

        # A gate on the ring notches the ring's hole, so touching is a fault too.
        loose, touching = held.not_inside(enclosed), held.interacting(ties[kind])
        if not loose.is_empty() and not ties[kind].is_empty():
            verdict.faults.append(f"{counted(loose.count(), device + ' gate')} outside every closed {kind} ring, "
                                  f"within {span(loose.bbox())}")
        if not touching.is_empty():
            verdict.faults.append(f"{counted(touching.count(), device + ' gate')} touching {kind} ties, "
                                  f"within {span(touching.bbox())}")
    return verdict


def check(path, layers):
    try:
        return judge(read(path), layers)
    except (RingError, KitError) as error:
        return Verdict(str(path), faults=[str(error)])

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geode_tiles.rings")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)
    try:
        layers = technology().layers
    except KitError as error:
        print(f"rings: {error}")
        return 1
    verdicts = [check(path, layers) for path in args.layouts]
    for verdict in verdicts:
        print(verdict.line())
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"RINGS {'FAIL' if failed else 'PASS'}: {len(verdicts) - failed} of {len(verdicts)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
