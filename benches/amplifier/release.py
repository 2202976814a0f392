# ============================================================================
#  release.py  --  long transient after RST falls, against the dc budget
# ============================================================================
# Outside CI, through make amplifier-release. No aid holds any node here, so
# the end of the run is the state that RST leaves as far as the models go,
# and the dc bench's budget of that state is printed beside it.

import argparse
import os
import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import dc         # noqa: E402
import operating  # noqa: E402

LIMITS   = ROOT / "signoff" / "amplifier.limits.toml"
CROSSED  = HERE / "methods.toml"
KIT      = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
EDGE     = 1e-3                 # s, RST falls
FALL     = 0.1e-3               # s
PIECES   = 100                  # straight pieces of the fall
STOP     = 3000.0               # s, some 25 R C at slow_hot
MAX_STEP = 2.0                  # s
GMIN     = 1e-21                # S, beside each diode of the wells
SAMPLES  = (0.9e-3, 10e-3, 1.0, 10.0, 100.0, 300.0, 1000.0, 2000.0, 2500.0, STOP)
SAVED    = ("v(xdut.xp)", "v(xdut.xn)", "v(xdut.mp)", "v(xdut.mn)", "v(out)", "v(vref)")

# RST high from the start, then low
RELEASE = f"""\
Vdd   vdd  0    {{vdd}}
Vss   vss  0    0
Vref  vref 0    {{vdd/2}}
Iref  vdd  iref {dc.IREF:g}
Vinp  inp  0    {{vdd/2}}
Vinn  inn  0    {{vdd/2}}
Cload out  0    5p
xdut  inp inn out vref iref rst vdd vss amplifier
"""
HELD    = "Vrst  rst  0    {vdd}\n"
# Each corner of the fall is a breakpoint, which holds ngspice's step short
# while the switches let go of the middle nodes. With the fall in one piece
# or in 20 the step grew across the edge and collapsed to picoseconds at tt
# and slow_hot.
FALLING = "Vrst  rst  0    pwl(0 {vdd} " + " ".join(
    f"{EDGE + FALL * piece / PIECES:.9g} {{vdd*{1 - piece / PIECES:.4f}}}" for piece in range(PIECES + 1)) + ")\n"
WELLS   = "".join(f"xwell_{well.lower()} xdut.{well.lower()} 0 {dc.WELL_DIODE} "
                  f"ab={dc.WELL_AREA:.6e} pb={dc.WELL_PERIM:.6e}\n" for well in dc.WELLS.values())


class ReleaseError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Corner from the limits
# ----------------------------------------------------------------------------


