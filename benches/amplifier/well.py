# ============================================================================
#  well.py  --  well followers of the pseudo-resistor pairs
# ============================================================================
# Each follower drives its pair's n-well, loaded as in the amplifier by the
# pair tile's n-well diode and the pmos_hv_pr units that sit in that well.
# The OTA is there for its reference diode MNR, whose gate is the IREF pin
# of pr_well, and pr_bias for the gate of the pseudo-resistor units.
#
# The loop gain is taken with the loop closed, by injecting a voltage in
# series with MF2's gate and then a current into that gate (Middlebrook's
# double injection). Opening the loop at the gate through an inductor and a
# capacitor, as the ota bench does for its servo, takes MF2's gate off the
# well's load and reads the unity frequency about twice too high. That
# break is printed beside it.

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dc         # noqa: E402
import junctions  # noqa: E402
import operating  # noqa: E402
import ota        # noqa: E402

START_HZ    = 10.0
STOP_HZ     = 1e9
PER_DECADE  = 20
INDUCTOR    = 1e15              # H, the break's DC path
COUPLING    = 1e3               # F, the break's AC path
AGREE_V     = 1e-6              # loop decks against the follower's own solution
SENSE_DEG   = 90.0              # loop phase at START_HZ beyond which the feedback is positive
BAND_DEG    = 10.0              # farthest from -90 degrees that a gain-bandwidth is read
MISMATCH    = "sg13g2_moshv_mismatch.lib"

# The offsets are read to microvolts, so Newton must settle to a part in a
# million of 1.65 V. At reltol=1e-7 the op from step A's nodesets fell into
# gmin stepping at tt.
TIGHT       = "option reltol=1e-6 vntol=1e-9"

PORTS       = ("MP", "MN", "IREF", "WP", "WN", "VDD", "VSS")
SIDES       = {"P": ("MP", "WP"), "N": ("MN", "WN")}
HAND_SIDE   = "P"
GATES       = {"GPR": "gpr", "RSTB": "vdd"}        # load unit gates, RST low
DIODE_PARTS = ("douter", "douteredge0", "doutcapcorner", "doutcaparea")
PMOS        = "nsg13_hv_pmos"
NMOS        = "nsg13_hv_nmos"


class BenchError(Exception):
    """A netlist, log or raw file from which no figure follows."""


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def subckt_lines(text, name):
    """The lines of one .subckt, .subckt and .ends included, continuations joined."""
    lines = operating.joined_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] and
              line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} .subckt {name}, not one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:index + 1]
        if words and words[0].lower() == ".subckt":
            break
    raise BenchError(f".subckt {name} has no .ends")


