# ============================================================================
#  ota.py  --  open-loop gain, saturation margins and swing of the OTA
# ============================================================================
# The OTA is never closed into a follower here, because a follower holds its
# output wherever the gain lets it and hides the swing limit. A DC servo sets
# the output instead. An ideal VCVS drives XN to VREF + (V(OUT) - target)
# through an inductor of 1e15 H, and a capacitor of 1e3 F from XN to an AC
# source on VREF carries the drive, so that the servo is closed in DC and
# open in AC. XP sits on VREF, and both inputs stay within microvolts of it.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import operating  # noqa: E402
from operating import SolveError  # noqa: E402

FLOOR_DB    = 80.0          # least incremental gain inside the swing
STEP_V      = 0.01          # spacing of the output targets
RAIL_V      = 0.3           # the target sweep stops this far from each rail
FREQUENCY   = 1e-3          # Hz, below the OTA's pole with the load
SPAN        = 10            # targets solved from one point's nodesets
AGREE_V     = 1e-4          # step B against step A, at OUT and XN
LOAD        = "5p"
IREF        = "250n"

# Newton stops once no node moves by more than reltol of its voltage plus
# vntol. The default 1e-3 leaves XN about 0.6 mV off at a point solved from
# its neighbour's nodesets, where the true offset is a few microvolts.
TIGHT       = "option reltol=1e-7 vntol=1e-10"

# ----------------------------------------------------------------------------
#  Devices whose saturation margin is printed
# ----------------------------------------------------------------------------
# (name, unit at the drain end, kit model). A stack of units with one gate
# saturates at its drain end only, and its inner units run in triode by
# design, so a stack's margin is that of its drain-end unit. Diode-connected
# units are saturated by construction and are left out.

PMOS = "nsg13_hv_pmos"
NMOS = "nsg13_hv_nmos"

MARGINS = (
    # signal path
    ("MT",   "xmt",   PMOS),
    ("MTC",  "xmtc",  PMOS),
    ("M1",   "xm1",   PMOS),
    ("M2",   "xm2",   PMOS),
    ("MC1",  "xmc1",  PMOS),
    ("MC2",  "xmc2",  PMOS),
    ("MNC1", "xmnc1", NMOS),
    ("MNC2", "xmnc2", NMOS),
    ("MN1",  "xmn1a", NMOS),
    ("MN2",  "xmn2a", NMOS),

    # bias current sources and the replica input unit
    ("MS1",  "xms1a", NMOS),
    ("MS2",  "xms2a", NMOS),
    ("MS3",  "xms3a", NMOS),
    ("MB1",  "xmb1d", PMOS),
    ("MB2",  "xmb2d", PMOS),
    ("MB4",  "xmb4d", PMOS),
    ("MB5",  "xmb5d", PMOS),
    ("MB8",  "xmb8d", PMOS),
    ("MB9",  "xmb9d", PMOS),
    ("MB10", "xmb10", PMOS),
)

# units of the load stacks, drain end first, printed unit by unit
LOAD_STACKS = ("xmn1a", "xmn1b", "xmn1c", "xmn1d", "xmn2a", "xmn2b", "xmn2c", "xmn2d")

# output branch of the gain estimate
OUTPUT_SIDE = {"pair": ("xm2", PMOS), "cascode": ("xmc2", PMOS), "ncascode": ("xmnc2", NMOS)}
OUTPUT_STACK = ("xmn2a", "xmn2b", "xmn2c", "xmn2d")


class BenchError(Exception):
    """A log that lacks a figure, or points from which no figure follows."""


# ----------------------------------------------------------------------------
#  Bench circuit
# ----------------------------------------------------------------------------


def bench_circuit(vdd, target):
    """The OTA with its servo, output aimed at VREF + target."""
    return (f"Vdd vdd 0 {vdd:.6g}\n"
            f"Vref vref 0 {vdd / 2:.6g}\n"
            f"Iref vdd iref {IREF}\n"
            f"Vset tgt vref dc {target:.6g}\n"
            f"Eservo srv vref out tgt 1\n"
            f"Lservo srv xn 1e15\n"
            f"Cdrive xn drv 1e3\n"
            f"Vac drv vref dc 0 ac 1\n"
            f"Cload out 0 {LOAD}\n"
            f"xdut vref xn out vref iref vdd 0 ota\n")

# ----------------------------------------------------------------------------
#  Figures from the logs
# ----------------------------------------------------------------------------


