# ============================================================================
#  retune.py  --  rectifier secondary sweep at tt, or one secondary at corners
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from functools import partial
from pathlib import Path

from pce24 import MODES, WINDOW_MW, finite

ROOT       = Path(__file__).resolve().parents[2]
CONFIG     = "signoff/rectifier.toml"
BENCH      = "pce24"
BENCHES    = ("pce24", "pce60")
CORNER     = "tt"
FIRST_PH   = 300
LAST_PH    = 800
STEP_PH    = 25
FIGURES    = ("pce_pct", "pout_mw", "vout_v", "vox_max_v", "drive_dbm", "runs")
SECONDS    = 14400          # one drive search, four runs
ROW        = re.compile(r"^row (\w+), (.*)$", re.MULTILINE)
VERDICT    = re.compile(r"^(met|missed)(:| on the schematic:)")


class RetuneError(Exception):
    pass


@dataclass
class Point:
    mode:         str
    corner:       str
    secondary_ph: int
    pce_pct:      float
    pout_mw:      float
    vout_v:       float
    vox_max_v:    float
    drive_dbm:    float
    runs:         int

    @property
    def in_window(self):
        return WINDOW_MW[0] <= self.pout_mw <= WINDOW_MW[1]


def henries(picohenries):
    return f"{picohenries}p"


def picohenries(text):
    match = re.fullmatch(r"(\d+)p", text.strip())
    if not match or int(match[1]) <= 0:
        raise RetuneError(f"secondary {text!r} is not a whole positive number of pH written as 400p")
    return int(match[1])

# ----------------------------------------------------------------------------
#  One run of the drive search
# ----------------------------------------------------------------------------


def signoff_sim(mode, secondary, corner, folder, schematic=True, added=None, bench=BENCH, defines=(),
                config=CONFIG):
    """signoff sim of the bench at one corner, in a run folder of its own.

    Without schematic the bench runs on the layout's extracted netlist.
    added is a capacitance from OP to ON that the bench adds, as 10f.
    defines are NAME=VALUE settings of the configuration's [vars].
    config is the configuration that names the corner.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    for define in defines:
        command += ["-D", define]
    if schematic:
        command.append("--schematic")
    environment = os.environ | {"PCE24_MODE": mode, "PCE24_SECONDARY": secondary}
    if added:
        environment["PCE24_ADDED"] = added
    done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=SECONDS)
    return done.returncode, done.stdout


def read_figures(text, corner, bench=BENCH):
    """The bench's figures from the line 'BENCH CORNER: name=value, ...' of signoff sim."""
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise RetuneError(f"signoff sim printed {len(lines)} figure lines for {bench} at {corner}, not one")

    found = {}
    for pair in lines[0].split(","):
        name, equals, value = pair.strip().partition("=")
        if not equals:
            raise RetuneError(f"signoff sim printed {pair.strip()!r} among the figures at {corner}")
        try:
            found[name] = finite(value)
        except ValueError as reason:
            raise RetuneError(f"{name} reads {value!r} at {corner}, which is {reason}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RetuneError(f"signoff sim printed no {' and no '.join(missing)} at {corner}")
    return found


def check_status(status, text):
    """Exit 1 is accepted only where signoff measured every row and one missed its limit."""
    if status == 0:
        return
    verdicts = [VERDICT.match(verdict) for _, verdict in ROW.findall(text)]
    measured = verdicts and all(verdicts)
    missed = measured and any(verdict[1] == "missed" for verdict in verdicts)
    if status != 1 or not measured or not missed:
        tail = text.strip().splitlines()[-1:] or ["no output"]
        raise RetuneError(f"signoff sim exited with {status}: {tail[0]}")


def measure(mode, picohenry, corner, folder, runner, bench=BENCH):
    secondary = henries(picohenry)
    status, text = runner(mode, secondary, corner, folder)
    try:
        check_status(status, text)
        figures = read_figures(text, corner, bench)
    except RetuneError as error:
        raise RetuneError(f"{mode} mode, {secondary}: {error}") from None
    return Point(mode, corner, picohenry, *(figures[name] for name in FIGURES[:-1]), int(figures["runs"]))

# ----------------------------------------------------------------------------
#  Sweep and choice
# ----------------------------------------------------------------------------


def best(points):
    """The highest PCE among points inside the pout window; a tie goes to the smaller secondary."""
    if not points:
        raise RetuneError("the sweep holds no point")
    inside = [point for point in points if point.in_window]
    if not inside:
        raise RetuneError(f"no point of the sweep delivers {WINDOW_MW[0]} to {WINDOW_MW[1]} mW")
    return max(inside, key=lambda point: (point.pce_pct, -point.secondary_ph))


def sweep(mode, values, folder, runner, report=None, jobs=1, bench=BENCH):
    """One point for each secondary, jobs of them at a time, each in its own run folder."""
    def one(picohenry):
        point = measure(mode, picohenry, CORNER, Path(folder) / f"sim_{henries(picohenry)}", runner, bench)
        if report:
            report(point)
        return point

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, values))