def corner_header(entry, kit):
    models = kit / KIT / "models"
    process = entry["process"]
    lines = [
        f"* {entry['name']}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{entry.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{entry.get('cap', 'typ')}",
        f".lib {models / 'cornerHBT.lib'} hbt_{entry.get('hbt', 'typ')}",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def start_up(folder, kit):
    """ngspice's start-up file in the run folder: one thread and the kit's OSDI models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / KIT / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["OMP_NUM_THREADS"] = "1"


def corner_of(name, folder, netlist):
    entries = {entry["name"]: entry for path in (LIMITS, CROSSED)
               for entry in tomllib.loads(path.read_text()).get("corner", [])}
    if name not in entries:
        raise ReleaseError(f"neither {LIMITS.name} nor {CROSSED.name} holds a corner {name}")
    if not (root := os.environ.get("PDK_ROOT")):
        raise ReleaseError("PDK_ROOT is not set, so the kit cannot be found")
    kit = Path(root)
    folder.mkdir(parents=True, exist_ok=True)
    start_up(folder, kit)
    entry = entries[name]
    header = corner_header(entry, kit)
    (folder / "header.spice").write_text(header)
    return operating.Corner(folder, header, netlist.resolve(), float(entry["temp"]), float(entry["vdd"]))


# ----------------------------------------------------------------------------
#  Transient
# ----------------------------------------------------------------------------


def ideal_capacitors(text):
    """The netlist with each cap_cmim written as the kit's cmim_core capacitor alone.

    The kit's cap_cmim puts 55 mOhm in series with its plate, 0.55 mOhm for
    C_IN, and beside the pseudo-resistors' 1e-13 S the solver then finds no
    operating point with RST high, even from nodesets (Amplifier dc bench,
    section 6). The series resistor and C_IN form a time constant of under a
    picosecond, nothing against a run of minutes."""
    kept, found = [], 0
    for line in operating.joined_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and "cap_cmim" in (word.lower() for word in words):
            match = re.fullmatch(r"X(\S+) (\S+) (\S+) cap_cmim w=(\S+) l=(\S+) m=(\d+)", line.strip(), re.I)
            if not match:
                raise ReleaseError(f"a cmim unit written in an unknown way: {line}")
            name, plus, minus, width, length, count = match.groups()
            try:
                width_um, length_um = float(width) / 1e-6, float(length) / 1e-6
            except ValueError:
                raise ReleaseError(f"a cmim unit with an unreadable size: {line}") from None
            kept.append(f"C{name} {plus} {minus} cmim_core l={length_um:g} w={width_um:g} m={count} scale=1")
            found += 1
            continue
        kept.append(line)
    if not found:
        raise ReleaseError("the netlist holds no cap_cmim")
    return "\n".join(kept) + "\n"


def read_points(path):
    """Every point of an ASCII raw file, as a list of {name: value}."""
    try:
        names, rows = operating.raw_table(path)
    except operating.SolveError as reason:
        raise ReleaseError(str(reason)) from None
    return [dict(zip(names, row)) for row in rows]


def at(points, time):
    """The point at time or just before it."""
    earlier = [point for point in points if point["time"] <= time]
    if not earlier:
        raise ReleaseError(f"the run holds no point at or before {time} s")
    return earlier[-1]


def release(corner, wells, name):
    extra = WELLS if wells else ""
    held = operating.solve(corner, RELEASE + HELD + extra, name=f"{name}_held")
    raw = f"{name}.raw"
    # The kit's diodes take gmin in parallel, and at 1e-15 S the four of a
    # well tile add 7 fA, above the well's own leakage at -20 C.
    control = (f"option gmin={GMIN:g}\nsave {' '.join(SAVED)}\ntran {MAX_STEP / 10:g} {STOP:g} 0 {MAX_STEP:g}\n"
               f"set filetype=ascii\nwrite {raw}")
    operating.analyse(corner, RELEASE + FALLING + extra, held, control, name=name)
    points = read_points(Path(corner.folder) / raw)
    if abs(points[-1]["time"] - STOP) > 1e-6 * STOP:
        raise ReleaseError(f"{name} ended at {points[-1]['time']} s, not at {STOP:g} s")
    return points


def summary(points):
    rows = []
    for time in SAMPLES:
        point = at(points, time)
        vref = point["v(vref)"]
        rows.append((point["time"], *((point[key] - vref) * 1e3 for key in SAVED[:5])))
    return rows


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/amplifier/release.py")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "amplifier.spice")
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.corner, args.folder, args.netlist)
        budget, _, _ = dc.run(corner)
        ideal = corner.folder / "ideal.spice"
        ideal.write_text(ideal_capacitors(corner.netlist.read_text()))
        corner = replace(corner, netlist=ideal)
        runs = {"bare": release(corner, False, "release"), "wells": release(corner, True, "release_wells")}
    except (operating.SolveError, dc.BenchError, dc.junctions.JunctionError, ReleaseError, OSError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    # the dc bench's budget, fA times TOhm in mV
    for name in ("out_offset_mv", "leak_xp_fa", "leak_mp_fa", "well_wp_fa", "r_pair_tohm", "cm_shift_mv",
                 "balance_ok"):
        print(f"{name} = {budget[name]:.6g}")

    # the transients
    for run, points in runs.items():
        rows = summary(points)
        print(f"* {run}: time s, then XP, XN, MP, MN and OUT less VREF in mV")
        for row in rows:
            print("* " + "  ".join(f"{value:12.5g}" for value in row))
        before, end = rows[-2], rows[-1]
        print(f"{run}_cm_final_mv = {(end[1] + end[2]) / 2:.6g}")
        print(f"{run}_input_final_mv = {max(end[1], end[2], key=abs):.6g}")
        print(f"{run}_out_final_mv = {end[5]:.6g}")
        print(f"{run}_cm_last_step_mv = {(end[1] + end[2]) / 2 - (before[1] + before[2]) / 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