def instance(unit, model):
    return f"@n.xdut.{unit}.{model}"


def value(found, name, log):
    if name not in found:
        raise BenchError(f"{log} lacks {name}: the deck did not print it")
    number = found[name]
    if not math.isfinite(number):
        raise BenchError(f"{log}: {name} reads {number}, which is not a finite number")
    return number


def margins_mv(found, log):
    """V_DS less the model's vdss of each device in MARGINS, in mV, in table order."""
    margins = {}
    for name, unit, model in MARGINS:
        vds = value(found, f"{instance(unit, model)}[vds]", log)
        vdss = value(found, f"{instance(unit, model)}[vdss]", log)
        margins[name] = (vds - vdss) * 1e3
    return margins


def worst(margins):
    """1-based index and name of the least margin; the first one wins a tie."""
    if not margins:
        raise BenchError("no margin to pick the worst of")
    names = list(margins)
    index = min(range(len(names)), key=lambda place: margins[names[place]])
    return index + 1, names[index]


def series_resistance(units):
    """Output resistance of units in series, drain end first, each (gm + gmb, gds)."""
    resistance = 0.0
    for gm, gds in reversed(units):
        ro = 1 / gds
        resistance = ro + resistance + gm * ro * resistance
    return resistance


def gain_estimate_db(found, log):
    """gm of the output-side pair device times the output resistance of both cascodes."""
    def small(unit, model, body=True):
        gm = value(found, f"{instance(unit, model)}[gm]", log)
        gmb = value(found, f"{instance(unit, model)}[gmb]", log) if body else 0.0
        return gm + gmb, value(found, f"{instance(unit, model)}[gds]", log)

    # the PMOS cascode's well is on its source
    upper = series_resistance([small(*OUTPUT_SIDE["cascode"], body=False), small(*OUTPUT_SIDE["pair"])])
    lower = series_resistance([small(*OUTPUT_SIDE["ncascode"])] + [small(unit, NMOS) for unit in OUTPUT_STACK])
    gm = value(found, f"{instance(*OUTPUT_SIDE['pair'])}[gm]", log)
    return 20 * math.log10(gm * upper * lower / (upper + lower))


def edge(points, floor=FLOOR_DB):
    """Distance from VREF at which the gain falls through floor, in V.

    points are (output less VREF in V, gain in dB), the first at VREF and each
    further out than the last. Between the last point at or above floor and
    the first below it the gain is taken as linear in the output voltage."""
    if not points:
        raise BenchError("no gain point to find the swing from")
    for offset, gain in points:
        if not (math.isfinite(offset) and math.isfinite(gain)):
            raise BenchError(f"gain point ({offset}, {gain}) is not a pair of finite numbers")
    distances = [abs(offset) for offset, _ in points]
    if any(later <= earlier for earlier, later in zip(distances, distances[1:])):
        raise BenchError("gain points do not move outward from VREF one after the other")
    if len({math.copysign(1, offset) for offset, _ in points[1:]}) > 1:
        raise BenchError("gain points lie on both sides of VREF")
    if points[0][1] < floor:
        return 0.0

    # first fall through the floor
    for (x0, g0), (x1, g1) in zip(points, points[1:]):
        if g1 < floor:
            return abs(x0 + (floor - g0) * (x1 - x0) / (g1 - g0))
    raise BenchError(f"the gain stays at or above {floor:g} dB to {points[-1][0]:+.3f} V, the end of the sweep")

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------


def reference_point(corner, nodes):
    """Step B at OUT = VREF: device operating points, then the gain at FREQUENCY."""
    units = {(unit, model) for _, unit, model in MARGINS}
    units |= {(unit, NMOS) for unit in LOAD_STACKS} | set(OUTPUT_SIDE.values())
    prints = [f"print {instance(unit, model)}[{quantity}]"
              for unit, model in sorted(units) for quantity in ("vds", "vdss", "gm", "gmb", "gds")]
    control = "\n".join([TIGHT, "op", "print v(out)", "print v(xn)", "print v(vref)", *prints,
                         f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                         "let gain = vdb(out) - vdb(xn)", "print gain"])
    log = operating.analyse(corner, bench_circuit(corner.vdd, 0.0), nodes, control, name="ota_vref")
    return operating.figures(log), corner.folder / "ota_vref.log"


