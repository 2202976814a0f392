# ============================================================================
#  test_balun_bench.py  --  balun and source checks of the rectifier bench
# ============================================================================

import importlib.util
import math
import re
from pathlib import Path

import pytest

from conftest import run_deck

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "rectifier"
DECK    = BENCHES / "balun.sp"
SHARED  = BENCHES / "balun_source.inc"
CASES   = ROOT / "tests" / "cases"
SECONDS = 60

# balun_corner.spice and balun_drive.spice
K_Q     = 0.75 * 12.0
DRIVE   = 5.0

spec = importlib.util.spec_from_file_location("pce24", BENCHES / "pce24.py")
pce24 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pce24)


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def efficiency(load):
    """Hand efficiency of the tuned balun with the load at this many times r2."""
    a = K_Q ** 2
    return a * load / ((1 + load) * (1 + load + a))


ETA_MAX = efficiency(math.sqrt(1 + K_Q ** 2))


def simulate(folder, deck=None, shared=None):
    """The deck at the fixed corner and drive, with the shared file beside it."""
    (folder / SHARED.name).write_text(shared or SHARED.read_text())
    includes = [CASES / "balun_corner.spice", CASES / "balun_drive.spice"]
    code, log = run_deck(folder, deck or DECK.read_text(), includes, SECONDS)
    assert code == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal|warning)", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """pce24.py's runner on the fixed corner, with a start-up file of its own."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return pce24.Simulator(tmp_path, CASES / "balun_corner.spice", CASES / "balun_netlist.spice", "standard", "600p")


# ----------------------------------------------------------------------------
#  Deck through ngspice
# ----------------------------------------------------------------------------

def test_hand_figures(tmp_path):
    found = simulate(tmp_path)
    assert found["eta_max"] == pytest.approx(0.80110, abs=5e-6)
    assert found["eta_sim"] == pytest.approx(ETA_MAX, rel=1e-4)
    assert found["eta_ratio"] == pytest.approx(1, abs=1e-4)
    assert found["pav_sim_mw"] == pytest.approx(10 ** (DRIVE / 10), rel=1e-4)
    assert found["pav_ratio"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_other_load_lowers_efficiency(tmp_path, factor):
    deck = edited(DECK.read_text(), "{r_optimum}", f"{{{factor} * r_optimum}}")
    found = simulate(tmp_path, deck)
    expected = efficiency(factor * math.sqrt(1 + K_Q ** 2))
    assert found["eta_sim"] == pytest.approx(expected, rel=1e-4)
    assert found["eta_sim"] < found["eta_max"]
    assert found["eta_ratio"] < 0.98


def test_source_formula_off_by_two(tmp_path):
    shared = edited(SHARED.read_text(), "sqrt(8 * r_source", "sqrt(4 * r_source")
    assert simulate(tmp_path, shared=shared)["pav_ratio"] == pytest.approx(0.5, rel=1e-4)


def test_source_resistance_off_by_two(tmp_path):
    shared = edited(SHARED.read_text(), "Rsource   source     out        {r_source}",
                    "Rsource   source     out        {2 * r_source}")
    assert simulate(tmp_path, shared=shared)["pav_ratio"] < 0.98


def test_primary_resistance_off_by_two(tmp_path):
    shared = edited(SHARED.read_text(), "l_primary / balun_q}", "l_primary / balun_q * 2}")
    assert simulate(tmp_path, shared=shared)["eta_ratio"] < 0.98


def test_secondary_resistance_off_by_two(tmp_path):
    shared = edited(SHARED.read_text(), "l_secondary / balun_q}", "l_secondary / balun_q * 2}")
    assert simulate(tmp_path, shared=shared)["eta_ratio"] < 0.98


def test_decks_share_source_and_balun():
    own = re.compile(r"(?mi)^(vsource|rsource|rprimary|lprimary|lsecond|rsecond|kbalun)\s"
                     r"|^\.param\s+(frequency|l_primary|r_source|v_source|r_primary|r_secondary)\b")
    for deck in (BENCHES / "pce24.sp", DECK):
        text = deck.read_text()
        assert re.search(rf"(?m)^\.include {SHARED.name}$", text), deck
        assert not own.search(text), deck

# ----------------------------------------------------------------------------
#  Through pce24.py
# ----------------------------------------------------------------------------


def test_runner_prints_checks(simulator):
    found = simulator.balun(DRIVE)
    assert set(found) == set(pce24.CHECKS)
    assert found["eta_ratio"] == pytest.approx(1, abs=1e-4)
    assert found["pav_sim_mw"] == pytest.approx(10 ** (DRIVE / 10), rel=1e-4)
    assert "l_secondary = 600p" in (simulator.folder / "balun.sp").read_text()


def test_runner_fails_without_figures(simulator, tmp_path, monkeypatch):
    broken = tmp_path / "broken" / "balun.sp"
    broken.parent.mkdir()
    broken.write_text(edited(pce24.BALUN.read_text(), "print pav_sim_mw pav_ratio\n", ""))
    monkeypatch.setattr(pce24, "BALUN", broken)
    with pytest.raises(pce24.BenchError, match="lacks pav_sim_mw and pav_ratio"):
        simulator.balun(DRIVE)


def test_runner_fails_on_ignored_line(simulator, tmp_path, monkeypatch):
    broken = tmp_path / "broken" / "balun.sp"
    broken.parent.mkdir()
    broken.write_text(edited(pce24.BALUN.read_text(), "Rtie      on         0          1\n",
                             "Rtie      on         0          1\nRstray    op         nowhere\n"))
    monkeypatch.setattr(pce24, "BALUN", broken)
    with pytest.raises(pce24.BenchError, match="not a valid resistor instance line"):
        simulator.balun(DRIVE)


def test_runner_fails_without_shared_file(simulator):
    (simulator.folder / SHARED.name).unlink()
    with pytest.raises(pce24.BenchError, match="ngspice stopped"):
        simulator.balun(DRIVE)


def test_empty_log_fails():
    with pytest.raises(pce24.BenchError, match="lacks eta_sim and eta_max"):
        pce24.read_figures("", Path("balun.log"), pce24.CHECKS)


@pytest.mark.parametrize("value", ["nan", "8.0e-01,0.0e+00", "-inf"])
def test_garbled_figure_fails(value):
    text = "".join(f"{name} = 1.0\n" for name in pce24.CHECKS).replace("eta_ratio = 1.0", f"eta_ratio = {value}")
    with pytest.raises(pce24.BenchError, match="eta_ratio reads"):
        pce24.read_figures(text, Path("balun.log"), pce24.CHECKS)
