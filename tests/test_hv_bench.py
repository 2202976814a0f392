# ============================================================================
#  test_hv_bench.py  --  hv bench deck and its post script
# ============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_deck

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "tiles" / "hv.sp"
SCRIPT  = ROOT / "benches" / "tiles" / "hv.py"
CONFIG  = ROOT / "signoff" / "tiles.toml"
CASES   = ROOT / "tests" / "cases"
SECONDS = 60
COX_SS  = 3.9 * 8.8541878128e-12 / (6.945e-9 * 1.04) * 1e3     # fF/um2, the card at ss
HAND    = COX_SS * 8 * 5                                         # fF, the 8/5 unit at ss
KIT     = {"r_g0_tohm": 1.7, "r_g200_tohm": 10.8, "r_g400_tohm": 12.7}
INPUTS  = {"gate_vs_hand": "gate_ff", "r_g0_vs_kit": "r_g0_tohm", "r_g200_vs_kit": "r_g200_tohm",
           "r_g400_vs_kit": "r_g400_tohm"}

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("hv_post", SCRIPT)
hv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hv)


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematics(tiles, tmp_path_factory):
    """The hv unit tile's schematic, as the build writes it."""
    folder = tmp_path_factory.mktemp("spice")
    (folder / f"{hv.TILE}.spice").write_text(tiles[hv.TILE].spice)
    return folder


def post(folder, schematics, log=None):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    command = [sys.executable, str(SCRIPT), str(log or folder / "run.log"), str(schematics)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=SECONDS)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)}


def good_log():
    return {"r_g0_tohm": 1.6, "r_g200_tohm": 10.4, "r_g400_tohm": 12.4, "toxo_factor": 1.04, "gate_ff": 174}


def write_log(folder, values, extra=""):
    text = "Doing analysis at TEMP = 85.000000\n" + "".join(f"{k} = {v:.10e}\n" for k, v in values.items()) + extra
    (folder / "run.log").write_text(text)
    return folder / "run.log"


def failure(done):
    assert done.returncode != 0, done.stdout
    assert "_vs_" not in done.stdout
    return done.stderr


def rows():
    """The configuration's rows on this bench, by the post script's figure."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {row["figure"].split(".", 1)[1]: row for row in config["spec"] if row["figure"].startswith("hv.")}


def unit_of(figure):
    """What one unit of the figure's input reads, so that the figure is 1."""
    return HAND if figure == "gate_vs_hand" else KIT[INPUTS[figure]]


# ----------------------------------------------------------------------------
#  Figures through ngspice
# ----------------------------------------------------------------------------

def test_figures_of_hand_tiles(tmp_path, schematics):
    code, log = run_deck(tmp_path, DECK.read_text(), [CASES / "hv_hand.spice"], SECONDS)
    assert code == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal|warning)", log), log
    done = post(tmp_path, schematics)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["cox_ff_um2"] == pytest.approx(COX_SS, rel=1e-5)
    assert found["gate_hand_ff"] == pytest.approx(HAND, rel=1e-5)
    assert found["gate_vs_hand"] == pytest.approx(180 / HAND, rel=1e-4)
    assert found["r_g0_vs_kit"] == pytest.approx(1.6 / 1.7, rel=1e-4)
    assert found["r_g200_vs_kit"] == pytest.approx(6.6 / 10.8, rel=1e-4)
    assert found["r_g400_vs_kit"] == pytest.approx(11.6 / 12.7, rel=1e-4)


# ----------------------------------------------------------------------------
#  Rows
# ----------------------------------------------------------------------------

def test_every_figure_has_its_row():
    held = rows()
    assert sorted(held) == sorted(INPUTS)
    for figure in ("r_g0_vs_kit", "r_g200_vs_kit", "r_g400_vs_kit"):
        assert held[figure]["corners"] == ["slow_hot"]


# A factor of 2 either way lies outside every row.
@pytest.mark.parametrize("figure", sorted(INPUTS))
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_two_fails_row(figure, factor):
    row = rows()[figure]
    assert not row["min"] <= factor <= row["max"]


# Just past each limit the printed figure leaves the row, and just inside
# it stays.
@pytest.mark.parametrize("figure", sorted(INPUTS))
@pytest.mark.parametrize("bound, step, inside", [
    ("min", 0.999, False), ("min", 1.001, True), ("max", 1.001, False), ("max", 0.999, True),
])
def test_value_at_limit(tmp_path, schematics, figure, bound, step, inside):
    row = rows()[figure]
    values = good_log() | {INPUTS[figure]: row[bound] * step * unit_of(figure)}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert done.returncode == 0, done.stderr
    value = printed(done.stdout)[figure]
    assert value == pytest.approx(row[bound] * step, rel=1e-5)
    assert (row["min"] <= value <= row["max"]) == inside