def gain_points(corner, points, name):
    """Step B of each (target, step A nodes), all from the nodesets of the first.

    Returns (output less VREF, gain, XN less VREF) for each point. A point
    whose OUT or XN lies more than AGREE_V from its step A value belongs to
    another solution, and the run fails."""
    lines = [TIGHT]
    for index, (target, _) in enumerate(points):
        lines += [f"alter vset dc = {target:.6g}", "op",
                  f"let out_{index} = v(out) - v(vref)", f"print out_{index}",
                  f"let xn_{index} = v(xn) - v(vref)", f"print xn_{index}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let gain_{index} = vdb(out) - vdb(xn)", f"print gain_{index}"]
    first, nodes = points[0]
    log = operating.analyse(corner, bench_circuit(corner.vdd, first), nodes, "\n".join(lines), name=name)
    found, path = operating.figures(log), corner.folder / f"{name}.log"

    # same solution as step A
    results = []
    for index, (target, nodes) in enumerate(points):
        out, xn = value(found, f"out_{index}", path), value(found, f"xn_{index}", path)
        for label, solved, node in (("OUT", out, "v(out)"), ("XN", xn, "v(xn)")):
            if node not in nodes or "v(vref)" not in nodes:
                raise BenchError(f"step A at target {target:+.3f} V holds no {node}")
            if abs(solved - (nodes[node] - nodes["v(vref)"])) > AGREE_V:
                raise BenchError(f"{path}: {label} at target {target:+.3f} V lies {solved * 1e3:+.4f} mV from "
                                 f"VREF, step A had {(nodes[node] - nodes['v(vref)']) * 1e3:+.4f} mV")
        results.append((out, value(found, f"gain_{index}", path), xn))
    return results


def scan(corner, start, swept, name):
    """Gain points outward from VREF, SPAN at a time, until one falls below FLOOR_DB."""
    found = [start]
    for first in range(0, len(swept), SPAN):
        found += gain_points(corner, swept[first:first + SPAN], f"{name}{first // SPAN + 1}")
        if any(gain < FLOOR_DB for _, gain, _ in found):
            break
    return found


def measure(corner):
    """Every figure of the bench at one corner, as (name, value) and comment lines."""
    start = operating.solve(corner, bench_circuit(corner.vdd, 0.0), name="ota_a")
    found, log = reference_point(corner, start)

    # operating point at VREF
    vref = value(found, "v(vref)", log)
    out, offset = value(found, "v(out)", log) - vref, value(found, "v(xn)", log) - vref
    margins = margins_mv(found, log)
    index, name = worst(margins)
    a0 = value(found, "gain", log)
    figures = [("a0_db", a0), ("a0_estimate_db", gain_estimate_db(found, log)),
               ("xn_offset_uv", offset * 1e6)]
    figures += [(f"margin_{device.lower()}_mv", margin) for device, margin in margins.items()]
    figures += [("margin_min_mv", margins[name]), ("margin_worst", index)]
    comments = [f"margin index {place} = {device}" for place, device in enumerate(margins, 1)]
    for unit in LOAD_STACKS:
        vds = value(found, f"{instance(unit, NMOS)}[vds]", log)
        vdss = value(found, f"{instance(unit, NMOS)}[vdss]", log)
        comments.append(f"load unit {unit[1:].upper()}: V_DS {vds * 1e3:.1f} mV, vdss {vdss * 1e3:.1f} mV")

    # swing each way
    reach = math.floor((corner.vdd / 2 - RAIL_V) / STEP_V + 1e-9) * STEP_V
    for direction, sign in (("up", 1), ("down", -1)):
        if a0 < FLOOR_DB:
            figures.append((f"swing_{direction}_v", 0.0))
            continue
        swept = operating.sweep(corner, bench_circuit(corner.vdd, 0.0), start, "vset",
                                sign * reach, sign * STEP_V, name=f"ota_{direction}")
        points = scan(corner, (out, a0, offset), swept[1:], f"ota_{direction}")
        swing = edge([(point, gain) for point, gain, _ in points])
        inside = max(abs(xn) for point, _, xn in points if abs(point) <= swing)
        figures += [(f"swing_{direction}_v", swing), (f"xn_offset_{direction}_uv", inside * 1e6)]
        comments.append(f"swing {direction}: {len(points)} points")
    return figures, comments


def main():
    try:
        corner = operating.Corner.from_environment()
        figures, comments = measure(corner)
    except (SolveError, BenchError, OSError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"* {line}")
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
