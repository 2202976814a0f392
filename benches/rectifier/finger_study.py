# ============================================================================
#  finger_study.py  --  rectifier PCE against the lv unit's finger width
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gate_unit import BAND, UnitError, within, worst
from retune import Point, RetuneError, best, henries

from geode_tiles.gate_model import LV_DEVICE

ROOT        = Path(__file__).resolve().parents[2]
UNITS       = ROOT / "geode_tiles" / "tech" / "units.toml"
SCHEMATIC   = ROOT / "build" / "spice" / "rectifier.spice"
WIDTHS      = (0.5, 1.0, 2.0, 4.0)
CORNERS     = ("tt", "slow_hot")
COARSE      = (250, 650, 50)    # pH, first, last and step
FINE        = 25                # pH around the coarse peak
UNIT_TILES  = ("tile_nmos_unit", "tile_pmos_unit")

# The study keeps its own sizes, whatever the block draws (Finger study of
# the lv unit, section 2).
NMOS_WIDTH  = 16.0              # um per side
PMOS_WIDTH  = 32.0

FINGER_LINE = re.compile(r"^(finger_width_um\s*=\s*)(\S+)(.*)$", re.MULTILINE)
LV_TABLE    = re.compile(r"^\[nmos_lv_unit\][ \t]*$", re.MULTILINE)
TABLE       = re.compile(r"^\[", re.MULTILINE)
COLUMNS     = ("width_um", "corner", "secondary_ph", "pce_pct", "pout_mw", "vox_max_v", "drive_dbm")


class StudyError(Exception):
    pass


def variant(width, nmos=None, pmos=None):
    """Folder name of a variant; pair widths other than the block's are named too."""
    name = f"w{width:g}"
    if nmos is not None:
        name += f"_n{nmos:g}"
    if pmos is not None:
        name += f"_p{pmos:g}"
    return name

# ----------------------------------------------------------------------------
#  Variant sources
# ----------------------------------------------------------------------------


def units_text(text, width):
    """The library's unit file with the lv finger width set to width."""
    if not width > 0:
        raise StudyError(f"finger width {width} um is not positive")

    # lv entry only, since the hv units set widths of their own
    start = LV_TABLE.search(text)
    if start is None:
        raise StudyError("the unit file has no [nmos_lv_unit] table")
    following = TABLE.search(text, start.end())
    end = following.start() if following else len(text)
    table = text[start.end():end]
    if len(FINGER_LINE.findall(table)) != 1:
        raise StudyError("the unit file does not set finger_width_um exactly once in [nmos_lv_unit]")
    table = FINGER_LINE.sub(lambda match: f"{match[1]}{width:g}{match[3]}", table)
    return text[:start.end()] + table + text[end:]


def schematic_text(text, unit_width, counts):
    """The rectifier's netlist with each lv device drawn as counts[model] units of unit_width um."""
    seen = set()

    def resize(match):
        line, model = match[0], match[6].lower()
        for key in ("w", "m"):
            if not re.search(rf"\s{key}=\S+", line):
                raise StudyError(f"no {key}= in {line!r}")
        line = re.sub(r"(\s)w=\S+", rf"\g<1>w={unit_width:g}u", line)
        line = re.sub(r"(\s)m=\S+", rf"\g<1>m={counts[model]}", line)
        seen.add(model)
        return line

    resized = LV_DEVICE.sub(resize, text)
    if seen != set(counts):
        raise StudyError(f"the netlist lacks devices of {', '.join(sorted(set(counts) - seen))}")
    return resized

# ----------------------------------------------------------------------------
#  Results
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Result:
    width_um:     float
    corner:       str
    secondary_ph: int
    pce_pct:      float
    pout_mw:      float
    vox_max_v:    float
    drive_dbm:    float


