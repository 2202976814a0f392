# ============================================================================
#  wiring.py  --  hand checks of the rectifier's extracted wiring
# ============================================================================

import argparse
import importlib.util
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from geode_tiles.gate_model import ITF, ModelError, finger_of, itf_value

ROOT      = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "blocks" / "rectifier" / "layout.py"
MAGIC     = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
BAND      = (0.67, 1.5)     # extracted over hand
PAIRS     = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
VALUE     = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE     = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class WiringError(Exception):
    pass

# ----------------------------------------------------------------------------
#  Extracted netlist
# ----------------------------------------------------------------------------


@dataclass
class Network:
    resistors:  list = field(default_factory=list)      # (node, node, ohm)
    capacitors: list = field(default_factory=list)      # (node, node, farad)
    devices:    list = field(default_factory=list)      # (model, [node, ...])


def number(text, path):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{path}: {text!r} is not a value")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def read_network(text, path):
    network = Network()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) < 4:
                raise WiringError(f"{path}: {line!r} has no value")
            element = (words[1], words[2], number(words[3], path))
            (network.resistors if kind == "R" else network.capacitors).append(element)
        elif kind == "X":
            models = [index for index, word in enumerate(words) if word in PAIRS.values()]
            if models:
                network.devices.append((words[models[0]], words[1:models[0]]))
        else:
            raise WiringError(f"{path}: cannot read {line!r}")
    if not network.devices:
        raise WiringError(f"{path} holds no lv transistor")
    return network


def net_of(node):
    """The net a node belongs to: OP__label0xt3 and OP are both OP."""
    return node.split("__")[0]


def coupling(network, first, second):
    """Sum of the capacitance between two nets, in farad."""
    return sum(value for a, b, value in network.capacitors if {net_of(a), net_of(b)} == {first, second})


def to_others(network, net):
    return sum(value for a, b, value in network.capacitors
               if net in (net_of(a), net_of(b)) and net_of(a) != net_of(b))


def shared_resistance(network, port, terminals):
    """Resistance from port when each terminal draws an equal share of 1 A: the mean drop over the terminals."""
    nodes = sorted({node for a, b, _ in network.resistors for node in (a, b) if net_of(a) == net_of(port)})
    if port not in nodes:
        raise WiringError(f"no resistor reaches the port {port}")
    missing = [terminal for terminal in terminals if terminal not in nodes]
    if missing:
        raise WiringError(f"{len(missing)} terminals of {port} lie off its resistor network, as {missing[0]}")
    if not terminals:
        raise WiringError(f"no terminal of {port} to draw current")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in network.resistors:
        if net_of(a) != net_of(port):
            continue
        if ohm <= 0:
            raise WiringError(f"resistor of {ohm} Ohm between {a} and {b}")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    current = np.zeros(len(nodes))
    for terminal in terminals:
        current[index[terminal]] -= 1 / len(terminals)

    # port as reference node
    keep = [number for number in range(len(nodes)) if number != index[port]]
    try:
        voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise WiringError(f"the resistor network of {port} is not connected") from None
    drops = dict(zip(keep, -voltage))
    return sum(drops[index[terminal]] for terminal in terminals) / len(terminals)


def terminals(network, model, net, role):
    """Gate nodes, or source and drain nodes, of a pair's devices on net."""
    found = []
    for name, nodes in network.devices:
        if name != model:
            continue
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if role == "gate":
            found += [gate] if net_of(gate) == net else []
        else:
            found += [node for node in (drain, source) if net_of(node) == net]
    return found

# ----------------------------------------------------------------------------
#  Kit figures
# ----------------------------------------------------------------------------


@dataclass
class Kit:
    contact_ohm:   float        # Cont on GatPoly
    active_ohm:    float        # Cont on Activ
    via_ohm:       float        # Via1 to Via4
    poly_sheet:    float        # GatPoly, Ohm per square
    metal3_sheet:  float
    sidewall:      float        # Metal5 sidewall, aF um/um
    offset:        float
    area:          float        # Metal5 area, aF per um2
    perimeter:     float        # Metal5 fringe, aF per um


