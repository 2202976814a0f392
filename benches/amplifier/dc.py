# ============================================================================
#  dc.py  --  amplifier operating point and the proof of its balance
# ============================================================================
# A run whose proof fails prints every figure with balance_ok = 0 and exits
# 0, so that a fault copy is scored on its own row. Only a failed simulation
# or an unreadable input exits 1.

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "blocks" / "amplifier"))

import junctions  # noqa: E402
import operating  # noqa: E402
import schematic  # noqa: E402

IREF          = 250e-9          # A, drawn from VDD by the bench
AID           = 1e9             # Ohm, each DC-only aid
FEMTO         = 1e15
PROBE_HZ      = 1e-6            # C_FB is 1.3e18 Ohm there

# NWell of tile_pmos_hv_pr_pair, ring included, one tile per side
WELL_AREA     = 107.136e-12     # m2
WELL_PERIM    = 44.16e-6        # m
WELL_DIODE    = "ddnwpsub"      # nearest kit diode of an n-well on the substrate

# proof (Amplifier dc bench, section 3)
LEAK_SHARE    = 0.05            # of the budget
LEAK_FLOOR    = 0.01e-15        # A
SIDE_SHARE    = 0.05            # of the larger side
SIDE_FLOOR    = 0.01e-15        # A
SHIFT_BOUND   = 1500e-6         # V, step B against step A

NODES         = ("XP", "XN", "MP", "MN")
WELLS         = {"MP": "WP", "MN": "WN"}
PORTS         = ("INP", "INN", "OUT", "VREF", "IREF", "RST", "VDD", "VSS")
INPUTS        = ("XP", "XN")
GATED         = {"ota": INPUTS, "pr_well": tuple(WELLS)}

CIRCUIT = f"""\
Vdd   vdd  0    {{vdd}}
Vss   vss  0    0
Vref  vref 0    {{vdd/2}}
Iref  vdd  iref {IREF:g}
Vrst  rst  0    0
Vinp  inp  0    {{vdd/2}}
Vinn  inn  0    {{vdd/2}}
Cload out  0    5p
xdut  inp inn out vref iref rst vdd vss amplifier
Raxn  xdut.xn xdut.mn {AID:g} ac=1e30 noisy=0
Ramn  xdut.mn out     {AID:g} ac=1e30 noisy=0
Raxp  xdut.xp xdut.mp {AID:g} ac=1e30 noisy=0
"""
VREF_AID  = f"Ramp  xdut.mp vref    {AID:g} ac=1e30 noisy=0\n"
SHIFT_AID = f"Ramp  xdut.mp vcm     {AID:g} ac=1e30 noisy=0\nVcm   vcm  0    {{volts:.9f}}\n"

# 1 A at the probe frequency into the virtual ground. The same probe on XP
# read 4.0 TOhm at tt where XN read 15.4, the roundoff of the cmim's 0.55
# mOhm beside the pair's 1e-13 S, because XP moves with the probe and XN
# does not.
PROBE = "Iprobe 0 xdut.xn dc 0 ac 1\n"
STEP_B = f"""\
op
let idd_b = -i(vdd)
let out_b = v(out)
let xp_b = v(xdut.xp)
let xn_b = v(xdut.xn)
print idd_b out_b xp_b xn_b
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let r_pair_ohm = mag(v(out) - v(xdut.xn))
print r_pair_ohm
"""

# saturation margin V_DS less vdss of the PSP model
MARGINS = {"pair": ("xm1", "xm2"), "tail": ("xmt", "xmtc")}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Hand current from the device tables
# ----------------------------------------------------------------------------
# (branch, mirror device, its reference, the reference's branch). Each
# branch is named after the net it feeds and draws from VDD, as IREF does.
# The current of MS3 and of MB10 comes out of branch sr.

MIRRORS = (
    ("vbp",   "MS1", "MNR",  "iref"),
    ("vbpc",  "MS2", "MNR",  "iref"),
    ("vbnc",  "MB4", "MB1",  "vbp"),
    ("sr",    "MB8", "MB1",  "vbp"),
    ("tail",  "MT",  "MB1",  "vbp"),
    ("pd1",   "MD1", "MNR",  "iref"),
    ("nd2",   "MD2", "MPD1", "pd1"),
    ("na",    "MPF", "MPD1", "pd1"),
    ("nd3",   "MPS", "MPD1", "pd1"),
    ("vbw",   "MWS", "MNR",  "iref"),
    ("tp",    "MTP", "MWB",  "vbw"),
    ("tn",    "MTN", "MWB",  "vbw"),
)


def strength(devices, name):
    """Unit and parallel count over series count of a device or of its stack."""
    rows = [row for row in devices if row[0] == name or (row[0][:-1] == name and row[0][-1].islower()
                                                           and row[0][-1].isalpha())]
    if not rows:
        raise BenchError(f"the device tables hold no {name}")
    units = {row[1] for row in rows}
    counts = {row[2] for row in rows}
    if len(units) != 1 or len(counts) != 1:
        raise BenchError(f"{name} mixes units or counts along its stack")
    return units.pop(), counts.pop() / len(rows)


