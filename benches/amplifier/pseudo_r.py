# ============================================================================
#  pseudo_r.py  --  pseudo-resistor pairs in the amplifier and alone
# ============================================================================

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import operating
from operating import SolveError

FREQUENCY   = 1e-6              # Hz, where C_FB reads 1.3e18 Ohm
TERA        = 1e12
HAND_WINDOW = (0.8, 1.25)       # pair over twice the unit alone
BOUND_LIMIT = 1e-3              # share of the test current
UNIT        = "XMRN1"           # feedback pair unit on XN
SWITCH      = "XMSN1"           # its RST switch, in the same well
SIZE        = re.compile(r"[0-9]*\.?[0-9]+(e[+-]?[0-9]+)?[munp]?")

# ----------------------------------------------------------------------------
#  Bench circuit
# ----------------------------------------------------------------------------
# The sources and aids of the dc bench. The test currents carry no DC, and
# the run drives one of them at a time.

CIRCUIT = """\
Vdd      vdd      0         {vdd}
Vss      vss      0         0
Vref     vref     0         {vdd/2}
Iref     vdd      iref      250n
Vrst     rst      0         0
Vinp     inp      vref      0
Vinn     inn      vref      0
Cload    out      0         5p
Xdut     inp inn out vref iref rst vdd vss amplifier

* DC aids across the pseudo-resistor units
Raid_n1  xdut.xn  xdut.mn   1g  ac=1e30  noisy=0
Raid_n2  xdut.mn  out       1g  ac=1e30  noisy=0
Raid_p1  xdut.xp  xdut.mp   1g  ac=1e30  noisy=0
Raid_p2  xdut.mp  vref      1g  ac=1e30  noisy=0

* test currents
Iinj_fb  0        xdut.xn   dc 0  ac 1
Iinj_ref 0        xdut.xp   dc 0  ac 0
"""

# ----------------------------------------------------------------------------
#  Probes
# ----------------------------------------------------------------------------
# A 0 V source sits between the driven input net and each branch on it, the
# pair's first unit with the RST switch across it, the OTA's gate and C_FB.
# C_IN's current is that of the bench's source on INN or INP, the only other
# element on those nets.
#
# The pair's resistance is its voltage over its own current, not over the
# test current. Without these sources ngspice's rounding beside C_IN's
# 0.55 mOhm lost most of the current at XP, and at tt the reference pair
# read 6.1 TOhm against 15.4 TOhm for the feedback pair. With them the
# currents at the driven net add up to the test current within about a
# part per million, and the bench fails when they miss by BOUND_LIMIT.

SIDES = {
    "fb":  {"net": "XN", "pair": ("XMRN1", "XMSN1"), "ota": ("xota",), "cfb": ("XCFB1",),
            "across": "v(xdut.xn) - v(out)",  "cin": "i(vinn)"},
    "ref": {"net": "XP", "pair": ("XMRP1", "XMSP1"), "ota": ("xota",), "cfb": ("XCFB2",),
            "across": "v(xdut.xp) - v(vref)", "cin": "i(vinp)"},
}
BRANCHES = ("pair", "ota", "cfb")
PARTS    = ("re", "im", "pair", "ota", "cin", "cfb", "rest")


def probe_name(side, branch):
    return f"vprobe_{branch}_{SIDES[side]['net'].lower()}"


def probed(text):
    """The netlist with the probe sources in .subckt amplifier."""
    moved = {}
    for side, entry in SIDES.items():
        for branch in BRANCHES:
            for instance in entry[branch]:
                moved[(instance.lower(), entry["net"].lower())] = (probe_name(side, branch), entry["net"])

    lines, inside, found = [], False, set()
    for line in operating.joined_lines(text):
        words = line.split()
        head = [word.lower() for word in words[:2]]
        if head == [".subckt", "amplifier"]:
            inside = True
        elif inside and head[:1] == [".ends"]:
            lines += [f"{source} {net} {source}_net 0" for source, net in sorted(set(moved.values()))]
            inside = False
        elif inside and words and words[0][0] in "Xx":

            # terminals stand between the name and the model, before any parameter
            terminals = [index for index, word in enumerate(words) if index and "=" not in word][:-1]
            for index in terminals:
                key = (words[0].lower(), words[index].lower())
                if key in moved:
                    words[index] = f"{moved[key][0]}_net"
                    found.add(key)
            line = " ".join(words)
        lines.append(line)
    if missing := sorted(set(moved) - found):
        raise SolveError("the amplifier's netlist lacks " +
                         ", ".join(f"{instance} on {net.upper()}" for instance, net in missing))
    return "\n".join(lines) + "\n"