def test_oxide_factor_of_the_corner(tmp_path, schematics):
    values = good_log() | {"toxo_factor": 0.96}
    done = post(tmp_path, schematics, write_log(tmp_path, values))
    assert printed(done.stdout)["gate_hand_ff"] == pytest.approx(HAND * 1.04 / 0.96, rel=1e-5)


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


@pytest.mark.parametrize("name", sorted(good_log()))
def test_figure_missing(tmp_path, schematics, name):
    values = good_log()
    del values[name]
    assert f"lacks {name}" in failure(post(tmp_path, schematics, write_log(tmp_path, values)))


@pytest.mark.parametrize("text", ["1.0e+0x1", "", "nan", "inf", "-1.2e+01", "0.0"])
def test_garbled_or_not_positive(tmp_path, schematics, text):
    values = good_log()
    del values["r_g200_tohm"]
    log = write_log(tmp_path, values, f"r_g200_tohm = {text}\n")
    assert "r_g200_tohm reads" in failure(post(tmp_path, schematics, log))


def test_figure_printed_twice(tmp_path, schematics):
    log = write_log(tmp_path, good_log(), "gate_ff = 1.7e+02\n")
    assert "printed twice" in failure(post(tmp_path, schematics, log))


def test_schematic_missing(tmp_path, schematics):
    folder = tmp_path / "spice"
    shutil.copytree(schematics, folder)
    (folder / f"{hv.TILE}.spice").unlink()
    assert "no schematic" in failure(post(tmp_path, folder, write_log(tmp_path, good_log())))


@pytest.mark.parametrize("body, says", [
    ("", "holds 0 sg13_hv_pmos devices"),
    ("XM0 D G S W sg13_hv_pmos w=8u l=5u ng=1\nXM1 D G S W sg13_hv_pmos w=8u l=5u ng=1\n", "holds 2"),
    ("XM0 D G S W sg13_hv_pmos w=8 l=5u ng=1\n", "gives no w, l in um and ng"),
    ("XM0 D G S W sg13_hv_pmos w=0u l=5u ng=1\n", "of no area"),
])
def test_schematic_garbled(tmp_path, schematics, body, says):
    folder = tmp_path / "spice"
    shutil.copytree(schematics, folder)
    (folder / f"{hv.TILE}.spice").write_text(f".subckt {hv.TILE} D G S W\n{body}.ends\n")
    assert says in failure(post(tmp_path, folder, write_log(tmp_path, good_log())))


def test_kit_card_missing(tmp_path, schematics, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "no kit model card" in failure(post(tmp_path, schematics, write_log(tmp_path, good_log())))


def test_kit_unset(tmp_path, schematics, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in failure(post(tmp_path, schematics, write_log(tmp_path, good_log())))


CARD = (".model sg13g2_hv_nmos_psp psp103va type = 1\n+ toxo = '7.0e-09*sg13g2_hv_nmos_toxo' epsroxo = 3.9\n"
        ".model sg13g2_hv_pmos_psp psp103va             type          =  -1\n"
        "+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'                                            "
        "epsroxo       =  3.9                         nsubo         =  4.2268e+23\n"
        "+ toxovo        =  '6.945e-09*sg13g2_hv_pmos_toxovo'\n"
        ".model sg13g2_hv_pmos_psp_rf pspnqs103va type = -1\n+ toxo = '9.9e-09*sg13g2_hv_pmos_toxo' epsroxo = 4.1\n")


def test_kit_card_read():
    assert hv.oxide(CARD, Path("card.lib")) == (6.945e-9, 3.9)


@pytest.mark.parametrize("text, says", [
    (CARD.replace(".model sg13g2_hv_pmos_psp psp103va", ".model other psp103va"), "holds no .model"),
    (CARD.replace("'6.945e-09*sg13g2_hv_pmos_toxo'", "6.945e-09"), "gives no toxo"),
    (CARD.replace("epsroxo       =  3.9", "epsr = 3.9"), "gives no toxo"),
    (CARD.replace("'6.945e-09*sg13g2_hv_pmos_toxo'", "'0.0*sg13g2_hv_pmos_toxo'"), "not both positive"),
])
def test_kit_card_garbled(text, says):
    with pytest.raises(hv.HvError, match=says):
        hv.oxide(text, Path("card.lib"))
