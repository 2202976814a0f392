# ============================================================================
#  pce24.py  --  rectifier drive search at 24 or 60 GHz
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Signoff runs this file with a plain python3, so the library is taken from
# this tree, whose gate_model needs the standard library alone.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from geode_tiles.gate_model import LV_DEVICE  # noqa: E402

DECK        = Path(__file__).with_name("pce24.sp")
BALUN       = Path(__file__).with_name("balun.sp")
SHARED      = Path(__file__).with_name("balun_source.inc")
R_LOAD      = 1000.0        # Ohm, as the deck's r_load
NOMINAL_DBM = 5.0           # first drive at 24 GHz
CLAMP_DBM   = 20.0
TARGET_MW   = 1.0
AIM_MW      = 1.01          # above target, convex curve
WINDOW_MW   = (0.98, 1.02)
MAX_RUNS    = 4
SECONDS     = 3600          # per run, 12 min in RF mode


@dataclass(frozen=True)
class Band:
    """The bench at one carrier: the balun's primary, the time steps, the first drive and the secondaries."""

    frequency: str
    primary:   str
    time_step: str
    max_step:  str
    nominal:   float            # dBm of the first run
    secondary: dict


# The RF mode has no frozen secondary (Rectifier bench, section 2.2).
BANDS = {
    24: Band("24e9", "150p", "0.5p", "1p",   NOMINAL_DBM, {"standard": "725p"}),
    60: Band("60e9", "60p",  "0.2p", "0.4p", 8.0,         {"standard": "120p"}),
}
MODES       = ("standard", "rf")

ADDED       = re.compile(r"\d+(\.\d+)?f")
COMPLAINT   = re.compile(r"^\s*(error|warning|fatal)\b.*$", re.IGNORECASE | re.MULTILINE)
FIGURES     = ("vout_v", "vox_max_v")
CHECKS      = ("eta_sim", "eta_max", "eta_ratio", "pav_sim_mw", "pav_ratio")


class BenchError(Exception):
    pass


@dataclass
class Run:
    drive_dbm: float
    vout_v:    float
    vox_max_v: float
    pout_mw:   float = field(init=False)

    def __post_init__(self):
        # reversed output, negative power
        self.pout_mw = self.vout_v * abs(self.vout_v) / R_LOAD * 1e3

    @property
    def pav_mw(self):
        return milliwatts(self.drive_dbm)

    @property
    def pce_pct(self):
        return self.pout_mw / self.pav_mw * 100


def milliwatts(dbm):
    return 10 ** (dbm / 10)


def dbm(mw):
    return 10 * math.log10(mw)

# ----------------------------------------------------------------------------
#  Drive search
# ----------------------------------------------------------------------------


def in_window(run):
    return WINDOW_MW[0] <= run.pout_mw <= WINDOW_MW[1]


def next_drive(runs):
    """The drive of the next run in dBm, or None when the search ends."""
    if len(runs) >= MAX_RUNS or any(in_window(run) for run in runs):
        return None

    # interpolation between bracketing runs
    below = [run for run in runs if run.pout_mw < TARGET_MW]
    above = [run for run in runs if run.pout_mw > TARGET_MW]
    if below and above:
        low = max(below, key=lambda run: run.pout_mw)
        high = min(above, key=lambda run: run.pout_mw)
        step = (AIM_MW - low.pout_mw) / (high.pout_mw - low.pout_mw)
        power = low.pav_mw + step * (high.pav_mw - low.pav_mw)
        power = min(max(power, min(low.pav_mw, high.pav_mw)), milliwatts(CLAMP_DBM))
        return dbm(power)

    # scaled drive, else the clamp
    last = runs[-1]
    drive = CLAMP_DBM
    if last.pout_mw > 0:
        scaled = last.pav_mw * TARGET_MW / last.pout_mw
        if scaled < milliwatts(CLAMP_DBM):
            drive = dbm(scaled)
    if any(abs(run.drive_dbm - drive) < 1e-9 for run in runs):
        return None
    return drive


def chosen(runs):
    """The run whose figures are printed."""
    reached = any(run.pout_mw >= WINDOW_MW[0] for run in runs)
    clamped = [run for run in runs if abs(run.drive_dbm - CLAMP_DBM) < 1e-9]
    if not reached and clamped:
        return clamped[-1]
    return min(runs, key=lambda run: abs(run.pout_mw - TARGET_MW))


def search(simulate, nominal=NOMINAL_DBM):
    """Runs simulate(drive_dbm) at most MAX_RUNS times; returns the chosen run and all runs."""
    runs = [simulate(nominal)]
    while (drive := next_drive(runs)) is not None:
        runs.append(simulate(drive))
    return chosen(runs), runs

# ----------------------------------------------------------------------------
#  One run through ngspice
# ----------------------------------------------------------------------------


def netlist_in_mode(text, mode):
    if mode == "standard":
        return text
    return LV_DEVICE.sub(lambda match: match[0] + " rfmode=1", text)


def finite(value):
    """A printed figure as a number; ValueError says why it is none."""
    try:
        number = float(value)
    except ValueError:
        raise ValueError("not a number") from None
    if not math.isfinite(number):
        raise ValueError("not a finite number")
    return number


