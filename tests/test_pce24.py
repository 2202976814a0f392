# ============================================================================
#  test_pce24.py  --  drive search and figures of the pce24 bench
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "benches" / "rectifier" / "pce24.py"
CASES   = ROOT / "tests" / "cases"
SECONDS = 120

spec = importlib.util.spec_from_file_location("pce24", SCRIPT)
pce24 = importlib.util.module_from_spec(spec)
sys.modules["pce24"] = pce24
spec.loader.exec_module(pce24)


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def output(pout_mw):
    """The output voltage that gives pout_mw into the load, of the same sign."""
    return math.copysign(math.sqrt(abs(pout_mw) * pce24.R_LOAD / 1e3), pout_mw)


class Curve:
    """A rectifier stand-in: power out as a function of drive, runs recorded."""

    def __init__(self, power):
        self.power = power
        self.drives = []

    def __call__(self, drive_dbm):
        self.drives.append(drive_dbm)
        return pce24.Run(drive_dbm, output(self.power(drive_dbm)), 1.4)


def points(table):
    """The power of the nearest drive in table, dBm to mW."""
    return Curve(lambda drive: table[min(table, key=lambda known: abs(known - drive))])


def power_law(first_mw, exponent, nominal=pce24.NOMINAL_DBM):
    """P_out = first_mw at the nominal drive, growing as P_av to the exponent."""
    return Curve(lambda drive: first_mw * 10 ** ((drive - nominal) / 10 * exponent))


# ----------------------------------------------------------------------------
#  Search: reversed, zero and tiny outputs
# ----------------------------------------------------------------------------

# design review R9, non-monotonic curve
R9 = {10.0: 0.032, 15.0: 0.0045, 20.0: 0.234}


def test_review_r9_points():
    curve = points(R9)
    best, runs = pce24.search(curve, nominal=10.0)
    assert curve.drives == [10.0, 20.0]
    assert best.drive_dbm == 20.0 and best.pout_mw == pytest.approx(0.234)
    assert best.pce_pct == pytest.approx(0.234, rel=1e-6)


# design review T1, first points
@pytest.mark.parametrize("first", [-0.032, 0.0, 0.0045])
def test_review_t1_first_points(first):
    curve = points({10.0: first, 20.0: 0.234})
    best, runs = pce24.search(curve, nominal=10.0)
    assert curve.drives == [10.0, 20.0]
    assert best.drive_dbm == 20.0 and best.pout_mw == pytest.approx(0.234)


def test_reversed_output_is_negative_power():
    run = pce24.Run(10.0, -0.178, 1.0)
    assert run.pout_mw == pytest.approx(-0.178 ** 2)
    assert run.pce_pct < 0


def test_reversed_at_the_clamp_ends_search():
    curve = points({5.0: -0.5, 20.0: -2.0})
    best, runs = pce24.search(curve)
    assert curve.drives == [5.0, 20.0]
    assert best.drive_dbm == 20.0 and best.pout_mw < 0


def test_scaled_drive_just_inside_clamp():
    # scaled drive 99 mW
    curve = power_law(1 / 99.0, 1.0, nominal=0.0)
    best, runs = pce24.search(curve, nominal=0.0)
    assert curve.drives[1] == pytest.approx(10 * math.log10(99.0))
    assert best.pout_mw == pytest.approx(1.0)


def test_scaled_drive_just_past_clamp():
    curve = power_law(1 / 101.0, 1.0, nominal=0.0)
    best, runs = pce24.search(curve, nominal=0.0)
    assert curve.drives == [0.0, 20.0]
    assert best.drive_dbm == 20.0 and best.pout_mw == pytest.approx(100 / 101.0)

# ----------------------------------------------------------------------------
#  Search: convex curves and the window
# ----------------------------------------------------------------------------