def loop_copy(text):
    """The bench's copy of pr_well, pr_well_loop, with the gate of each MF2 on a pin
    of its own, GP or GN, after WP and WN."""
    lines = subckt_lines(text, "pr_well")
    ports = tuple(word.upper() for word in lines[0].split()[2:])
    if ports != PORTS:
        raise BenchError(f"pr_well has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    copy = [".subckt pr_well_loop MP MN IREF WP WN GP GN VDD VSS"]
    moved = {side: 0 for side in SIDES}
    for line in lines[1:]:
        words = line.split()
        for side, (_, well) in SIDES.items():
            if words and words[0].upper() == f"XMF{side}2":
                if len(words) < 5 or words[1].upper() != well or words[2].upper() != well:
                    raise BenchError(f"MF{side}2 is not a diode on {well}: {line}")
                words[2] = f"G{side}"
                line = " ".join(words)
                moved[side] += 1
        copy.append(line)
    for side, count in moved.items():
        if count != 1:
            raise BenchError(f"pr_well holds {count} instances XMF{side}2, not one")
    return "\n".join(copy) + "\n"


def well_units(text):
    """The amplifier's hv units in each well, as {well: [devices]}."""
    devices = junctions.subckt_devices(text, "amplifier")
    units = {}
    for _, well in SIDES.values():
        units[well] = [device for device in devices if device.nets[3] == well]
        if not units[well]:
            raise BenchError(f"no unit of the amplifier sits in {well}")
        for device in units[well]:
            if device.nets[1] not in GATES:
                raise BenchError(f"{device.name} in {well} has its gate on {device.nets[1]}, "
                                 f"which the bench does not drive")
    return units


def load_lines(units):
    """Each well's n-well diode and its units, drains and sources on the middle node."""
    lines = []
    for well, devices in units.items():
        net = well.lower()
        lines.append(f"xdiode_{net}  {net}  0  {dc.WELL_DIODE} ab={dc.WELL_AREA:.6e} pb={dc.WELL_PERIM:.6e}")
        for device in devices:
            lines.append(f"xload_{device.name.lower()}  vref  {GATES[device.nets[1]]}  vref  {net}  {device.model} "
                         f"w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m:g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Bench circuits
# ----------------------------------------------------------------------------
# The followers take their own supply source, so that its current is theirs
# alone. MP and MN sit on VREF.

SUPPLIES = f"""\
Vdd    vdd   0     {{vdd}}
Vwell  vddw  0     {{vdd}}
Vref   vref  0     {{vdd/2}}
Iref   vdd   iref  {dc.IREF:g}
xota   vref  vref  out  vref  iref  vdd  0  ota
xbias  vref  iref  gpr  vdd   0     pr_bias
"""

FOLLOWER  = "xwell  vref  vref  iref  wp  wn  vddw  0  pr_well\n"
LOOP      = "xwell  vref  vref  iref  wp  wn  gp  gn  vddw  0  pr_well_loop\n"
INJECTION = """\
Vinj_p  gp  wp  dc 0  ac 0
Iinj_p  0   gp  dc 0  ac 0
Vinj_n  gn  wn  dc 0  ac 0
Iinj_n  0   gn  dc 0  ac 0
"""
BREAK = f"""\
Lbreak_p  wp       gp       {INDUCTOR:g}
Cbreak_p  gp       drive_p  {COUPLING:g}
Vbreak_p  drive_p  0        dc 0  ac 0
Lbreak_n  wn       gn       {INDUCTOR:g}
Cbreak_n  gn       drive_n  {COUPLING:g}
Vbreak_n  drive_n  0        dc 0  ac 0
"""


def circuits(text):
    """The follower's circuit, and the loop circuits with the copy of pr_well."""
    loads = load_lines(well_units(text))
    copy = loop_copy(text)
    return {
        "follower":  SUPPLIES + FOLLOWER + loads,
        "injection": copy + SUPPLIES + LOOP + INJECTION + loads,
        "break":     copy + SUPPLIES + LOOP + BREAK + loads,
    }


# ----------------------------------------------------------------------------
#  Operating-point quantities
# ----------------------------------------------------------------------------


def instance(device, model):
    return f"@n.xwell.{device.lower()}.{model}"


def hand_devices(side=HAND_SIDE):
    """(name, model, quantities) of the devices whose operating point the hand figures read."""
    mf = [(f"xmf{side.lower()}{index}", PMOS) for index in (1, 2)]
    ml = [(f"xml{side.lower()}{index}{unit}", NMOS) for index in (1, 2) for unit in "abcd"]
    wanted = [(name, model, ("gm", "gds")) for name, model in mf]
    wanted += [(name, model, ("gm", "gmb", "gds")) for name, model in ml]
    wanted.append((mf[1][0], PMOS, ("cgg", "cgd", "cdg", "cdd", "cgsol", "cjd")))
    wanted.append((ml[4][0], NMOS, ("cdd", "cgdol", "cjd")))
    return wanted


def op_prints(units, side=HAND_SIDE):
    """print lines of every quantity that the hand figures read."""
    well = SIDES[side][1].lower()
    lines = [f"print v(xwell.d{side.lower()})", f"print v({well})"]
    for name, model, quantities in hand_devices(side):
        lines += [f"print {instance(name, model)}[{quantity}]" for quantity in quantities]
    for device in units[SIDES[side][1]]:
        lines += [f"print @n.xload_{device.name.lower()}.{PMOS}[{quantity}]" for quantity in ("cbb", "cjs", "cjd")]
    lines += [f"print @d.xdiode_{well}.{part}[cd]" for part in DIODE_PARTS]
    return "\n".join(lines)


def value(found, name, log):
    name = name.lower()
    if name not in found:
        raise BenchError(f"{log} lacks {name}: the deck did not print it")
    number = found[name]
    if not math.isfinite(number):
        raise BenchError(f"{log}: {name} reads {number}, which is not a finite number")
    return number


# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------


def stack_gains(units):
    """dI/dV of each unit's gate in a series stack whose drain and source ends are held,
    units drain end first, each (gm, gmb, gds)."""
    order = list(reversed(units))
    gains = []
    for driven in range(len(order)):
        def top(current):
            volts = 0.0
            for index, (gm, gmb, gds) in enumerate(order):
                drive = 1.0 if index == driven else 0.0
                volts = (current - gm * drive + (gm + gmb + gds) * volts) / gds
            return volts
        at_zero, at_one = top(0.0), top(1.0)
        gains.append(-at_zero / (at_one - at_zero))
    return list(reversed(gains))


def pair_gm(first, second):
    """Transconductance of a pair into a mirror at a fixed tail current, from both devices' gm."""
    return 2 * first * second / (first + second)


@dataclass
class Point:
    """Operating point of one follower, from the log of its op."""
    gm_f:    tuple              # MF1, MF2
    gds_f:   tuple
    diode:   list               # ML1 units, drain end first, each (gm, gmb, gds)
    mirror:  list               # ML2 units
    drain:   float              # V, MF1's drain
    well:    float              # V
    load_f:  float              # F, at the well
    parts:   dict               # F, each share of load_f

    @classmethod
    def from_log(cls, found, log, units, side=HAND_SIDE):
        def quantity(name, model, what):
            return value(found, f"{instance(name, model)}[{what}]", log)

        lower, well = side.lower(), SIDES[side][1]
        mf = [f"xmf{lower}{index}" for index in (1, 2)]
        ml = {index: [f"xml{lower}{index}{unit}" for unit in "abcd"] for index in (1, 2)}
        stack = {index: [tuple(quantity(name, NMOS, what) for what in ("gm", "gmb", "gds")) for name in names]
                 for index, names in ml.items()}

        # MF2's gate and drain are both the well, so its capacitance there runs
        # to its source and well, the tail node. Below the tail node's own pole
        # the tail current holds that node halfway between the two gates.
        c = {what: quantity(mf[1], PMOS, what) for what in ("cgg", "cgd", "cdg", "cdd", "cgsol", "cjd")}
        parts = {"mf2": (c["cgg"] - c["cgd"] - c["cdg"] + c["cdd"] + c["cgsol"] + c["cjd"]) / 2,
                 "ml2": sum(quantity(ml[2][0], NMOS, what) for what in ("cdd", "cgdol", "cjd"))}
        parts["units"] = sum(value(found, f"@n.xload_{device.name.lower()}.{PMOS}[{what}]", log)
                             for device in units[well] for what in ("cbb", "cjs", "cjd"))
        parts["diode"] = sum(value(found, f"@d.xdiode_{well.lower()}.{part}[cd]", log) for part in DIODE_PARTS)
        return cls(gm_f=tuple(quantity(name, PMOS, "gm") for name in mf),
                   gds_f=tuple(quantity(name, PMOS, "gds") for name in mf),
                   diode=stack[1], mirror=stack[2],
                   drain=value(found, f"v(xwell.d{lower})", log), well=value(found, f"v({well.lower()})", log),
                   load_f=sum(parts.values()), parts=parts)

    @property
    def gm(self):
        return pair_gm(*self.gm_f)


def hand_offset(point):
    """Systematic offset in V, well less middle node, from the drain voltages that the
    two sides of the follower do not share.

    MF1 and ML1 see the diode voltage of ML1 where MF2 and ML2 see the well,
    so the output conductances of the pair and of the mirror carry their
    difference, which the pair's gm must balance."""
    def conductance(units):
        return 1 / ota.series_resistance([(gm + gmb, gds) for gm, gmb, gds in units])

    mirror = (conductance(point.diode) + conductance(point.mirror)) / 2
    pair = sum(point.gds_f) / 2
    return -(mirror + pair) * (point.well - point.drain) / point.gm


def hand_bandwidth_hz(point):
    """Gain-bandwidth of the loop, gm over the capacitance at the well."""
    return point.gm / (2 * math.pi * point.load_f)


def mismatch_params(header):
    """Pelgrom coefficients of threshold in V um of both hv devices, from the kit's mismatch file."""
    corners, _ = junctions.corner_section(header)
    path = corners.parent / MISMATCH
    if not path.exists():
        raise BenchError(f"{path} does not exist, so no hand spread can be made")
    found = {name.lower(): raw for name, raw in junctions.PARAM.findall(path.read_text())}
    params = {}
    for model in ("pmos", "nmos"):
        key = f"sg13g2_hv_{model}_delvto_mm"
        if key not in found:
            raise BenchError(f"{path} sets no {key}")
        try:
            params[model] = float(found[key])
        except ValueError:
            raise BenchError(f"{path}: {key} = {found[key]} is not a number") from None
    return params


def area(device):
    return device.m * device.w * device.l


def hand_sigma(point, devices, params, side=HAND_SIDE):
    """Standard deviation in V of the follower's offset from threshold mismatch alone.

    Each instance draws one threshold of sigma A / sqrt(m W L), as the kit's
    subcircuits do. A unit of ML1 moves the diode voltage and so the current
    of ML2 in the ratio of the two stacks' gm."""
    size = {device.name.upper(): device for device in devices}
    names = [f"XMF{side}1", f"XMF{side}2"] + [f"XML{side}{index}{unit}" for index in (1, 2) for unit in "abcd"]
    if missing := [name for name in names if name.upper() not in size]:
        raise BenchError(f"pr_well lacks {', '.join(missing)}")

    def sigma(name, model):
        return params[model] / math.sqrt(area(size[name.upper()]) * 1e12)

    pair = sum(sigma(f"XMF{side}{index}", "pmos") ** 2 for index in (1, 2))
    diode, mirror = stack_gains(point.diode), stack_gains(point.mirror)
    ratio = sum(mirror) / sum(diode)
    currents = sum((gain * ratio * sigma(f"XML{side}1{unit}", "nmos")) ** 2 for gain, unit in zip(diode, "abcd"))
    currents += sum((gain * sigma(f"XML{side}2{unit}", "nmos")) ** 2 for gain, unit in zip(mirror, "abcd"))
    return math.sqrt(pair + currents / point.gm ** 2)


# ----------------------------------------------------------------------------
#  Loop gain
# ----------------------------------------------------------------------------


def read_complex(path):
    """Variable names and the rows of complex numbers of an ASCII raw file of an AC run."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist: the deck wrote no AC result")
    try:
        return operating.raw_table(path, "complex")
    except operating.SolveError as reason:
        raise BenchError(str(reason)) from None


def columns(path, wanted):
    """Frequencies in Hz and the named columns of an AC raw file."""
    names, rows = read_complex(path)
    if names[0] != "frequency":
        raise BenchError(f"{path}: the first variable is {names[0]}, not frequency")
    if missing := [name for name in wanted if name not in names]:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    frequencies = [row[0].real for row in rows]
    return frequencies, {name: [row[names.index(name)] for row in rows] for name in wanted}


def middlebrook(voltage, current):
    """Loop gain from the voltage and current injection ratios at one point of the loop."""
    return [(tv * ti - 1) / (tv + ti + 2) for tv, ti in zip(voltage, current)]


def unwrapped(loop):
    """Phase in degrees of each point, continuous from the first."""
    phases = [math.degrees(math.atan2(loop[0].imag, loop[0].real))]
    for earlier, later in zip(loop, loop[1:]):
        phases.append(phases[-1] + math.degrees(math.atan2((later / earlier).imag, (later / earlier).real)))
    return phases


def unity(frequencies, loop):
    """Loop gain at the first frequency in dB, unity frequency in Hz and phase margin in
    degrees, at the first fall of the magnitude through 1."""
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise BenchError(f"{len(frequencies)} frequencies and {len(loop)} loop gains make no sweep")
    if any(not (math.isfinite(value.real) and math.isfinite(value.imag)) for value in loop):
        raise BenchError("the loop gain holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise BenchError("the frequencies do not rise from above 0 Hz")
    magnitudes, phases = [abs(value) for value in loop], unwrapped(loop)
    if not magnitudes[0] > 1:
        raise BenchError(f"the loop gain is {magnitudes[0]:.4g} at {frequencies[0]:g} Hz, not above 1")
    if abs(phases[0]) > SENSE_DEG:
        raise BenchError(f"the loop gain's phase is {phases[0]:.1f} degrees at {frequencies[0]:g} Hz, "
                         "so the feedback is positive")

    # first fall through 1, log magnitude linear in log frequency
    for index in range(len(loop) - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            x0, x1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
            y0, y1 = math.log(magnitudes[index]), math.log(magnitudes[index + 1])
            share = y0 / (y0 - y1)
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return 20 * math.log10(magnitudes[0]), math.exp(x0 + share * (x1 - x0)), 180 + phase
    raise BenchError(f"the loop gain stays at or above 1 up to {frequencies[-1]:g} Hz, the end of the sweep")


def bandwidth(frequencies, loop):
    """|T| f in Hz at the point whose phase lies nearest -90 degrees, where the loop
    falls at 20 dB a decade. The first one wins a tie."""
    if len(frequencies) != len(loop) or not loop:
        raise BenchError(f"{len(frequencies)} frequencies and {len(loop)} loop gains make no sweep")
    phases = unwrapped(loop)
    index = min(range(len(loop)), key=lambda place: abs(phases[place] + 90))
    if abs(phases[index] + 90) > BAND_DEG:
        raise BenchError(f"the loop's phase comes no nearer -90 degrees than {phases[index]:.1f}, "
                         "so it has no range of one pole")
    return abs(loop[index]) * frequencies[index]


def worst(values):
    """Name and value of the largest magnitude. The first one wins a tie."""
    if not values:
        raise BenchError("no value to pick the worst of")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def least(values):
    """Name and value of the least. The first one wins a tie."""
    if not values:
        raise BenchError("no value to pick the least of")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------


def sweep():
    return f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"


def follower_control(units):
    return "\n".join([TIGHT, "op",
                      "let wp_offset = v(wp) - v(vref)", "let wn_offset = v(wn) - v(vref)",
                      "let idd_well = -i(vwell)", "print wp_offset wn_offset idd_well", op_prints(units)])


def raw_name(kind, side):
    return f"well_{kind}{side.lower()}.raw"


def injection_control():
    lines = [TIGHT, "op", "let wp_loop = v(wp) - v(vref)", "let wn_loop = v(wn) - v(vref)",
             "print wp_loop wn_loop", "set filetype=ascii"]
    for side in SIDES:
        well, gate, source = side.lower(), f"g{side.lower()}", f"vinj_{side.lower()}"
        for kind, element in (("v", source), ("i", f"iinj_{side.lower()}")):
            lines += [f"alter {element} acmag=1", sweep(),
                      f"write {raw_name(kind, side)} v(w{well}) v({gate}) i({source})", f"alter {element} acmag=0"]
    return "\n".join(lines)


def break_control():
    lines = [TIGHT, "op", "let wp_break = v(wp) - v(vref)", "let wn_break = v(wn) - v(vref)",
             "print wp_break wn_break", "set filetype=ascii"]
    for side in SIDES:
        lower = side.lower()
        lines += [f"alter vbreak_{lower} acmag=1", sweep(),
                  f"write {raw_name('b', side)} v(w{lower}) v(g{lower})", f"alter vbreak_{lower} acmag=0"]
    return "\n".join(lines)


def agree(found, offsets, suffix, log):
    """The loop deck's wells against the follower's own solution."""
    for side, (_, well) in SIDES.items():
        moved = value(found, f"{well.lower()}_{suffix}", log) - offsets[side]
        if abs(moved) > AGREE_V:
            raise BenchError(f"{log}: {well} lies {moved * 1e6:+.3f} uV from the follower's own solution, "
                             f"more than {AGREE_V * 1e6:g} uV")


def loop_decks(corner, decks, nodes, offsets):
    """Loop gain of each side by double injection, and through the break."""
    folder = Path(corner.folder)
    for kind in ("v", "i", "b"):
        for side in SIDES:
            (folder / raw_name(kind, side)).unlink(missing_ok=True)
    looped = dict(nodes) | {"v(gp)": nodes["v(wp)"], "v(gn)": nodes["v(wn)"]}
    netlist = corner.netlist.resolve()

    # double injection
    log = operating.from_nodesets(corner, "well_loop", "loop gain by injection", netlist, decks["injection"],
                                  looped, injection_control())
    agree(operating.figures(log), offsets, "loop", folder / "well_loop.log")
    injected = {}
    for side in SIDES:
        lower = side.lower()
        wanted = (f"v(w{lower})", f"v(g{lower})", f"i(vinj_{lower})")
        frequencies, by_voltage = columns(folder / raw_name("v", side), wanted)
        again, by_current = columns(folder / raw_name("i", side), wanted)
        if again != frequencies:
            raise BenchError(f"the two injections of side {side} ran at different frequencies")
        voltage = [-well / gate for well, gate in zip(by_voltage[wanted[0]], by_voltage[wanted[1]])]
        current = [branch / (1 - branch) for branch in by_current[wanted[2]]]
        loop = middlebrook(voltage, current)
        injected[side] = (*unity(frequencies, loop), bandwidth(frequencies, loop))

    # break at the gate
    log = operating.from_nodesets(corner, "well_break", "loop gain through the break", netlist, decks["break"],
                                  looped, break_control())
    agree(operating.figures(log), offsets, "break", folder / "well_break.log")
    broken = {}
    for side in SIDES:
        lower = side.lower()
        frequencies, data = columns(folder / raw_name("b", side), (f"v(w{lower})", f"v(g{lower})"))
        broken[side] = unity(frequencies, [-well / gate for well, gate in zip(data[f"v(w{lower})"],
                                                                                data[f"v(g{lower})"])])
    return injected, broken


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------


def measure(corner):
    """Every figure of the bench at one corner, as (name, value) and comment lines."""
    text = corner.netlist.read_text()
    decks, units = circuits(text), well_units(text)
    devices = junctions.subckt_devices(text, "pr_well")
    params = mismatch_params(corner.header)

    # follower's own solution
    nodes = operating.solve(corner, decks["follower"], name="well_a")
    log = operating.analyse(corner, decks["follower"], nodes, follower_control(units), name="well_op")
    found, where = operating.figures(log), Path(corner.folder) / "well_op.log"
    offsets = {side: value(found, f"{well.lower()}_offset", where) for side, (_, well) in SIDES.items()}
    idd = value(found, "idd_well", where)
    point = Point.from_log(found, where, units)

    injected, broken = loop_decks(corner, decks, nodes, offsets)

    # figures
    side, offset = worst(offsets)
    margins = {name: result[2] for name, result in injected.items()}
    _, margin = least(margins)
    hand, band_hand = hand_offset(point), hand_bandwidth_hz(point)
    figures = [(f"w{name.lower()}_offset_mv", offsets[name] * 1e3) for name in SIDES]
    figures += [("offset_worst_mv", offset * 1e3), ("idd_well_ua", idd * 1e6)]
    for name, (gain, frequency, phase, band) in injected.items():
        figures += [(f"loop_{name.lower()}_db", gain), (f"fu_{name.lower()}_khz", frequency / 1e3),
                    (f"pm_{name.lower()}_deg", phase), (f"gbw_{name.lower()}_khz", band / 1e3)]
    figures.append(("pm_min_deg", margin))
    for name, (_, frequency, phase) in broken.items():
        figures += [(f"fu_break_{name.lower()}_khz", frequency / 1e3), (f"pm_break_{name.lower()}_deg", phase)]
    figures += [("offset_hand_mv", hand * 1e3), ("offset_vs_hand", offsets[HAND_SIDE] / hand),
                ("load_ff", point.load_f * 1e15), ("gbw_hand_khz", band_hand / 1e3),
                ("gbw_vs_hand", injected[HAND_SIDE][3] / band_hand),
                ("sigma_hand_mv", hand_sigma(point, devices, params) * 1e3)]
    comments = [f"worse offset on side {side}",
                f"hand side {HAND_SIDE}, gm {point.gm * 1e6:.4f} uS, " +
                ", ".join(f"{part} {farads * 1e15:.2f} fF" for part, farads in point.parts.items())]
    return figures, comments


def main():
    try:
        corner = operating.Corner.from_environment()
        figures, comments = measure(corner)
    except (operating.SolveError, junctions.JunctionError, BenchError, OSError) as error:
        print(f"well: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"* {line}")
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
