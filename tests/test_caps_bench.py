# ============================================================================
#  test_caps_bench.py  --  caps bench deck and its post script
# ============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_deck

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "tiles" / "caps.sp"
SCRIPT  = ROOT / "benches" / "tiles" / "caps.py"
CASES   = ROOT / "tests" / "cases"
SECONDS = 60
HAND    = 8.9 * 8.9 * 1.5 + 2 * (8.9 + 8.9) * 0.04      # fF, the unit at tt

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("caps_post", SCRIPT)
caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(caps)


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematics(tiles, tmp_path_factory):
    """The capacitor tiles' schematics, as the build writes them."""
    folder = tmp_path_factory.mktemp("spice")
    for name in caps.TILES:
        (folder / f"{name}.spice").write_text(tiles[name].spice)
    return folder


def simulate(folder):
    """The deck on the ideal stand-ins, in its own folder, as signoff would run it."""
    return run_deck(folder, DECK.read_text(), [CASES / "caps_hand.spice"], SECONDS)


def post(folder, schematics, log=None):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    command = [sys.executable, str(SCRIPT), str(log or folder / "run.log"), str(schematics)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=SECONDS)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)}


def good_log():
    values = {"unit_top_ff": 121, "unit_bot_ff": 122, "unit_both_ff": 3, "pair_a_ff": 800, "pair_b_ff": 800,
              "binary_c0_ff": 100, "binary_c1_ff": 100, "binary_c2_ff": 200, "binary_c3_ff": 400,
              "binary_c4_ff": 800, "cstr_out_ff": 1600, "carea_ff_um2": 1.5}
    return values


def write_log(folder, values, extra=""):
    text = "Doing analysis at TEMP = 27.000000\n" + "".join(f"{k} = {v:.6e}\n" for k, v in values.items()) + extra
    (folder / "run.log").write_text(text)
    return folder / "run.log"


def failure(done):
    assert done.returncode != 0, done.stdout
    assert "unit_vs_hand" not in done.stdout
    return done.stderr


# ----------------------------------------------------------------------------
#  Figures through ngspice
# ----------------------------------------------------------------------------

def test_figures_of_hand_tiles(tmp_path, schematics):
    code, log = simulate(tmp_path)
    assert code == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal|warning)", log), log
    done = post(tmp_path, schematics)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["unit_cap_ff"] == pytest.approx(120, rel=1e-3)
    assert found["unit_hand_ff"] == pytest.approx(HAND, rel=1e-4)
    assert found["unit_vs_hand"] == pytest.approx(120 / HAND, rel=1e-3)
    assert found["unit_top_sub_ff"] == pytest.approx(1, rel=1e-2)
    assert found["unit_plate_margin_ff"] == pytest.approx(1, rel=1e-2)
    assert found["pair_ratio_error_pct"] == pytest.approx(0.4, rel=1e-2)
    assert found["binary_ratio_error_pct"] == pytest.approx(10, rel=1e-2)
    assert found["cstr_vs_hand"] == pytest.approx(1600 / (16 * HAND), rel=1e-3)


# ----------------------------------------------------------------------------
#  Figures from written values
# ----------------------------------------------------------------------------

def test_swapped_plate_turns_margin_negative(tmp_path, schematics):
    values = good_log() | {"unit_top_ff": 122, "unit_bot_ff": 121}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["unit_plate_margin_ff"] == pytest.approx(-1)


def test_factor_two_shows(tmp_path, schematics):
    values = good_log() | {"unit_top_ff": 241, "unit_bot_ff": 242}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert printed(done.stdout)["unit_vs_hand"] == pytest.approx(240 / HAND, rel=1e-4)


@pytest.mark.parametrize("c0, c3, worst", [(110, 352, -12), (112, 380, 12)])
def test_binary_worst_in_both_orders(tmp_path, schematics, c0, c3, worst):
    values = good_log() | {"binary_c0_ff": c0, "binary_c3_ff": c3}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert printed(done.stdout)["binary_ratio_error_pct"] == pytest.approx(worst)


@pytest.mark.parametrize("a, b, error", [(804, 800, 0.5), (800, 804, -0.4975)])
def test_pair_in_both_orders(tmp_path, schematics, a, b, error):
    values = good_log() | {"pair_a_ff": a, "pair_b_ff": b}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert printed(done.stdout)["pair_ratio_error_pct"] == pytest.approx(error, rel=1e-3)


# ----------------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------------

def test_missing_log(tmp_path, schematics):
    assert "no bench log" in failure(post(tmp_path, schematics))


def test_no_log_named(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=SECONDS)
    assert "SIGNOFF_DIR" in failure(done)


def test_figure_missing(tmp_path, schematics):
    values = good_log()
    del values["pair_b_ff"]
    assert "lacks pair_b_ff" in failure(post(tmp_path, schematics, write_log(tmp_path, values)))


@pytest.mark.parametrize("text", ["1.0e+0x1", "", "nan", "-1.0e+02", "0.0"])
def test_garbled_figure(tmp_path, schematics, text):
    values = good_log()
    del values["cstr_out_ff"]
    log = write_log(tmp_path, values, f"cstr_out_ff = {text}\n")
    assert "cstr_out_ff reads" in failure(post(tmp_path, schematics, log))


def test_figure_printed_twice(tmp_path, schematics):
    log = write_log(tmp_path, good_log(), "pair_a_ff = 8.0e+02\n")
    assert "printed twice" in failure(post(tmp_path, schematics, log))


def test_schematic_missing(tmp_path, schematics):
    folder = tmp_path / "spice"
    shutil.copytree(schematics, folder)
    (folder / "tile_cap_pair.spice").unlink()
    assert "no schematic" in failure(post(tmp_path, folder, write_log(tmp_path, good_log())))


def test_schematic_without_units(tmp_path, schematics):
    folder = tmp_path / "spice"
    shutil.copytree(schematics, folder)
    (folder / "tile_cap_cstr.spice").write_text(".subckt tile_cap_cstr OUT VSS\n.ends\n")
    assert "holds no cap_cmim unit" in failure(post(tmp_path, folder, write_log(tmp_path, good_log())))


def test_kit_model_missing(tmp_path, schematics, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "no kit model file" in failure(post(tmp_path, schematics, write_log(tmp_path, good_log())))


@pytest.mark.parametrize("text", [".model cmim_core C (CJ=cap_carea)\n", "* no model here\n"])
def test_kit_model_without_sidewall(tmp_path, text):
    with pytest.raises(caps.CapsError, match="gives no CJSW"):
        caps.sidewall_density(text, tmp_path / "capacitors_mod.lib")


def test_kit_sidewall_read():
    text = "* x\n.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
    assert caps.sidewall_density(text, Path("capacitors_mod.lib")) == pytest.approx(0.04)
