# ============================================================================
#  gate_unit.py  --  gate resistance and capacitance of one lv unit
# ============================================================================

import argparse
import ast
import csv
import math
import operator
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pce24 import finite, netlist_in_mode

PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
CORNER     = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI       = "ihp-sg13g2/libs.tech/ngspice/osdi"
COMPACT    = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
EPSILON_0  = 8.8541878128e-12   # vacuum permittivity, F/m
FREQUENCY  = 24e9
SUPPLY     = 1.2                # on-state |VGS|, VDS = 0
BAND       = (0.67, 1.5)        # catches a factor of 2
SECONDS    = 300
KINDS      = {"nmos": ("tile_nmos_unit", "sg13g2_lv_nmos_psp"), "pmos": ("tile_pmos_unit", "sg13g2_lv_pmos_psp")}
MODELS     = ("magic", "rf", "signoff")


class UnitError(Exception):
    pass

# ----------------------------------------------------------------------------
#  Kit figures
# ----------------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg}


def evaluate(text, names):
    """A model-card expression of numbers, names and + - * / as a float."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise UnitError(f"cannot evaluate {text!r}")
    try:
        return value(ast.parse(text.strip().strip("'"), mode="eval").body)
    except SyntaxError:
        raise UnitError(f"cannot read the expression {text!r}") from None


@dataclass(frozen=True)
class Card:
    """The figures of one model card that the hand figures need, in SI units.

    Lengths are those of an extracted netlist, which sets pre_layout = 0 so
    that the card leaves the wiring capacitance to the extraction.
    """

    oxide_f_m2:   float         # epsilon / toxo
    overlap_f_m2: float         # epsilon / toxovo
    overlap_m:    float         # the card's lov
    rint_ohm_m2:  float         # gate interface resistance times area
    length_m:     float         # lvaro (1 + lvarl Lnorm / L) - 2 lap + dlq is added to the drawn length
    lvarl:        float
    lap_m:        float
    dlq_m:        float
    dwq_m:        float         # added to each finger's width

    def drawn_length(self, length):
        """The card's effective length, the drawn one with its length variation."""
        return length + self.length_m * (1 + self.lvarl * 1e-6 / length)

    def charge_length(self, length):
        return self.drawn_length(length) - 2 * self.lap_m + self.dlq_m


def read_card(text, model, path):
    block = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model\s|\Z)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise UnitError(f"{path} has no model {model}")
    values = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", block[0]))
    names = {"pre_layout": 0, "rfmode": 0}
    names |= {name: 1.0 for name in re.findall(r"sg13g2_lv_[np]mos_\w+", block[0])}
    keys = ("toxo", "toxovo", "epsroxo", "lov", "rint", "lvaro", "lvarl", "lap", "dlq", "dwq")
    try:
        figures = {key: evaluate(values[key], names) for key in keys}
    except KeyError as error:
        raise UnitError(f"{path}: {model} gives no {error.args[0]}") from None
    epsilon = EPSILON_0 * figures["epsroxo"]
    return Card(epsilon / figures["toxo"], epsilon / figures["toxovo"], figures["lov"], figures["rint"],
                figures["lvaro"], figures["lvarl"], figures["lap"], figures["dlq"], figures["dwq"])


