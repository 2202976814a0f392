# ============================================================================
#  schematic.py  --  writes the amplifier's xschem schematics and symbols
# ============================================================================
# The amplifier holds more than a hundred unit instances, most of them in
# series stacks, so its sheets are written from the device tables below
# rather than drawn by hand. Every device is a count of one library unit,
# with the unit's w, l and ng taken from geode_tiles/tech/units.toml.

import argparse
import sys
import tomllib
from pathlib import Path

HERE  = Path(__file__).resolve().parent
UNITS = HERE.parents[1] / "geode_tiles" / "tech" / "units.toml"

# ----------------------------------------------------------------------------
#  Library units
# ----------------------------------------------------------------------------
# kit symbol of each unit, and the terminal offsets of that symbol

SYMBOLS = {
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"D": (20, 30),  "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30),  "B": (20, 0)}),
    "cap_cmim":     ("sg13g2_pr/cap_cmim.sym",     {"c0": (0, -30), "c1": (0, 30)}),
}
TERMINALS = {"sg13_hv_pmos": "DGSB", "sg13_hv_nmos": "DGSB"}


def read_units(path=UNITS):
    """Kit model, w, l and ng of each unit the amplifier uses."""
    table = tomllib.loads(Path(path).read_text())
    units = {}
    for name in ("pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr"):
        entry = table[name]
        width = entry["finger_width_um"] * entry["fingers"]
        units[name] = {"model": entry["model"], "w": f"{width:g}", "l": f"{entry['length_um']:g}",
                       "ng": entry["fingers"]}
    side = f"{table['cmim_unit']['side_um']:g}"
    units["cmim_unit"] = {"model": table["cmim_unit"]["model"], "w": side, "l": side}
    return units


# ----------------------------------------------------------------------------
#  Device tables
# ----------------------------------------------------------------------------
# (name, unit, count in parallel, terminals D G S B or c0 c1)


def stack(name, unit, count, top, gate, bottom, bulk, length):
    """length units in series from top to bottom, all gates on gate."""
    devices = []
    for index in range(length):
        upper = top if index == 0 else f"{name}_{index}"
        lower = bottom if index == length - 1 else f"{name}_{index + 1}"
        if unit.startswith("nmos"):
            devices.append((f"{name}{chr(97 + index)}", unit, count, (upper, gate, lower, bulk)))
        else:
            devices.append((f"{name}{chr(97 + index)}", unit, count, (lower, gate, upper, bulk)))
    return devices


def ota_devices():
    p, n, r = "pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr"
    devices = []

    # reference and sinks
    devices += stack("MNR", n, 5, "IREF", "IREF", "VSS", "VSS", 4)
    devices += stack("MS1", n, 2, "VBP",  "IREF", "VSS", "VSS", 4)
    devices += stack("MS2", n, 2, "VBPC", "IREF", "VSS", "VSS", 4)
    devices += stack("MS3", n, 2, "VCP",  "IREF", "VSS", "VSS", 4)

    # tail bias, cascoded like the tail
    devices += stack("MB1", p, 1, "VDD", "VBP",  "XB1", "VDD", 4)
    devices += stack("MB2", p, 1, "XB1", "VBPC", "VBP", "VDD", 4)

    # tail cascode gate
    devices.append(("MB3", r, 1, ("VBPC", "VBPC", "VDD", "VDD")))

    # NMOS cascode gate
    devices += stack("MB4", p, 1, "VDD", "VBP",  "XB4",  "VDD", 4)
    devices += stack("MB5", p, 1, "XB4", "VBPC", "VBNC", "VDD", 4)
    devices.append(("MB6", n, 1, ("VBNC", "VBNC", "YB6", "VSS")))
    devices.append(("MB7", n, 1, ("YB6", "YB6", "VSS", "VSS")))

    # input-side cascode gate from the replica input unit
    devices += stack("MB8", p, 2, "VDD", "VBP",  "XB8", "VDD", 4)
    devices += stack("MB9", p, 2, "XB8", "VBPC", "SR",  "VDD", 4)
    devices.append(("MB10", p, 1, ("VSS", "VREF", "SR", "VDD")))
    devices.append(("MB11", r, 2, ("VCP", "VCP", "SR", "SR")))

    # tail and input pair
    devices.append(("MT",  p, 8,  ("T",  "VBP",  "VDD", "VDD")))
    devices.append(("MTC", p, 8,  ("S",  "VBPC", "T",   "VDD")))
    devices.append(("M1",  p, 24, ("D1", "XP",   "S",   "VDD")))
    devices.append(("M2",  p, 24, ("D2", "XN",   "S",   "VDD")))

    # cascodes
    devices.append(("MC1",  p, 4, ("E1",  "VCP",  "D1", "D1")))
    devices.append(("MC2",  p, 4, ("OUT", "VCP",  "D2", "D2")))
    devices.append(("MNC1", n, 4, ("E1",  "VBNC", "F1", "VSS")))
    devices.append(("MNC2", n, 4, ("OUT", "VBNC", "F2", "VSS")))

    # load mirror, gates on the diode side's cascode drain
    devices += stack("MN1", n, 4, "F1", "E1", "VSS", "VSS", 4)
    devices += stack("MN2", n, 4, "F2", "E1", "VSS", "VSS", 4)
    return devices