def hand_current(devices, iref=IREF):
    """Supply current in A from IREF and the mirror ratios, and each branch."""
    branches = {"iref": iref}
    for branch, device, reference, source in MIRRORS:
        unit, out = strength(devices, device)
        reference_unit, into = strength(devices, reference)
        if unit != reference_unit:
            raise BenchError(f"{device} ({unit}) mirrors {reference} ({reference_unit}), another unit")
        branches[branch] = branches[source] * out / into
    return sum(branches.values()), branches


# ----------------------------------------------------------------------------
#  Readings of the solution
# ----------------------------------------------------------------------------


def voltage(nodes, net):
    """Voltage of a net of the amplifier's subcircuit in a solution of the bench."""
    key = f"v({net.lower()})" if net in PORTS else f"v(xdut.{net.lower()})"
    if key not in nodes:
        raise BenchError(f"the solution holds no {key}")
    return nodes[key]


def aid_leaks(nodes):
    """Current in A leaving each node through its devices, from the aids' currents."""
    xp, xn, mp, mn = (voltage(nodes, net) for net in NODES)
    vref, out = voltage(nodes, "VREF"), voltage(nodes, "OUT")

    # each unit's channel beside its aid carries some 1e-4 of the aid's current
    return {
        "XP": (mp - xp) / AID,
        "XN": (mn - xn) / AID,
        "MP": ((xp - mp) + (vref - mp)) / AID,
        "MN": ((xn - mn) + (out - mn)) / AID,
    }


def split_inputs(text):
    """The netlist with a 0 V source between each OTA input and the OTA's pin,
    and between each middle node and its well follower's pin.

    The gate resistance of a large input device puts about 1 S on its net's
    row of the matrix, and its roundoff, some 0.2 fA, then stands in the
    1 GOhm aid's current. Behind a source the net's row holds the aid, the
    pseudo-resistor and the switch alone, and the gate's current is a
    variable of its own."""
    lines = operating.joined_lines(text)
    inside, found, kept = False, {block: 0 for block in GATED}, []
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "amplifier"
        elif inside and words and words[0][0] in "Xx" and words[-1].lower() in GATED:
            block = words[-1].lower()
            nets = GATED[block]
            if [word.upper() for word in words[1:3]] != list(nets):
                raise BenchError(f"the {block} instance does not take {' and '.join(nets)} first: {line}")
            found[block] += 1
            kept.append(" ".join([words[0]] + [f"{net}_GATE" for net in nets] + words[3:]))
            kept += [f"Vgate_{net.lower()} {net} {net}_GATE 0" for net in nets]
            continue
        kept.append(line)
    for block, count in found.items():
        if count != 1:
            raise BenchError(f"the amplifier holds {count} {block} instances, not one")
    return "\n".join(kept) + "\n"


def inner_volts(nodes, devices):
    return {net: voltage(nodes, net) for device in devices for net in device.nets}


def gate_only(text):
    """Refuses an OTA or well follower whose inputs reach more than gates, which
    the budget leaves out."""
    for block, inputs in GATED.items():
        for device in junctions.subckt_devices(text, block):
            drain, _, source, bulk = device.nets
            if {drain, source, bulk} & set(inputs):
                raise BenchError(f"{device.name} of the {block} has a junction on an input, "
                                 "which the budget leaves out")


# ----------------------------------------------------------------------------
#  Proof
# ----------------------------------------------------------------------------


@dataclass
class Proof:
    leaks:   dict               # A, from the aids
    budget:  dict               # A, from the junctions
    shift:   float              # V, step B against step A
    misses:  list = field(default_factory=list)

    def __post_init__(self):
        for node in NODES:
            measured, budgeted = self.leaks[node], self.budget[node]
            allowed = max(LEAK_SHARE * abs(budgeted), LEAK_FLOOR)
            if not abs(measured - budgeted) <= allowed:
                self.misses.append(f"{node} draws {measured * FEMTO:.4f} fA against a budget of "
                                   f"{budgeted * FEMTO:.4f} fA, more than {allowed * FEMTO:.4f} fA apart")
        for one, other in (("XP", "XN"), ("MP", "MN")):
            first, second = self.leaks[one], self.leaks[other]
            allowed = max(SIDE_SHARE * max(abs(first), abs(second)), SIDE_FLOOR)
            if not abs(first - second) <= allowed:
                self.misses.append(f"{one} draws {first * FEMTO:.4f} fA and {other} {second * FEMTO:.4f} fA, "
                                   f"more than {allowed * FEMTO:.4f} fA apart")
        if not abs(self.shift) < SHIFT_BOUND:
            self.misses.append(f"step B moves an input or OUT by {self.shift * 1e6:.1f} uV, "
                               f"not under {SHIFT_BOUND * 1e6:.0f} uV")

    @property
    def ok(self):
        return not self.misses


def common_mode_shift(leaks, resistance):
    """Input shift in V after RST falls, from the leakage of the input and of the
    middle node, the middle node's share through half the pair. The well's own
    leakage flows from its follower and is not counted."""
    return -(leaks["XP"] + leaks["MP"] / 2) * resistance


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------


def figure(found, name, log):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{log} prints no {name}")
    return found[name]