def corner_factors(text, path):
    """The tt corner's thickness factors, which the hand figures take as 1."""
    block = re.search(r"^\.lib\s+mos_tt\s*$(.*?)^\.endl\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise UnitError(f"{path} has no section mos_tt")
    return {name: float(value) for name, value in re.findall(r"\.param\s+(sg13g2_lv_[np]mos_tox(?:ov)?o)\s*=\s*(\S+)",
                                                              block[1])}


# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Hand:
    rg_ohm: float
    cg_ff:  float


def hand(card, finger, fingers, contact_ohm, sheet, wiring_ff):
    """Hand gate resistance and capacitance of one unit in the on-state.

    The resistance adds one contact to a finger, the fingers' GatPoly in
    parallel and the card's interface resistance over the gate area at the
    card's effective length. The capacitance adds the oxide over the card's
    charge length, both overlaps and Magic's wiring capacitance of the gate
    net.
    """
    width = finger.width * fingers * 1e-6
    length = finger.length * 1e-6
    interface = card.rint_ohm_m2 / (width * card.drawn_length(length))
    resistance = contact_ohm / fingers + finger.ohm(sheet) / fingers + interface
    channel = card.oxide_f_m2 * (width + fingers * card.dwq_m) * card.charge_length(length)
    overlaps = 2 * card.overlap_f_m2 * width * card.overlap_m
    return Hand(resistance, (channel + overlaps) * 1e15 + wiring_ff)


def gate_wiring_ff(text, path):
    """Magic's capacitance from the gate net's nodes to every other node, in fF."""
    total, found = 0.0, False
    for name, first, second, value in re.findall(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        on_gate = [node == "G" or node.startswith("G__") for node in (first, second)]
        if on_gate[0] != on_gate[1]:
            try:
                total += float(value) * 1e15
            except ValueError:
                raise UnitError(f"{path}: {name} reads {value!r}") from None
            found = True
    if not found:
        raise UnitError(f"{path} holds no capacitance on the gate net")
    return total

# ----------------------------------------------------------------------------
#  Small-signal run
# ----------------------------------------------------------------------------

DECK = """* gate of {cell} at {frequency:g} Hz, model {model}
{header}
{netlist}
Vd d 0 {supply}
Vs s 0 {supply}
Vb b 0 {supply}
Vg g 0 dc {gate} ac 1
X1 d g s b {cell}
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let z = -1 / i(Vg)
let rg_ohm = real(z)
let cg_ff = -1e15 / (2 * pi * {frequency:g} * imag(z))
print rg_ohm cg_ff
.endc
.end
"""


def in_model(text, model):
    return netlist_in_mode(text, "rf" if model == "rf" else "standard")


def figures_of(text, path):
    found = {}
    for name in ("rg_ohm", "cg_ff"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise UnitError(f"{path} lacks {name}: the run did not finish")
        try:
            value = finite(match[1])
        except ValueError as reason:
            raise UnitError(f"{path}: {name} reads {match[1]!r}, which is {reason}") from None
        if value <= 0:
            raise UnitError(f"{path}: {name} reads {value}, which is no positive figure")
        found[name] = value
    return found


def simulate(folder, kind, model, netlist, header):
    cell = KINDS[kind][0]
    supply, gate = (0.0, SUPPLY) if kind == "nmos" else (SUPPLY, 0.0)
    deck = Path(folder) / f"{kind}_{model}.sp"
    deck.write_text(DECK.format(cell=cell, frequency=FREQUENCY, model=model, header=header,
                                netlist=in_model(netlist, model), supply=supply, gate=gate))
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=SECONDS)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise UnitError(f"ngspice stopped with status {done.returncode} on {deck}")
    return figures_of(text, log)

# ----------------------------------------------------------------------------
#  Verdict
# ----------------------------------------------------------------------------


def worst(ratios):
    """The ratio farthest from 1 on a log scale; the first of equals."""
    if not ratios:
        raise UnitError("no ratio to judge")
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def within(ratio):
    return BAND[0] <= ratio <= BAND[1]

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/rectifier/gate_unit.py")
    parser.add_argument("folder", type=Path, help="variant folder with units.toml and the extracted units in units/")
    args = parser.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise UnitError("PDK_ROOT is not set")
        sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
        from geode_tiles.gate_model import ModelError, itf_value, read_itf, unit_fingers

        parameters = Path(root) / PARAMETERS
        corner = Path(root) / CORNER
        try:
            card_text, corner_text = parameters.read_text(), corner.read_text()
        except OSError as error:
            raise UnitError(f"cannot read the kit: {error}") from None
        if any(factor != 1.0 for factor in corner_factors(corner_text, corner).values()):
            raise UnitError(f"{corner}: the tt thickness factors are not 1, which the hand figures assume")
        try:
            itf_text, itf = read_itf(root)
            sheet = itf_value(itf_text, "CONDUCTOR", "GatPoly", "RPSQ", itf)
            contact = itf_value(itf_text, "VIA", "Cont", "RPV", itf)
        except ModelError as error:
            raise UnitError(str(error)) from None
        fingers = unit_fingers(args.folder / "units.toml")
        header = f".lib {root}/{CORNER} mos_tt\n"

        # OSDI models in .spiceinit
        (args.folder / "units" / ".spiceinit").write_text(
            "".join(f"osdi {root}/{OSDI}/{name}.osdi\n" for name in COMPACT))

        rows = []
        for kind, (cell, model_card) in KINDS.items():
            card = read_card(card_text, model_card, parameters)
            finger = fingers[f"sg13_lv_{kind}"]
            extracted = args.folder / "units" / f"{cell}.spice"
            try:
                magic = extracted.read_text()
                project = (args.folder / "units" / f"{cell}.model.spice").read_text()
            except OSError as error:
                raise UnitError(f"cannot read the unit's netlist: {error}") from None
            expected = hand(card, finger, 2, contact, sheet, gate_wiring_ff(magic, extracted))
            for model in MODELS:
                found = simulate(args.folder / "units", kind, model, project if model == "signoff" else magic, header)
                rows.append({"width_um": finger.width, "kind": kind, "model": model, **found,
                             "rg_hand_ohm": expected.rg_ohm, "cg_hand_ff": expected.cg_ff,
                             "rg_ratio": found["rg_ohm"] / expected.rg_ohm,
                             "cg_ratio": found["cg_ff"] / expected.cg_ff})
    except UnitError as error:
        print(f"gate_unit: {error}", file=sys.stderr)
        return 1

    with open(args.folder / "units" / "gate.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['width_um']:g} um {row['kind']} {row['model']:8s}: rg_ohm = {row['rg_ohm']:8.2f} "
              f"(hand {row['rg_hand_ohm']:7.2f}, ratio {row['rg_ratio']:.3f}), cg_ff = {row['cg_ff']:7.3f} "
              f"(hand {row['cg_hand_ff']:7.3f}, ratio {row['cg_ratio']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