def read_rows(path, empty):
    """Rows of a table the study wrote; a missing or empty file fails with the message empty."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    if not rows:
        raise StudyError(f"{path} holds {empty}")
    return rows


def read_points(path):
    """Points of a retune table; a missing file or a garbled row fails."""
    points = []
    for row in read_rows(path, "no point"):
        try:
            points.append(Point(row["mode"], row["corner"], int(row["secondary_ph"]),
                                *(float(row[name]) for name in ("pce_pct", "pout_mw", "vout_v", "vox_max_v",
                                                                "drive_dbm")), int(row["runs"])))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: garbled row {row}: {error}") from None
    return points


def read_results(path):
    results = []
    for row in read_rows(path, "no result"):
        try:
            results.append(Result(float(row["width_um"]), row["corner"], int(row["secondary_ph"]),
                                  *(float(row[name]) for name in COLUMNS[3:])))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: garbled row {row}: {error}") from None
    corners = sorted(result.corner for result in results)
    if corners != sorted(CORNERS):
        raise StudyError(f"{path} holds the corners {', '.join(corners) or 'none'}, not {', '.join(CORNERS)}")
    return results


def write_results(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for result in results:
            writer.writerow([getattr(result, name) for name in COLUMNS])


def chosen(results):
    """The width whose worst corner has the highest PCE; a tie goes to the narrower finger."""
    widths = sorted({result.width_um for result in results})
    if not widths:
        raise StudyError("the study holds no variant")
    worst = {width: min(result.pce_pct for result in results if result.width_um == width) for width in widths}
    return max(widths, key=lambda width: (worst[width], -width)), worst


def read_gates(path):
    """Rows of gate_unit.py's table; a missing file or a garbled ratio fails."""
    rows = read_rows(path, "no row")
    try:
        return [(row["model"], float(row["rg_ratio"]), float(row["cg_ratio"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: garbled row: {error}") from None


def models_within(gates):
    """For each model, its worst resistance and capacitance ratios and whether both lie in the band."""
    verdicts = {}
    for model in dict.fromkeys(model for model, _, _ in gates):
        resistance = worst([rg for each, rg, _ in gates if each == model])
        capacitance = worst([cg for each, _, cg in gates if each == model])
        verdicts[model] = (resistance, capacitance, within(resistance) and within(capacitance))
    return verdicts

# ----------------------------------------------------------------------------
#  One variant
# ----------------------------------------------------------------------------


def run(command, environment=None):
    print("+ " + " ".join(command), file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, env=environment)
    if done.returncode != 0:
        raise StudyError(f"{command[0]} {command[1]} stopped with status {done.returncode}")


def prepare(width, folder, nmos=None, pmos=None):
    """Layout, schematic, Magic's extraction and the project's netlist of one variant."""
    sys.path.insert(0, str(ROOT / "blocks" / "rectifier"))
    import layout
    from geode_tiles.tech import Technology

    folder.mkdir(parents=True, exist_ok=True)
    units = folder / "units.toml"
    units.write_text(units_text(UNITS.read_text(), width))
    tech = Technology(units_file=units)
    widths = {"nmos_width": nmos or NMOS_WIDTH, "pmos_width": pmos or PMOS_WIDTH}
    drawn = layout.sizes(tech, **widths)
    unit = tech.units["nmos_lv_unit"]
    counts = {"sg13_lv_nmos": drawn.nmos, "sg13_lv_pmos": drawn.pmos}
    try:
        schematic = SCHEMATIC.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {SCHEMATIC}: {error}; make netlists writes it") from None
    (folder / "spice").mkdir(exist_ok=True)
    (folder / "spice" / "rectifier.spice").write_text(
        schematic_text(schematic, unit["finger_width_um"] * unit["fingers"], counts))

    # The kit's PCell loader writes a fixed file name in TMPDIR, so each
    # variant that runs beside others needs its own.
    python = sys.executable
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    run([python, "blocks/rectifier/layout.py", "--units", str(units), "--out", str(folder),
         "--nmos-width", f"{widths['nmos_width']:g}", "--pmos-width", f"{widths['pmos_width']:g}"],
        os.environ | {"TMPDIR": str(scratch)})
    run(["signoff", "extract", "signoff/rectifier.cells.toml", "-D", f"gds={folder}/gds",
         "-D", f"spice={folder}/spice", "--to", str(folder / "magic"), "--out", str(folder / "magic" / "signoff"),
         "rectifier"])
    run([python, "-m", "geode_tiles.gate_model", str(folder / "magic" / "rectifier.spice"),
         str(folder / "model" / "rectifier.spice"), "--units", str(units)])


def gates(folder):
    """The variant's unit tiles, extracted, and their gate figures in each model."""
    python = sys.executable
    units = folder / "units.toml"
    extracted = folder / "units"
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    run([python, "-m", "geode_tiles.build", "--units", str(units), "--out", str(folder), *UNIT_TILES],
        os.environ | {"TMPDIR": str(scratch)})
    run(["signoff", "extract", "signoff/units.cells.toml", "-D", f"variant={folder}", "--to", str(extracted),
         "--out", str(extracted / "signoff"), *UNIT_TILES])
    for tile in UNIT_TILES:
        run([python, "-m", "geode_tiles.gate_model", str(extracted / f"{tile}.spice"),
             str(extracted / f"{tile}.model.spice"), "--units", str(units)])
    run([python, "benches/rectifier/gate_unit.py", str(folder)])


def tune(width, folder, jobs, coarse=COARSE):
    """Secondary swept at tt in the sign-off model, then the chosen one at the other corners."""
    python = sys.executable
    defines = []
    for name in ("gds", "spice", "model"):
        defines += ["--define", f"{name}={folder}/{name}"]
    retune = [python, "benches/rectifier/retune.py", "--layout", "--jobs", str(jobs)] + defines

    first, last, step = coarse
    run(retune + [str(folder / "coarse"), "--first", str(first), "--last", str(last), "--step", str(step)])
    middle = best(read_points(folder / "coarse" / "sweep.csv")).secondary_ph
    if middle in (first, last):
        raise StudyError(f"{variant(width)}: the coarse sweep peaks at its edge, {henries(middle)}")
    run(retune + [str(folder / "fine"), "--first", str(middle - FINE), "--last", str(middle + FINE),
                  "--step", str(2 * FINE)])
    peak = best(read_points(folder / "coarse" / "sweep.csv") + read_points(folder / "fine" / "sweep.csv"))

    others = [corner for corner in CORNERS if corner != "tt"]
    run(retune + [str(folder / "corners"), "--secondary", henries(peak.secondary_ph), "--corners", ",".join(others)])
    points = [peak] + read_points(folder / "corners" / "figures.csv")
    results = [Result(width, point.corner, point.secondary_ph, point.pce_pct, point.pout_mw, point.vox_max_v,
                      point.drive_dbm) for point in points]
    write_results(folder / "result.csv", results)
    return results

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def plot(results, path, commit):
    """PCE against finger width at each corner, as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=120)
    for corner in CORNERS:
        points = sorted((result.width_um, result.pce_pct) for result in results if result.corner == corner)
        axes.plot([width for width, _ in points], [pce for _, pce in points], marker="o", label=corner)
    axes.set_xscale("log", base=2)
    axes.set_xticks(sorted({result.width_um for result in results}))
    axes.get_xaxis().set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("finger width (um)")
    axes.set_ylabel("PCE at 24 GHz, 1 mW (%)")
    axes.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.text(0.01, 0.01, f"benches/rectifier/finger_study.py report, figures of commit {commit}", fontsize=6,
                color="grey")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(folder, widths, picture=None, commit="unknown"):
    results, gates = [], []
    for width in widths:
        results += read_results(Path(folder) / variant(width) / "result.csv")
        gates += read_gates(Path(folder) / variant(width) / "units" / "gate.csv")
    write_results(Path(folder) / "study.csv", results)
    width, worst_pce = chosen(results)
    for result in results:
        print(f"{result.width_um:4g} um {result.corner:9s} {henries(result.secondary_ph):>5}: "
              f"{result.pce_pct:7.3f} %  {result.pout_mw:.4f} mW  {result.vox_max_v:.3f} V")
    for model, (resistance, capacitance, inside) in models_within(gates).items():
        print(f"model {model}: worst rg ratio {resistance:.3f}, worst cg ratio {capacitance:.3f}, "
              f"{'within' if inside else 'outside'} {BAND[0]} to {BAND[1]} "
              f"{'at every width' if inside else 'at one width or more'}")
    for each, figure in worst_pce.items():
        print(f"worst corner at {each:g} um: {figure:.3f} %")
    if picture:
        plot(results, picture, commit)
    print(f"chosen finger width: {width:g} um")
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/rectifier/finger_study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="build, extract and tune one variant")
    one.add_argument("width", type=float, help="finger width in um")
    one.add_argument("folder", type=Path, help="study folder; the variant works in FOLDER/wWIDTH")
    one.add_argument("--jobs", type=int, default=1, help="secondaries run at one time")
    one.add_argument("--nmos", type=float, help="NMOS gate width per side in um, for the pair-size runs")
    one.add_argument("--pmos", type=float, help="PMOS gate width per side in um, for the pair-size runs")
    one.add_argument("--sweep", default=",".join(str(value) for value in COARSE), metavar="FIRST,LAST,STEP",
                     help="coarse sweep of the secondary in pH")
    unit = commands.add_parser("gates", help="gate figures of the units of a variant already built")
    unit.add_argument("width", type=float, help="finger width in um")
    unit.add_argument("folder", type=Path, help="study folder")
    summary = commands.add_parser("report", help="table of every variant and the chosen width")
    summary.add_argument("folder", type=Path, help="study folder")
    summary.add_argument("--widths", default=",".join(f"{width:g}" for width in WIDTHS),
                         help="finger widths in um, with commas between them")
    summary.add_argument("--plot", type=Path, help="PNG of PCE against finger width")
    summary.add_argument("--commit", default="unknown", help="commit that made the figures, printed on the plot")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            if args.jobs < 1:
                raise StudyError(f"jobs must be at least 1, not {args.jobs}")
            try:
                coarse = tuple(int(value) for value in args.sweep.split(","))
            except ValueError:
                raise StudyError(f"cannot read the sweep {args.sweep!r}") from None
            if len(coarse) != 3:
                raise StudyError(f"the sweep {args.sweep!r} is not FIRST,LAST,STEP")
            folder = (args.folder / variant(args.width, args.nmos, args.pmos)).resolve()
            prepare(args.width, folder, args.nmos, args.pmos)
            gates(folder)
            tune(args.width, folder, args.jobs, coarse)
        elif args.command == "gates":
            folder = (args.folder / variant(args.width)).resolve()
            if not (folder / "units.toml").exists():
                raise StudyError(f"{folder} holds no units.toml: run the variant first")
            gates(folder)
        else:
            try:
                widths = [float(width) for width in args.widths.split(",") if width]
            except ValueError:
                raise StudyError(f"cannot read the widths {args.widths!r}") from None
            report(args.folder, widths, args.plot, args.commit)
    except (StudyError, RetuneError, UnitError, ValueError, OSError) as error:
        print(f"finger_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