def side_lines(side):
    entry = SIDES[side]
    pair, ota, cfb = (f"i(v.xdut.{probe_name(side, branch)})" for branch in BRANCHES)
    return (f"let {side}_z    = ({entry['across']}) / {pair}\n"
            f"let {side}_re   = real({side}_z)\n"
            f"let {side}_im   = imag({side}_z)\n"
            f"let {side}_pair = mag({pair})\n"
            f"let {side}_ota  = mag({ota})\n"
            f"let {side}_cin  = mag({entry['cin']})\n"
            f"let {side}_cfb  = mag({cfb})\n"
            f"let {side}_rest = mag(1 - {pair} - {ota} - {cfb} - {entry['cin']})\n"
            f"print {' '.join(f'{side}_{part}' for part in PARTS)}")


def control():
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    return (f"{sweep}\n{side_lines('fb')}\n"
            f"alter @iinj_fb[acmag]=0\nalter @iinj_ref[acmag]=1\n"
            f"{sweep}\n{side_lines('ref')}")

# ----------------------------------------------------------------------------
#  Unit alone
# ----------------------------------------------------------------------------


def unit_size(text, instance=UNIT):
    """w, l and ng of one instance, the feedback pair's first unit unless named, as
    the netlist writes them."""
    units = [line.split() for line in operating.joined_lines(text) if line.split()[:1] == [instance]]
    if len(units) != 1:
        raise SolveError(f"the netlist holds {len(units)} instances {instance}, not one")
    words = units[0]
    if len(words) < 6 or words[5].lower() != "sg13_hv_pmos":
        raise SolveError(f"{instance} is no sg13_hv_pmos: {' '.join(words)}")
    size = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    for name in ("w", "l", "ng"):
        if not SIZE.fullmatch(size.get(name, "")):
            raise SolveError(f"{instance} gives no plain {name}: {' '.join(words)}")
    return {name: size[name] for name in ("w", "l", "ng")}


def operating_point(nodes):
    """VREF and the source-gate voltages in V of the pair units and the replica, from step A."""
    wanted = ("v(vref)", "v(xdut.mn)", "v(xdut.gpr)", "v(xdut.xbias.grep)")
    if missing := [name for name in wanted if name not in nodes]:
        raise SolveError(f"step A gave no {', '.join(missing)}")
    return {
        "vref":        nodes["v(vref)"],
        "vsg_pr":      nodes["v(xdut.mn)"] - nodes["v(xdut.gpr)"],
        "vsg_replica": nodes["v(vref)"] - nodes["v(xdut.xbias.grep)"],
    }


def unit_deck(corner, size, switch, point):
    """One unit with its RST switch across it, off with its gate on VDD, both
    with source and well on VREF, the unit's gate at the pair's V_SG and the
    drain at VREF with 1 V AC.

    In the amplifier the well follows the middle node, so the switch's
    diffusion on the outer node conducts across the unit as it does here."""
    gate = point["vref"] - point["vsg_pr"]
    return (f"* pseudo_r, one pseudo-resistor unit and its switch alone\n{corner.header}\n"
            f"Vsource  source  0       {point['vref']:.12g}\n"
            f"Vdrain   drain   source  0  ac 1\n"
            f"Vgate    gate    0       {gate:.12g}\n"
            f"Voff     off     0       {corner.vdd:.12g}\n"
            f"Xunit    drain   gate    source  source  sg13_hv_pmos "
            f"w={size['w']} l={size['l']} ng={size['ng']} m=1\n"
            f"Xswitch  drain   off     source  source  sg13_hv_pmos "
            f"w={switch['w']} l={switch['l']} ng={switch['ng']} m=1\n"
            f".control\noption abstol={operating.ABSTOL:g} gmin={operating.GMIN:g}\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let unit_g = -real(i(vdrain))\n"
            f"print unit_g\n.endc\n.end\n")

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------