def magic_value(text, keyword, fields, path):
    match = re.search(rf"^\s*{keyword}\s+allm5\s+metal5\s+((?:[0-9.]+\s*)+)$", text, re.MULTILINE)
    if not match or len(match[1].split()) != fields:
        raise WiringError(f"{path} gives no {keyword} of metal5 with {fields} numbers")
    return [float(word) for word in match[1].split()]


def read_kit(root):
    itf_path, magic_path = Path(root) / ITF, Path(root) / MAGIC
    try:
        itf, magic = itf_path.read_text(), magic_path.read_text()
    except OSError as error:
        raise WiringError(f"cannot read the kit's parasitic figures: {error}") from None
    sidewall, offset = magic_value(magic, "defaultsidewall", 2, magic_path)
    try:
        return Kit(
            contact_ohm  = itf_value(itf, "VIA", "Cont", "RPV", itf_path),
            active_ohm   = itf_value(itf, "VIA", "ContIntActiv", "RPV", itf_path),
            via_ohm      = itf_value(itf, "VIA", "Via2", "RPV", itf_path),
            poly_sheet   = itf_value(itf, "CONDUCTOR", "GatPoly", "RPSQ", itf_path),
            metal3_sheet = itf_value(itf, "CONDUCTOR", "Metal3", "RPSQ", itf_path),
            sidewall     = sidewall,
            offset       = offset,
            area         = magic_value(magic, "defaultareacap", 1, magic_path)[0],
            perimeter    = magic_value(magic, "defaultperimeter", 1, magic_path)[0],
        )
    except ModelError as error:
        raise WiringError(str(error)) from None

# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------


def contacts_along(length, rules):
    """Contacts in one row along a strip of this length, with the enclosure at each end."""
    return max(1, math.floor((length - 2 * rules["Cnt_c"] + rules["Cnt_b"]) / (rules["Cnt_a"] + rules["Cnt_b"]) + 1e-9))


def gate_path_hand(kit, geometry, rules, units, riser_um, riser_width_um):
    """Gate chain less drain chain of one side, in Ohm: what the gate's own path adds.

    Each unit's gate rises through a contact on each finger, Via1 and Via2
    to a Metal3 riser and Via2 down to the strap, where its drain arrives
    through the contacts of its middle strip and one Via1.
    """
    gate = kit.contact_ohm / geometry.fingers + 3 * kit.via_ohm + kit.metal3_sheet * riser_um / riser_width_um
    drain = kit.active_ohm / contacts_along(geometry.width, rules) + kit.via_ohm
    return (gate - drain) / units


def poly_hand(kit, geometry, units):
    """GatPoly of one side in Ohm, as geode_tiles.gate_model adds it to the project's netlist."""
    return finger_of(geometry).ohm(kit.poly_sheet) / geometry.fingers / units

# ----------------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------------


@dataclass
class Check:
    name:      str
    extracted: float
    hand:      float
    unit:      str

    @property
    def ratio(self):
        return self.extracted / self.hand

    @property
    def passed(self):
        return BAND[0] <= self.ratio <= BAND[1]

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"{verdict}  {self.name:<26} extracted {self.extracted:9.3f} {self.unit:<6} "
                f"hand {self.hand:9.3f} {self.unit:<6} ratio {self.ratio:.3f}")


def checks(base, longer, extra_um, sheet_um, gap_um, kit, geometry, rules, counts, riser):
    """The extracted figures against the hand ones; riser is the mean length and the width of a gate riser in um."""
    # longer leads, aF per um
    to_on = (coupling(longer, "OP", "ON") - coupling(base, "OP", "ON")) / extra_um * 1e18
    to_all = (to_others(longer, "OP") - to_others(base, "OP")) / extra_um * 1e18
    found = [
        Check("op_on_per_um", to_on, kit.sidewall / (gap_um + kit.offset), "aF/um"),
        Check("op_ground_per_um", to_all - to_on, kit.area * sheet_um + 2 * kit.perimeter, "aF/um"),
    ]
    for pair, model in PAIRS.items():
        gate = shared_resistance(base, "OP", terminals(base, model, "OP", "gate"))
        drain = shared_resistance(base, "OP", terminals(base, model, "OP", "drain"))
        found.append(Check(f"{pair}_gate_path", gate - drain,
                           gate_path_hand(kit, geometry, rules, counts[pair], *riser), "Ohm"))
    return found