def read_figures(text, path, names=FIGURES):
    found = {}
    pattern = re.compile(rf"^({'|'.join(names)}) = (\S+)$", re.MULTILINE)
    for name, value in pattern.findall(text):
        try:
            found[name] = finite(value)
        except ValueError as reason:
            raise BenchError(f"{path}: {name} reads {value!r}, which is {reason}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} lacks {' and '.join(missing)}: the run did not finish")
    return found


class Simulator:
    """Writes and runs the bench's decks in the run folder, one for each drive."""

    def __init__(self, folder, header, netlist, mode, secondary, added=None, band=BANDS[24]):
        self.folder    = Path(folder)
        self.band      = band
        self.header    = Path(header).read_text()
        self.netlist   = self.folder / f"rectifier_{mode}.spice"
        self.netlist.write_text(netlist_in_mode(Path(netlist).read_text(), mode))
        self.secondary = secondary
        self.added     = added
        self.count     = 0

        # shared source beside the decks
        (self.folder / SHARED.name).write_text(SHARED.read_text())

    def __call__(self, drive):
        self.count += 1
        lines = f".include {self.netlist.name}\n"
        if self.added:
            lines += f"Cadded op on {self.added}\n"
        text = self.run(DECK, f"run{self.count}.sp", drive, lines)
        figures = read_figures(text, self.folder / f"run{self.count}.log")
        return Run(drive, figures["vout_v"], figures["vox_max_v"])

    def balun(self, drive):
        """The hand checks of balun.sp at this drive, as a dictionary of figures."""
        text = self.run(BALUN, "balun.sp", drive)

        # ngspice skips an unreadable line with only a warning, so a warning
        # fails the check rather than let it judge another circuit.
        if complaint := COMPLAINT.search(text):
            raise BenchError(f"{self.folder / 'balun.log'}: {complaint[0].strip()}")
        return read_figures(text, self.folder / "balun.log", CHECKS)

    def run(self, source, name, drive, lines=""):
        title, body = source.read_text().split("\n", 1)
        deck = self.folder / name
        band = self.band
        deck.write_text(f"{title}\n{self.header}\n{lines}"
                        f".param frequency   = {band.frequency}\n.param l_primary   = {band.primary}\n"
                        f".param time_step   = {band.time_step}\n.param max_step    = {band.max_step}\n"
                        f".param drive_dbm   = {drive:.6f}\n.param l_secondary = {self.secondary}\n{body}")
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=self.folder,
                                  stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=SECONDS)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice stopped with status {done.returncode} on {deck}")
        return text

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    # options from signoff sim
    parser = argparse.ArgumentParser(prog="python3 benches/rectifier/pce24.py")
    parser.add_argument("--ghz", type=int, choices=sorted(BANDS), default=24, help="carrier frequency in GHz")
    parser.add_argument("--mode", choices=MODES, default=os.environ.get("PCE24_MODE", "standard"))
    parser.add_argument("--secondary", default=os.environ.get("PCE24_SECONDARY"),
                        help="secondary inductance, as 625p; the mode's frozen value if absent")
    parser.add_argument("--added", default=os.environ.get("PCE24_ADDED"),
                        help="capacitance added from OP to ON, as 10f, for the wiring budget")
    args = parser.parse_args(argv)
    if args.mode not in MODES:
        print(f"pce24: mode {args.mode!r} is not one of {', '.join(MODES)}", file=sys.stderr)
        return 2
    if args.added and not ADDED.fullmatch(args.added):
        print(f"pce24: added capacitance {args.added!r} is not a number of fF written as 10f", file=sys.stderr)
        return 2

    # ngspice refuses zero capacitance
    if args.added and float(args.added[:-1]) == 0:
        args.added = None
    try:
        places = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        if missing := [f"SIGNOFF_{name}" for name, value in places.items() if not value]:
            raise BenchError(f"{', '.join(missing)} not set: signoff runs this command")
        band = BANDS[args.ghz]
        secondary = args.secondary or band.secondary.get(args.mode)
        if not secondary:
            raise BenchError(f"no secondary is tuned for the {args.mode} mode at {args.ghz} GHz: give --secondary")
        simulate = Simulator(places["DIR"], places["HEADER"], places["NETLIST"], args.mode, secondary, args.added,
                             band)
        best, runs = search(simulate, band.nominal)
        balun = simulate.balun(best.drive_dbm)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pce24: {error}", file=sys.stderr)
        return 1

    for index, run in enumerate(runs, 1):
        print(f"* run {index}: {run.drive_dbm:.3f} dBm, {run.pout_mw:.4f} mW", file=sys.stderr)
    print(f"pce_pct = {best.pce_pct:.4f}")
    print(f"pout_mw = {best.pout_mw:.5f}")
    print(f"vout_v = {best.vout_v:.5f}")
    print(f"vox_max_v = {best.vox_max_v:.5f}")
    print(f"drive_dbm = {best.drive_dbm:.4f}")
    print(f"runs = {len(runs)}")
    for name in CHECKS:
        print(f"{name} = {balun[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
