# ============================================================================
#  antenna.py  --  the kit's antenna deck run on each layout
# ============================================================================

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .rings import RingError, counted, read
from .tech import KitError
from .tech.kit import kit_root

RUNNER  = Path("libs.tech/klayout/tech/drc/run_drc.py")
OUT     = Path("build/antenna")
SECONDS = 300               # per layout, against 5 to 12 s for a tile or the rectifier

# Rule names as the kit's antenna deck writes them, table 7.1. A report
# without all of them comes from a run that stopped early or from another deck.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES  = ("Ant.a", "Ant.c",
          *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
          *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
          "Ant.g", "Ant.h", "Ant.i")

POINT = re.compile(r"(-?\d+(?:\.\d*)?),(-?\d+(?:\.\d*)?)")


class AntennaError(RuntimeError):
    pass


@dataclass
class Report:
    rules:  list
    faults: list = field(default_factory=list)
    items:  int  = 0


@dataclass
class Verdict:
    layout: str
    report: Report = None
    faults: list   = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        text = f"{self.layout:<20} {'PASS' if self.passed else 'FAIL'}  "
        if self.report is None:
            text += "no report read"
        else:
            text += f"{counted(len(self.report.rules), 'rule')}, {counted(self.report.items, 'violation')}"
        return [text] + [f"  {self.layout}: {fault}" for fault in self.faults]

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------


def place(item):
    """Lower left corner of the item's first shape, or an empty string."""
    for value in item.iterfind("values/value"):
        points = POINT.findall(value.text or "")
        if points:
            x = min(float(point[0]) for point in points)
            y = min(float(point[1]) for point in points)
            return f" at ({x:.3f}, {y:.3f}) um"
    return ""


def read_report(path, top):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"the runner wrote no report {path.name}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"report {path} is not well-formed XML ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"report {path} is not a KLayout report database")

    # categories and top cell
    categories, items = root.find("categories"), root.find("items")
    if categories is None:
        raise AntennaError(f"report {path} holds no categories")
    report = Report(rules=[(category.findtext("name") or "").strip("'")
                           for category in categories.iterfind("category")])
    missing = [rule for rule in RULES if rule not in report.rules]
    if missing:
        shown = ", ".join(missing[:3]) + (", ..." if len(missing) > 3 else "")
        report.faults.append(f"report lacks {len(missing)} of the kit deck's {len(RULES)} antenna rules ({shown})")
    named = root.findtext("top-cell")
    if named != top:
        report.faults.append(f"report is of top cell {named}, not {top}")
    if items is None:
        report.faults.append("report holds no items section")
        return report

    # one fault per violation
    for item in items.iterfind("item"):
        report.items += 1
        rule = (item.findtext("category") or "").replace("'", "") or "an unnamed rule"
        cell = item.findtext("cell") or "unnamed"
        report.faults.append(f"{rule} violated in cell {cell}{place(item)}")
    return report

# ----------------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------------


def run_runner(runner, layout, folder, seconds):
    """The runner in a session of its own, so that a time-out ends KLayout too."""
    command = [sys.executable, str(runner), f"--path={layout}", "--antenna_only", f"--run_dir={folder}", "--mp=1"]
    with open(folder / "runner.log", "w") as log:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def check(layout, runner, out=OUT, seconds=SECONDS):
    layout = Path(layout).resolve()
    verdict = Verdict(layout.stem)
    try:
        # The layout is held in a name, because its cells die with it.
        drawing = read(layout)
        top = drawing.top_cell().name
    except RingError as error:
        verdict.faults.append(str(error))
        return verdict

    # A folder emptied first, so that no earlier report is read.
    folder = (Path(out) / layout.stem).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    status, log = run_runner(runner, layout, folder, seconds), Path(out) / layout.stem / "runner.log"
    if status is None:
        verdict.faults.append(f"the kit's runner did not finish within {seconds} s, log {log}")
    elif status != 0:
        verdict.faults.append(f"the kit's runner exited with status {status}, log {log}")
    try:
        verdict.report = read_report(folder / f"{layout.stem}_{top}_antenna.lyrdb", top)
        verdict.faults += verdict.report.faults
    except AntennaError as error:
        verdict.faults.append(str(error))
    return verdict

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geode_tiles.antenna")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--out", type=Path, default=OUT, help=f"run folders, one per layout (default {OUT})")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time (default 1)")
    parser.add_argument("--runner", type=Path, help="the DRC runner (default the kit's run_drc.py)")
    parser.add_argument("--seconds", type=int, default=SECONDS, help=f"time-out per layout (default {SECONDS})")
    args = parser.parse_args(argv)

    try:
        runner = args.runner or kit_root() / RUNNER
    except KitError as error:
        print(f"antenna: {error}")
        return 1
    if not runner.is_file():
        print(f"antenna: the runner {runner} does not exist")
        return 1
    stems = [Path(layout).stem for layout in args.layouts]
    if len(set(stems)) < len(stems):
        print("antenna: two layouts share a file name, and so a run folder")
        return 1

    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        verdicts = list(pool.map(lambda layout: check(layout, runner, args.out, args.seconds), args.layouts))
    for verdict in verdicts:
        print("\n".join(verdict.lines()))
    failed = sum(not verdict.passed for verdict in verdicts)
    print(f"ANTENNA {'FAIL' if failed else 'PASS'}: {len(verdicts) - failed} of {len(verdicts)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