def bias_devices():
    p, n, r = "pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr"
    devices = []

    # current division from IREF down to the replica
    devices += stack("MD1", n, 1, "PD1", "IREF", "VSS", "VSS", 16)
    devices.append(("MPD1", p, 16, ("PD1", "PD1", "VDD", "VDD")))
    devices += stack("MD2", p, 1, "VDD", "PD1", "ND2", "VDD", 16)
    devices.append(("MND2", n, 16, ("ND2", "ND2", "VSS", "VSS")))
    devices += stack("MD3", n, 1, "GREP", "ND2", "VSS", "VSS", 16)

    # replica of the pseudo-resistor units
    devices.append(("MREP", r, 12, ("GREP", "GREP", "VREF", "VREF")))

    # level shift from the replica gate to the pseudo-resistor gates
    devices.append(("MPF",  p, 2, ("NA",   "PD1",  "VDD", "VDD")))
    devices.append(("MPA",  p, 1, ("VSS",  "GREP", "NA",  "NA")))
    devices.append(("MPB",  p, 6, ("GPR",  "GPR",  "NA",  "NA")))
    devices.append(("MPS",  p, 1, ("ND3",  "PD1",  "VDD", "VDD")))
    devices.append(("MND3", n, 1, ("ND3",  "ND3",  "VSS", "VSS")))
    devices.append(("MNS",  n, 1, ("GPR",  "ND3",  "VSS", "VSS")))
    return devices


def well_devices():
    p, n = "pmos_hv_unit", "nmos_hv_unit"
    devices = []

    # reference column from IREF, 0.1 uA
    devices += stack("MWS", n, 2, "VBW", "IREF", "VSS", "VSS", 4)
    devices += stack("MWB", p, 1, "VDD", "VBW", "VBW", "VDD", 4)

    # one unity follower per pair, middle node in, well out
    for side in ("P", "N"):
        devices += stack(f"MT{side}", p, 2, "VDD", "VBW", f"T{side}", "VDD", 4)
        devices.append((f"MF{side}1", p, 2, (f"D{side}", f"M{side}", f"T{side}", f"T{side}")))
        devices.append((f"MF{side}2", p, 2, (f"W{side}", f"W{side}", f"T{side}", f"T{side}")))
        devices += stack(f"ML{side}1", n, 2, f"D{side}", f"D{side}", "VSS", "VSS", 4)
        devices += stack(f"ML{side}2", n, 2, f"W{side}", f"D{side}", "VSS", "VSS", 4)
    return devices


def amplifier_devices():
    p, r, n, c = "pmos_hv_unit", "pmos_hv_pr", "nmos_hv_unit", "cmim_unit"
    return [
        # input and feedback capacitors, top plates on the OTA inputs
        ("CIN1", c, 100, ("XP", "INP")),
        ("CIN2", c, 100, ("XN", "INN")),
        ("CFB1", c, 1,   ("XN", "OUT")),
        ("CFB2", c, 1,   ("XP", "VREF")),

        # pseudo-resistor pairs, sources on the middle node, well driven
        ("MRN1", r, 1, ("XN",   "GPR", "MN", "WN")),
        ("MRN2", r, 1, ("OUT",  "GPR", "MN", "WN")),
        ("MRP1", r, 1, ("XP",   "GPR", "MP", "WP")),
        ("MRP2", r, 1, ("VREF", "GPR", "MP", "WP")),

        # reset switches, one across each unit, in the pair's well
        ("MSN1", r, 1, ("XN", "RSTB", "MN",   "WN")),
        ("MSN2", r, 1, ("MN", "RSTB", "OUT",  "WN")),
        ("MSP1", r, 1, ("XP", "RSTB", "MP",   "WP")),
        ("MSP2", r, 1, ("MP", "RSTB", "VREF", "WP")),

        # reset inverter
        ("MIP", p, 1, ("RSTB", "RST", "VDD", "VDD")),
        ("MIN", n, 1, ("RSTB", "RST", "VSS", "VSS")),
    ]