def grid(first, last, step):
    if step <= 0 or first <= 0 or last < first:
        raise RetuneError(f"no sweep from {first} to {last} pH in steps of {step} pH")
    return list(range(first, last + 1, step))


def write_table(path, points, chosen=None):
    names = list(Point.__dataclass_fields__) + ["in_window", "chosen"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for point in points:
            writer.writerow(asdict(point) | {"in_window": int(point.in_window), "chosen": int(point is chosen)})

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def describe(point):
    return (f"{point.mode} {point.corner} {henries(point.secondary_ph):>5}: {point.pce_pct:.3f} %, "
            f"{point.pout_mw:.4f} mW, {point.drive_dbm:.3f} dBm, {point.runs} runs")


def main(argv=None, runner=None):
    # The Makefile reads the chosen secondary from stdout, so every other
    # line goes to stderr.
    parser = argparse.ArgumentParser(prog="python3 benches/rectifier/retune.py")
    parser.add_argument("folder", type=Path, help="folder for the table and the run folders, under build/")
    parser.add_argument("--mode", default="standard", help=f"one of {', '.join(MODES)}")
    parser.add_argument("--first", type=int, default=FIRST_PH, help="first secondary in pH")
    parser.add_argument("--last", type=int, default=LAST_PH, help="last secondary in pH")
    parser.add_argument("--step", type=int, default=STEP_PH, help="step in pH")
    parser.add_argument("--secondary", help="measure this secondary, as 425p, with no sweep")
    parser.add_argument("--corners", default=CORNER, help="corners of --secondary, with commas between them")
    parser.add_argument("--layout", action="store_true", help="run on the extracted layout, not the schematic")
    parser.add_argument("--added", help="capacitance added from OP to ON, as 10f")
    parser.add_argument("--jobs", type=int, default=1, help="points or corners run at one time")
    parser.add_argument("--bench", default=BENCH, choices=BENCHES, help="bench of the configuration to run")
    parser.add_argument("--define", action="append", default=[], metavar="NAME=VALUE",
                        help="a setting of the configuration's [vars], as gds=build/finger/w2/gds")
    parser.add_argument("--config", default=CONFIG,
                        help="configuration that names the corners, as benches/rectifier/crossings.toml")
    args = parser.parse_args(argv)
    runner = runner or partial(signoff_sim, schematic=not args.layout, added=args.added, bench=args.bench,
                               defines=args.define, config=args.config)

    def report(point):
        print(describe(point), file=sys.stderr, flush=True)

    try:
        if args.mode not in MODES:
            raise RetuneError(f"mode {args.mode!r} is not one of {', '.join(MODES)}")
        if args.jobs < 1:
            raise RetuneError(f"jobs must be at least 1, not {args.jobs}")
        args.folder.mkdir(parents=True, exist_ok=True)

        # one secondary, given corners
        if args.secondary:
            picohenry = picohenries(args.secondary)
            corners = list(filter(None, args.corners.split(",")))
            if not corners:
                raise RetuneError("no corner given")

            def one(corner):
                point = measure(args.mode, picohenry, corner, args.folder / f"sim_{corner}", runner, args.bench)
                report(point)
                return point

            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                points = list(pool.map(one, corners))
            write_table(args.folder / "figures.csv", points)
            return 0

        # sweep at tt
        points = sweep(args.mode, grid(args.first, args.last, args.step), args.folder, runner, report, args.jobs,
                       args.bench)
        chosen = best(points)
        write_table(args.folder / "sweep.csv", points, chosen)
    except (RetuneError, OSError, subprocess.TimeoutExpired) as error:
        print(f"retune: {error}", file=sys.stderr)
        return 1

    print(henries(chosen.secondary_ph))
    return 0


if __name__ == "__main__":
    sys.exit(main())