def read(text, names, where):
    """The named figures of a log, each printed once as a finite number."""
    found = {}
    for name, value in operating.FIGURE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise SolveError(f"{where} prints {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise SolveError(f"{where}: {name} reads {value!r}, which is no number") from None
        if not math.isfinite(number):
            raise SolveError(f"{where}: {name} reads {value!r}, which is no finite number")
        found[name] = number
    if missing := [name for name in names if name not in found]:
        raise SolveError(f"{where} lacks {', '.join(missing)}")
    return found


def side_figures(values, side):
    """Resistance in Ohm of one side's pair, its error bound and its bypass, both shares of 1 A."""
    real, quadrature, pair = (values[f"{side}_{part}"] for part in ("re", "im", "pair"))
    if real <= 0 or pair <= 0:
        raise SolveError(f"the {side} pair reads {real:g} Ohm in phase at {pair:g} A, which is no resistance")

    # What the probes leave unaccounted is rounding at the driven net.
    # Capacitance across the pair puts Re Z at R / (1 + x^2) with
    # x = Im Z / Re Z, below a part in a billion at 1 uHz.
    rest, skew = values[f"{side}_rest"], (quadrature / real) ** 2
    bound = rest + skew
    if bound > BOUND_LIMIT:
        raise SolveError(f"the {side} side leaves {rest:.3g} of the test current unaccounted and reads "
                         f"{skew:.3g} in quadrature, more than {BOUND_LIMIT:g} together")

    # The OTA's gate and C_IN take this share of the test current, which
    # the pair's own probe leaves out. A reading of v / 1 A would be off by it.
    bypass = values[f"{side}_ota"] + values[f"{side}_cin"]
    return real, bound, bypass


def result(values, unit_g, point):
    """The printed figures from the amplifier's AC values and the unit's conductance in S."""
    if unit_g <= 0:
        raise SolveError(f"the unit alone conducts {unit_g:g} S, which is no resistance")
    r_fb, bound_fb, bypass_fb = side_figures(values, "fb")
    r_ref, bound_ref, bypass_ref = side_figures(values, "ref")
    unit = 1 / unit_g
    ratio = r_fb / (2 * unit)
    return {
        "r_tohm":         r_fb / TERA,
        "r_ref_tohm":     r_ref / TERA,
        "r_sides":        max(r_fb, r_ref) / min(r_fb, r_ref),
        "r_bound_ppm":    max(bound_fb, bound_ref) * 1e6,
        "r_bypass_ppm":   max(bypass_fb, bypass_ref) * 1e6,
        "r_unit_tohm":    unit / TERA,
        "r_vs_unit":      ratio,
        "hand_ok":        int(HAND_WINDOW[0] <= ratio <= HAND_WINDOW[1]),
        "vsg_pr_mv":      point["vsg_pr"] * 1e3,
        "vsg_replica_mv": point["vsg_replica"] * 1e3,
    }

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------


def measure(corner):
    folder = Path(corner.folder)
    text = corner.netlist.read_text()
    size, switch = unit_size(text), unit_size(text, SWITCH)
    netlist = folder / "amplifier_probed.spice"
    netlist.write_text(probed(text))
    probes = dataclasses.replace(corner, netlist=netlist)

    # amplifier in two steps
    nodes = operating.solve(probes, CIRCUIT, name="pseudo_r_op")
    point = operating_point(nodes)
    log = operating.analyse(probes, CIRCUIT, nodes, control(), name="pseudo_r")
    values = read(log, [f"{side}_{part}" for side in SIDES for part in PARTS], folder / "pseudo_r.log")

    # unit alone
    log = operating.run_deck(folder, "pseudo_r_unit", unit_deck(corner, size, switch, point))
    unit_g = read(log, ["unit_g"], folder / "pseudo_r_unit.log")["unit_g"]
    return result(values, unit_g, point)


def main():
    try:
        figures = measure(operating.Corner.from_environment())
    except (SolveError, OSError, subprocess.SubprocessError) as error:
        print(f"pseudo_r: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