# ports and subcircuits of each sheet
SHEETS = {
    "ota": {
        "title":   "PMOS-input telescopic cascode OTA with its wide-swing bias",
        "ports":   [("XP", "in"), ("XN", "in"), ("OUT", "out"), ("VREF", "in"), ("IREF", "in"),
                    ("VDD", "inout"), ("VSS", "inout")],
        "devices": ota_devices,
        "blocks":  [],
    },
    "pr_bias": {
        "title":   "gate bias of the pseudo-resistors from a replica",
        "ports":   [("VREF", "in"), ("IREF", "in"), ("GPR", "out"), ("VDD", "inout"), ("VSS", "inout")],
        "devices": bias_devices,
        "blocks":  [],
    },
    "pr_well": {
        "title":   "well followers of the pseudo-resistor pairs",
        "ports":   [("MP", "in"), ("MN", "in"), ("IREF", "in"), ("WP", "out"), ("WN", "out"),
                    ("VDD", "inout"), ("VSS", "inout")],
        "devices": well_devices,
        "blocks":  [],
    },
    "amplifier": {
        "title":   "capacitive-feedback biopotential amplifier",
        "ports":   [("INP", "in"), ("INN", "in"), ("OUT", "out"), ("VREF", "in"), ("IREF", "in"),
                    ("RST", "in"), ("VDD", "inout"), ("VSS", "inout")],
        "devices": amplifier_devices,
        "blocks":  [("xota", "ota", ("XP", "XN", "OUT", "VREF", "IREF", "VDD", "VSS")),
                    ("xbias", "pr_bias", ("VREF", "IREF", "GPR", "VDD", "VSS")),
                    ("xwell", "pr_well", ("MP", "MN", "IREF", "WP", "WN", "VDD", "VSS"))],
    },
}

# ----------------------------------------------------------------------------
#  Writers
# ----------------------------------------------------------------------------

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN    = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
PITCH  = (160, 120)
ROW    = 12


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, left):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")


def device_line(name, unit, count, units):
    spec = units[unit]
    if unit == "cmim_unit":
        return f"name={name} model=cap_cmim w={spec['w']}e-6 l={spec['l']}e-6 m={count} spiceprefix=X"
    return (f"name={name} l={spec['l']}u w={spec['w']}u ng={spec['ng']} m={count} "
            f"model={spec['model']} spiceprefix=X")


def write_sheet(name, units):
    sheet = SHEETS[name]
    text = Sheet()
    text.lines.append(f"T {{{name}.sch  --  {sheet['title']}}} -300 -400 0 0 0.4 0.4 {{}}")
    text.lines.append("T {Written by blocks/amplifier/schematic.py from its device tables. "
                      "Edit the tables, not this file.} -300 -360 0 0 0.25 0.25 {}")

    # ports
    for index, (port, direction) in enumerate(sheet["ports"]):
        text.lines.append(f"C {{{PIN[direction]}}} -280 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # units
    for index, (device, unit, count, nets) in enumerate(sheet["devices"]()):
        x = (index % ROW) * PITCH[0]
        y = (index // ROW) * PITCH[1]
        model = units[unit]["model"]
        symbol, offsets = SYMBOLS[model]
        text.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{device_line(device, unit, count, units)}}}")
        terminals = TERMINALS.get(model, ("c0", "c1"))
        for terminal, net in zip(terminals, nets):
            dx, dy = offsets[terminal]
            text.label(x + dx, y + dy, net, left=dx < 0)

    # subcircuits
    base = (len(sheet["devices"]()) // ROW + 2) * PITCH[1]
    for index, (instance, block, nets) in enumerate(sheet["blocks"]):
        x, y = index * 4 * PITCH[0], base
        text.lines.append(f"C {{amplifier/{block}.sym}} {x} {y} 0 0 {{name={instance}}}")
        for pin, (dx, dy) in enumerate(pin_offsets(SHEETS[block]["ports"])):
            text.label(x + dx, y + dy, nets[pin], left=dx < 0)
    return HEADER + "\n".join(text.lines) + "\n"


def pin_offsets(ports):
    """Pin places of a block symbol: inputs on the left, the rest on the right."""
    left  = [port for port, direction in ports if direction == "in"]
    right = [port for port, direction in ports if direction != "in"]
    places = {}
    for index, port in enumerate(left):
        places[port] = (-80, -20 * (len(left) - 1) + 40 * index)
    for index, port in enumerate(right):
        places[port] = (80, -20 * (len(right) - 1) + 40 * index)
    return [places[port] for port, _ in ports]


def write_symbol(name):
    ports = SHEETS[name]["ports"]
    height = 20 * max(sum(1 for _, d in ports if d == "in"), sum(1 for _, d in ports if d != "in")) + 20
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -60 {-height} 60 {-height} {{}}",
        f"L 4 60 {-height} 60 {height} {{}}",
        f"L 4 60 {height} -60 {height} {{}}",
        f"L 4 -60 {height} -60 {-height} {{}}",
    ]
    for (port, direction), (x, y) in zip(ports, pin_offsets(ports)):
        inner = -60 if x < 0 else 60
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} {inner + (5 if x < 0 else -30)} {y - 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -50 {-height + 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -50 {height + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/amplifier/schematic.py")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the .sch and .sym files")
    parser.add_argument("--check", action="store_true", help="compare with the files in --out, write nothing")
    args = parser.parse_args(argv)

    units = read_units()
    files = {}
    for name in SHEETS:
        files[f"{name}.sch"] = write_sheet(name, units)
        files[f"{name}.sym"] = write_symbol(name)

    # stale sheets
    if args.check:
        stale = [name for name, text in files.items()
                 if not (args.out / name).exists() or (args.out / name).read_text() != text]
        for name in stale:
            print(f"schematic: {args.out / name} differs from what the tables give", file=sys.stderr)
        return 1 if stale else 0

    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (args.out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