# design review T3, exponent 1.29
def test_review_t3_convex_curve():
    exponent = 1 - math.log(1.042) / math.log(0.866)
    curve = power_law(0.866, exponent)
    best, runs = pce24.search(curve)
    assert [run.pout_mw for run in runs][:2] == pytest.approx([0.866, 1.042], rel=1e-3)
    assert len(runs) == 3
    assert pce24.WINDOW_MW[0] <= best.pout_mw <= pce24.WINDOW_MW[1]
    assert best.pout_mw > 1.0


def test_steep_curve_takes_a_fourth_run():
    curve = power_law(0.5, 2.0)
    best, runs = pce24.search(curve)
    assert len(runs) == 4
    assert pce24.WINDOW_MW[0] <= best.pout_mw <= pce24.WINDOW_MW[1]


# The search prints the closest run, so pout_24ghz fails rather than the bench.
def test_cubic_curve_ends_outside_window():
    curve = power_law(0.5, 3.0)
    best, runs = pce24.search(curve)
    assert len(runs) == pce24.MAX_RUNS
    assert best.pout_mw == pytest.approx(0.8937, rel=1e-3)


@pytest.mark.parametrize("first, count", [
    (0.979, 2), (0.981, 1), (1.019, 1), (1.021, 2),
])
def test_window_edges(first, count):
    curve = power_law(first, 1.0)
    best, runs = pce24.search(curve)
    assert len(runs) == count
    assert pce24.WINDOW_MW[0] <= best.pout_mw <= pce24.WINDOW_MW[1]


def test_never_more_than_four_runs():
    # step over the window
    curve = Curve(lambda drive: 0.5 if drive < 4.5 else 1.5)
    best, runs = pce24.search(curve)
    assert len(runs) == pce24.MAX_RUNS
    assert best.pout_mw == pytest.approx(0.5) or best.pout_mw == pytest.approx(1.5)


@pytest.mark.parametrize("order", [(0.9, 1.05), (1.05, 0.9)])
def test_closest_run_in_both_orders(order):
    runs = [pce24.Run(4.0 + index, output(power), 1.0) for index, power in enumerate(order)]
    assert pce24.chosen(runs).pout_mw == pytest.approx(1.05)


def test_out_of_reach_prints_clamped_run():
    runs = [pce24.Run(5.0, output(0.6), 1.0), pce24.Run(20.0, output(0.3), 1.2)]
    assert pce24.chosen(runs).drive_dbm == 20.0


def test_interpolation_between_bracketing_runs():
    runs = [pce24.Run(0.0, output(0.5), 1.0), pce24.Run(10 * math.log10(3.0), output(1.5), 1.0)]
    drive = pce24.next_drive(runs)
    assert pce24.milliwatts(drive) == pytest.approx(1 + 2 * 0.51)

# ----------------------------------------------------------------------------
#  Log, netlist and command line
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("text, message", [
    ("vout_v = 1.0\n", "lacks vox_max_v"),
    ("vox_max_v = 1.0\n", "lacks vout_v"),
    ("", "lacks vout_v and vox_max_v"),
    ("vout_v = 1.0e+0x1\nvox_max_v = 1.0\n", "not a number"),
    ("vout_v = nan\nvox_max_v = 1.0\n", "not a finite number"),
])
def test_garbled_or_short_log(text, message):
    with pytest.raises(pce24.BenchError, match=message):
        pce24.read_figures(text, "run1.log")


def test_rf_mode_marks_lv_devices_only():
    netlist = (CASES / "pce24_netlist.spice").read_text()
    rewritten = pce24.netlist_in_mode(netlist, "rf")
    marked = [line for line in rewritten.splitlines() if "rfmode=1" in line]
    assert len(marked) == 4 and all("sg13_lv_" in line for line in marked)
    assert pce24.netlist_in_mode(netlist, "standard") == netlist


