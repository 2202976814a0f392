# ============================================================================
#  test_balance.py  --  balance bench deck and its post script
# ============================================================================

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_deck

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "benches" / "tiles" / "balance.sp"
SCRIPT  = ROOT / "benches" / "tiles" / "balance.py"
CASES   = ROOT / "tests" / "cases"
CONFIG  = ROOT / "signoff" / "tiles.toml"
TILE    = "tile_nmos_xpair8"
SECOND  = "tile_nmos_xpair4"
PMOS    = "tile_pmos_xpair16"
DPAIR   = "tile_pmos_hv_dpair24"
DPAIR8  = "tile_pmos_hv_dpair8"
SECONDS = 60

# a diff pair's lines for logs that test the cross pairs
DPAIR_LINES = [f"{DPAIR}_ga_ff = 2.4e+01", f"{DPAIR}_gb_ff = 2.43e+01"]


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def simulate(folder, fixtures, deck=None):
    """Run the deck on the fixture cells in its own folder, as signoff would."""
    # default PMOS pair and diff pair
    if not any(name.startswith("balance_pmos") for name in fixtures):
        fixtures = [*fixtures, "balance_pmos.spice"]
    if not any(name.startswith("balance_dpair24") for name in fixtures):
        fixtures = [*fixtures, "balance_dpair24.spice"]
    return run_deck(folder, deck or DECK.read_text(), [CASES / name for name in fixtures], SECONDS)


def post(folder, argument=None):
    """Run the post script from the project root, with SIGNOFF_DIR set or a log given."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    command = [sys.executable, str(SCRIPT)] + ([str(argument)] if argument else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=SECONDS)


def printed(text, name):
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    assert len(values) == 1, f"expected one line '{name} = number', found {values}"
    return float(values[0])


def balance(folder, fixtures, deck=None, figure="dcap_ff"):
    """The deck's log and one figure, from a clean run of both."""
    code, log = simulate(folder, fixtures, deck)
    assert code == 0, log
    assert not re.search(r"(?mi)^\s*(error|fatal|warning)", log), log

    done = post(folder)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().count("\n") == 1, done.stdout
    printed(done.stdout, "gate_dcap_ff" if figure == "dcap_ff" else "dcap_ff")
    return log, printed(done.stdout, figure)


def with_second_tile(first, present=TILE, second=SECOND):
    """The deck with a second tile added by copying every line that names the present tile."""
    lines = []
    for line in DECK.read_text().split("\n"):
        if present in line:
            copy = line.replace(present, second)
            lines += [copy, line] if first == second else [line, copy]
        else:
            lines.append(line)
    return "\n".join(lines)