def well_leaks(corner, nodes):
    """Current in A from WP and WN into the substrate through their pair tile's n-well."""
    lines = []
    for node in WELLS.values():
        lines.append(f"V{node.lower()} n{node.lower()} 0 {voltage(nodes, node):.9f}")
        lines.append(f"x{node.lower()} n{node.lower()} 0 {WELL_DIODE} ab={WELL_AREA:.6e} pb={WELL_PERIM:.6e}")

    # The diodes take gmin in parallel, 1.65 pA at the default.
    control = "option gmin=1e-21 abstol=1e-21\nop\nlet well_wp = -i(vwp)\nlet well_wn = -i(vwn)\nprint well_wp well_wn"
    text = f"* n-well of the pseudo-resistor pairs\n{corner.header}\n" + "\n".join(lines) + \
           f"\n.control\n{control}\n.endc\n.end\n"
    log = operating.run_deck(corner.folder, "well", text)
    found = operating.figures(log)
    return {node: figure(found, f"well_{node.lower()}", "well.log") for node in WELLS.values()}


def margins(log):
    found = operating.figures(log)
    result = {}
    for group, devices in MARGINS.items():
        values = []
        for device in devices:
            vds = figure(found, f"{device}_vds", "shift_op.log")
            vdss = figure(found, f"{device}_vdss", "shift_op.log")
            values.append(vds - vdss)
        result[group] = min(values)
    return result


def margin_control():
    lines = []
    for devices in MARGINS.values():
        for device in devices:
            for name in ("vds", "vdss"):
                lines.append(f"let {device}_{name} = @n.xdut.xota.{device}.nsg13_hv_pmos[{name}]")
                lines.append(f"print {device}_{name}")
    return "\n".join(lines)


def run(corner):
    text = corner.netlist.read_text()
    gate_only(text)
    devices = junctions.subckt_devices(text, "amplifier")
    cards = junctions.load_cards(corner.header, {(device.w, device.l) for device in devices})
    circuit = CIRCUIT + VREF_AID

    # step A behind the gate sources
    split = Path(corner.folder) / "split.spice"
    split.write_text(split_inputs(text))
    bare = replace(corner, netlist=split)
    exact = operating.solve(bare, circuit)

    # step B with the resistance probe, on the netlist as it stands
    settled = {key: value for key, value in exact.items() if "_gate)" not in key}
    log = operating.analyse(corner, circuit + PROBE, settled, STEP_B, name="step_b")
    found = operating.figures(log)
    idd = figure(found, "idd_b", "step_b.log")
    moved = {net: figure(found, f"{net.lower()}_b", "step_b.log") - voltage(exact, net)
             for net in ("OUT", "XP", "XN")}
    shift = max(moved.values(), key=abs)
    resistance = figure(found, "r_pair_ohm", "step_b.log")

    # leakage, budget and wells
    leaks = aid_leaks(exact)
    budget = junctions.budget(devices, cards, inner_volts(exact, devices), corner.temp, NODES)
    wells = well_leaks(corner, exact)
    proof = Proof(leaks, budget, shift)

    # margins with the shift counted
    cm_shift = common_mode_shift(leaks, resistance)
    shifted = CIRCUIT + SHIFT_AID.format(volts=voltage(exact, "VREF") + cm_shift)
    start = operating.solve(bare, shifted, name="shift")
    _, log = operating.bare_op(bare, shifted, start, margin_control(), name="shift_op")
    margin = margins(log)

    hand, branches = hand_current(schematic.ota_devices() + schematic.bias_devices() +
                                   schematic.well_devices())
    vref = voltage(exact, "VREF")
    return {
        "idd_ua":           idd * 1e6,
        "idd_hand_ua":      hand * 1e6,
        "idd_vs_hand":      idd / hand,
        "out_offset_mv":    (voltage(exact, "OUT") - vref) * 1e3,
        "xp_offset_mv":     (voltage(exact, "XP") - vref) * 1e3,
        "xn_offset_mv":     (voltage(exact, "XN") - vref) * 1e3,
        "step_b_shift_uv":  shift * 1e6,
        **{f"leak_{node.lower()}_fa": leaks[node] * FEMTO for node in NODES},
        **{f"budget_{node.lower()}_fa": budget[node] * FEMTO for node in NODES},
        "well_wp_fa":       wells["WP"] * FEMTO,
        "well_wn_fa":       wells["WN"] * FEMTO,
        "r_pair_tohm":      resistance / 1e12,
        "cm_shift_mv":      cm_shift * 1e3,
        "pair_margin_mv":   margin["pair"] * 1e3,
        "tail_margin_mv":   margin["tail"] * 1e3,
        "balance_ok":       1 if proof.ok else 0,
    }, proof, branches


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main():
    try:
        corner = operating.Corner.from_environment()
        values, proof, branches = run(corner)
    except (operating.SolveError, junctions.JunctionError, BenchError, OSError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    for miss in proof.misses:
        print(f"dc: balance: {miss}", file=sys.stderr)
    for branch, current in branches.items():
        print(f"* hand branch {branch}: {current * 1e9:.4f} nA", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