def run(environment, arguments=()):
    """The command in an interpreter without site packages, as signoff's python3 may be."""
    return subprocess.run([sys.executable, "-S", "-E", str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=SECONDS)


def test_command_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run(environment)
    assert done.returncode == 1 and "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in done.stderr
    assert "pce_pct" not in done.stdout


def test_command_with_unknown_mode():
    done = run(os.environ | {"PCE24_MODE": "nokit"})
    assert done.returncode == 2 and "mode 'nokit'" in done.stderr


def signoff_like(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* test corner\n.temp 27\n.param balun_k=0.75\n.param balun_q=12.0\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    return os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                         "SIGNOFF_NETLIST": str(netlist), "SPICE_USERINIT_DIR": str(folder)}


# OUT held at 1 V
def test_deck_through_ngspice(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["vout_v"]) == pytest.approx(1.0, abs=1e-6)
    assert float(figures["pout_mw"]) == pytest.approx(1.0, abs=1e-5)
    assert float(figures["runs"]) == 1
    assert float(figures["pce_pct"]) == pytest.approx(100 / pce24.milliwatts(pce24.NOMINAL_DBM), rel=1e-4)
    # OP, ON swing about ground
    assert float(figures["vox_max_v"]) > 1.0


def test_deck_failure_is_an_error(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_broken.spice"))
    assert done.returncode == 1 and "ngspice stopped" in done.stderr
    assert "pce_pct" not in done.stdout


@pytest.mark.parametrize("value", ["10", "ten f", "-5f", "10p"])
def test_garbled_added_capacitance(value):
    done = run(os.environ | {"PCE24_ADDED": value})
    assert done.returncode == 2 and "not a number of fF" in done.stderr


def test_added_capacitance_in_deck(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice") | {"PCE24_ADDED": "20f"})
    assert done.returncode == 0, done.stderr
    assert "Cadded op on 20f" in (tmp_path / "run1.sp").read_text().splitlines()


def test_zero_added_capacitance_adds_none(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice") | {"PCE24_ADDED": "0f"})
    assert done.returncode == 0, done.stderr
    assert "Cadded" not in (tmp_path / "run1.sp").read_text()

# ----------------------------------------------------------------------------
#  60 GHz band
# ----------------------------------------------------------------------------


def test_60ghz_band_in_deck(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice"), ["--ghz", "60"])
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "run1.sp").read_text().splitlines()
    assert ".param frequency   = 60e9" in deck and ".param l_primary   = 60p" in deck
    assert ".param max_step    = 0.4p" in deck and ".param l_secondary = 120p" in deck
    assert ".param frequency   = 60e9" in (tmp_path / "balun.sp").read_text().splitlines()
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["eta_ratio"]) == pytest.approx(1.0, abs=0.02)
    assert float(figures["drive_dbm"]) == pce24.BANDS[60].nominal
    assert ".param drive_dbm   = 8.000000" in deck


def test_24ghz_band_is_the_default(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice"))
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "run1.sp").read_text().splitlines()
    assert ".param frequency   = 24e9" in deck and ".param l_primary   = 150p" in deck
    assert ".param time_step   = 0.5p" in deck and ".param max_step    = 1p" in deck


def test_band_keeps_primary_reactance_and_steps_per_cycle():
    low, high = pce24.BANDS[24], pce24.BANDS[60]

    def value(text):
        return float(text.rstrip("p")) * 1e-12 if text.endswith("p") else float(text)
    assert value(low.frequency) * value(low.primary) == pytest.approx(value(high.frequency) * value(high.primary))
    for band in (low, high):
        assert 1 / (value(band.frequency) * value(band.max_step)) == pytest.approx(41.67, rel=0.01)


def test_rf_mode_at_60ghz_needs_a_secondary(tmp_path):
    done = run(signoff_like(tmp_path, CASES / "pce24_fixed_output.spice") | {"PCE24_MODE": "rf"}, ["--ghz", "60"])
    assert done.returncode == 1 and "no secondary is tuned for the rf mode at 60 GHz" in done.stderr


def test_unknown_band_fails():
    done = run(os.environ, ["--ghz", "30"])
    assert done.returncode == 2 and "invalid choice" in done.stderr