def figures(network, net):
    """Capacitance of net to the other nets in fF, and resistance from net to each kind of terminal in Ohm."""
    prefix = net.lower()
    others = [other for other in ("OP", "ON", "VSS", "OUT") if other != net]
    found = {f"{prefix}_{other.lower()}_ff": coupling(network, net, other) * 1e15 for other in others}
    for pair, model in PAIRS.items():
        for role in ("gate", "drain"):
            found[f"{prefix}_{pair}_{role}_ohm"] = shared_resistance(network, net, terminals(network, model, net, role))
    every = [node for model in PAIRS.values() for role in ("gate", "drain")
             for node in terminals(network, model, net, role)]
    found[f"{prefix}_every_terminal_ohm"] = shared_resistance(network, net, every)
    return found


def balance(network):
    """ON's figures less OP's, each named as OP's less its prefix; the coupling of OP to ON is left out."""
    op, on = figures(network, "OP"), figures(network, "ON")
    return {name[3:]: on[name] - op[f"op_{name[3:]}"] for name in on if name != "on_op_ff"}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def generator():
    spec = importlib.util.spec_from_file_location("rectifier_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(path):
    try:
        return read_network(Path(path).read_text(), path)
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/rectifier/wiring.py")
    parser.add_argument("base", nargs="?", help="extracted netlist of the rectifier as built")
    parser.add_argument("longer", nargs="?", help="extracted netlist of the variant with longer OP and ON leads")
    parser.add_argument("--extra", type=float, help="how much longer its leads are, in um")
    parser.add_argument("--balance", nargs="+", metavar="NETLIST",
                        help="print only ON's figures less OP's of each extracted netlist, for the wiring trace")
    args = parser.parse_args(argv)
    if args.balance:
        if args.base or args.longer or args.extra is not None:
            parser.error("--balance takes its netlists alone")
        return balance_main(args.balance)
    if not args.longer or args.extra is None:
        parser.error("the base and longer netlists and --extra are required")
    try:
        if not args.extra > 0:
            raise WiringError(f"the leads must be longer by a positive length, not {args.extra} um")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise WiringError("PDK_ROOT is not set")

        # library and generator geometry
        from geode_tiles.tech import technology
        from geode_tiles.tech.grids import TRACK_Y, WIRES
        from geode_tiles.tech.kit import um

        tech = technology()
        layout = generator()
        kit = read_kit(root)
        geometry = tech.templates["nmos_lv_unit"].geometry
        drawn = layout.sizes(tech)
        sheet = layout.pin_box(layout.parts(tech, drawn)[0], "OP", "Metal5")
        sheet_um = (sheet[2] - sheet[0]) / um(1.0)
        gap_um = 2 * drawn.axis(tech) - 2 * sheet[2] / um(1.0)
        counts = {"nmos": drawn.nmos, "pmos": drawn.pmos}

        # Half the gate risers end at the far strap and half at the near one.
        rows = geometry.gate_row - (geometry.drain_rows[0] + geometry.drain_rows[-1]) / 2
        riser = (rows * TRACK_Y / um(1.0), WIRES["Metal3"]["width"] / um(1.0))

        base = read(args.base)
        found = checks(base, read(args.longer), args.extra, sheet_um, gap_um, kit, geometry, tech.rules, counts,
                       riser)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for net in ("OP", "ON"):
        for name, value in figures(base, net).items():
            print(f"FIGURE {name} = {value:.3f}")
    for check in found:
        print(check.line())
    for pair, count in counts.items():
        print(f"NOTE  {pair}_gatpoly_ohm = {poly_hand(kit, geometry, count):.3f} per side, which Magic's "
              f"netlist leaves out and the project's netlist adds")
    passed = all(check.passed for check in found)
    print(f"WIRING {'PASS' if passed else 'FAIL'}: {sum(check.passed for check in found)} of {len(found)} "
          f"within {BAND[0]} to {BAND[1]} of the hand figure")
    return 0 if passed else 1


def balance_main(paths):
    try:
        found = [(path, balance(read(path))) for path in paths]
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for path, differences in found:
        print(f"NETLIST {path}")
        for name, value in differences.items():
            print(f"FIGURE on_less_op_{name} = {value:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