def row_limit(name):
    """max of a spec row of the tile configuration."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{CONFIG} holds {len(rows)} rows named {name}"
    return rows[0]["max"]


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder / "run.log"


def failure(done):
    assert done.returncode != 0, done.stdout
    assert "dcap_ff" not in done.stdout
    return done.stderr


# ----------------------------------------------------------------------------
#  Figures through ngspice
# ----------------------------------------------------------------------------

def test_capacitor_tile_balance(tmp_path):
    _, figure = balance(tmp_path, ["balance_hand.spice"])
    assert figure == pytest.approx(0.5, rel=0.01)


def test_capacitance_of_whole_net(tmp_path):
    log, _ = balance(tmp_path, ["balance_hand.spice"])
    assert printed(log, f"{TILE}_op_ff") == pytest.approx(10.0, rel=0.01)
    assert printed(log, f"{TILE}_on_ff") == pytest.approx(10.5, rel=0.01)


@pytest.mark.parametrize("fixture, expected", [("balance_over.spice", 1.05), ("balance_inside.spice", 0.95)])
def test_near_limit(tmp_path, fixture, expected):
    _, figure = balance(tmp_path, [fixture])
    assert figure == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first", [TILE, SECOND])
def test_largest_of_two_tiles(tmp_path, first):
    log, figure = balance(tmp_path, ["balance_hand.spice", "balance_xpair4.spice"], with_second_tile(first))
    order = re.findall(r"(?m)^(tile_\w+)_op_ff\s*=", log)
    assert order[0] == first and sorted(order) == sorted([TILE, SECOND, PMOS])
    assert figure == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("fixture, expected", [("balance_pmos.spice", 0.5), ("balance_pmos_worse.spice", 0.9)])
def test_pmos_pair_counted(tmp_path, fixture, expected):
    log, figure = balance(tmp_path, ["balance_hand.spice", fixture])
    assert printed(log, f"{PMOS}_op_ff") == pytest.approx(5.0, rel=0.01)
    assert figure == pytest.approx(expected, rel=0.01)


def test_diff_pair_gate_balance(tmp_path):
    log, figure = balance(tmp_path, ["balance_hand.spice", "balance_dpair24.spice"], figure="gate_dcap_ff")
    assert printed(log, f"{DPAIR}_ga_ff") == pytest.approx(24.0, rel=0.01)
    assert printed(log, f"{DPAIR}_gb_ff") == pytest.approx(24.3, rel=0.01)
    assert figure == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("fixture, expected, past", [
    ("balance_dpair24_over.spice",   1.05, True),
    ("balance_dpair24_inside.spice", 0.95, False),
])
def test_gate_balance_near_limit(tmp_path, fixture, expected, past):
    _, figure = balance(tmp_path, ["balance_hand.spice", fixture], figure="gate_dcap_ff")
    assert figure == pytest.approx(expected, rel=0.01)
    assert (figure > row_limit("dpair_gate_balance")) is past


@pytest.mark.parametrize("first", [DPAIR, DPAIR8])
def test_largest_of_two_diff_pairs(tmp_path, first):
    deck = with_second_tile(first, DPAIR, DPAIR8)
    log, figure = balance(tmp_path, ["balance_hand.spice", "balance_dpair8.spice"], deck, figure="gate_dcap_ff")
    order = re.findall(r"(?m)^(tile_\w+)_ga_ff\s*=", log)
    assert order == [first, DPAIR8 if first == DPAIR else DPAIR]
    assert figure == pytest.approx(0.7, rel=0.01)


# ----------------------------------------------------------------------------
#  Figures from written logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lines", [
    ["tile_a_op_ff = 1.0e+01", "tile_a_on_ff = 1.2e+01", "tile_b_op_ff = 2.0e+01", "tile_b_on_ff = 2.05e+01"],
    ["tile_b_op_ff = 2.0e+01", "tile_b_on_ff = 2.05e+01", "tile_a_op_ff = 1.0e+01", "tile_a_on_ff = 1.2e+01"],
])
def test_largest_of_two_logged_tiles(tmp_path, lines):
    path = write_log(tmp_path, "\n".join(["Doing analysis at TEMP = 27.000000", *lines, *DPAIR_LINES, ""]))
    done = post(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "dcap_ff") == pytest.approx(2.0, rel=0.01)
    assert printed(done.stdout, "gate_dcap_ff") == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("lines", [
    ["tile_c_ga_ff = 3.0e+01", "tile_c_gb_ff = 3.07e+01", "tile_d_ga_ff = 1.2e+01", "tile_d_gb_ff = 1.0e+01"],
    ["tile_d_ga_ff = 1.2e+01", "tile_d_gb_ff = 1.0e+01", "tile_c_ga_ff = 3.0e+01", "tile_c_gb_ff = 3.07e+01"],
])
def test_largest_of_two_logged_diff_pairs(tmp_path, lines):
    path = write_log(tmp_path, "\n".join([f"{TILE}_op_ff = 1.0e+01", f"{TILE}_on_ff = 1.01e+01", *lines, ""]))
    done = post(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "gate_dcap_ff") == pytest.approx(2.0, rel=0.01)
    assert printed(done.stdout, "dcap_ff") == pytest.approx(0.1, rel=0.01)


# ----------------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------------

def test_missing_log(tmp_path):
    assert "run.log" in failure(post(tmp_path))


def test_log_without_tiles(tmp_path):
    write_log(tmp_path, "Doing analysis at TEMP = 27.000000\n")
    assert "no tile" in failure(post(tmp_path))


@pytest.mark.parametrize("value", ["1.0e+0x1", "", "nan", "1.0e+01,0.0e+00x"])
def test_garbled_number(tmp_path, value):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n{TILE}_on_ff = {value}\n")
    assert "number" in failure(post(tmp_path, path))


@pytest.mark.parametrize("value", ["2.4e+0x1", "", "inf", "2.4e+01 fF"])
def test_garbled_gate_value(tmp_path, value):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n{TILE}_on_ff = 1.0e+01\n"
                               f"{DPAIR}_ga_ff = 2.4e+01\n{DPAIR}_gb_ff = {value}\n")
    assert f"{DPAIR} GB reads" in failure(post(tmp_path, path))


def test_one_net_missing(tmp_path):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n")
    assert "lacks its ON net" in failure(post(tmp_path, path))


def test_gate_line_missing(tmp_path):
    path = write_log(tmp_path, "\n".join([f"{TILE}_op_ff = 1.0e+01", f"{TILE}_on_ff = 1.0e+01", DPAIR_LINES[0], ""]))
    assert f"{DPAIR} lacks its GB net" in failure(post(tmp_path, path))


def test_log_without_diff_pair(tmp_path):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n{TILE}_on_ff = 1.0e+01\n")
    assert "no diff-pair tile" in failure(post(tmp_path, path))


def test_log_without_cross_pair(tmp_path):
    path = write_log(tmp_path, "\n".join([*DPAIR_LINES, ""]))
    assert "no cross-pair tile" in failure(post(tmp_path, path))


def test_tile_of_both_kinds(tmp_path):
    path = write_log(tmp_path, "\n".join([f"{TILE}_op_ff = 1.0e+01", f"{TILE}_on_ff = 1.0e+01",
                                          f"{TILE}_ga_ff = 1.0e+01", *DPAIR_LINES, ""]))
    assert "both a cross pair and a diff pair" in failure(post(tmp_path, path))


@pytest.mark.parametrize("value", ["0.000000e+00", "-1.0e+01"])
def test_capacitance_not_positive(tmp_path, value):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n{TILE}_on_ff = {value}\n")
    assert "not positive" in failure(post(tmp_path, path))


def test_net_printed_twice(tmp_path):
    path = write_log(tmp_path, f"{TILE}_op_ff = 1.0e+01\n{TILE}_on_ff = 1.0e+01\n{TILE}_op_ff = 1.1e+01\n")
    assert "twice" in failure(post(tmp_path, path))


def test_tile_without_on_port(tmp_path):
    code, log = simulate(tmp_path, ["balance_no_on.spice"])
    done = post(tmp_path)
    assert code != 0 or done.returncode != 0, log


def test_tile_with_bare_on_port(tmp_path):
    code, log = simulate(tmp_path, ["balance_lost_on.spice"])
    assert code == 0, log
    assert "not positive" in failure(post(tmp_path))


# ----------------------------------------------------------------------------
#  Deck coverage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nets, expected", [
    (("op", "on"), ["tile_nmos_xpair8", "tile_pmos_xpair16"]),
    (("ga", "gb"), [DPAIR]),
])
def test_deck_measures_every_pair(tiles, nets, expected):
    pairs = sorted(name for name, tile in tiles.items() if {net.upper() for net in nets} <= set(tile.ports))
    assert pairs == expected
    deck = DECK.read_text()
    for name in pairs:
        ports = len(tiles[name].ports)
        for net in nets:
            instance = re.search(rf"(?m)^X{name}_{net}\s+(.*)$", deck)
            assert instance, f"{name} {net.upper()} is not instantiated"

            # driven net alone, others grounded
            driven = tiles[name].ports.index(net.upper())
            nodes = ["0"] * ports
            nodes[driven] = f"{name}_{net}"
            assert instance[1].split() == nodes + [name]
            assert re.search(rf"(?m)^let {name}_{net}_ff\s*=\s*abs\(imag\(i\(v{name}_{net}\)\)\)", deck)
            assert re.search(rf"(?m)^print .*\b{name}_{net}_ff\b", deck)
