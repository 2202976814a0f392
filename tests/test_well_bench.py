# ============================================================================
#  test_well_bench.py  --  loop gain, offsets and hand figures of the well bench
# ============================================================================

import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
NETLIST = CASES / "well_amplifier.spice"

# sibling imports, as when run
sys.path.insert(0, str(ROOT / "benches" / "amplifier"))
import operating  # noqa: E402
import well       # noqa: E402

GM      = 2e-6              # S, stand-in loop transconductance
G_OUT   = 1e-9              # S, at the well
C_WELL  = 140e-15           # F, at the well
C_GATE  = 70e-15            # F, MF2's gate
FREQUENCIES = [10 ** (1 + index / 20) for index in range(161)]


def one_pole(gain, pole_hz):
    return [gain / complex(1, frequency / pole_hz) for frequency in FREQUENCIES]


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def test_copy_moves_each_diode_gate_to_its_own_pin():
    copy = well.loop_copy(NETLIST.read_text())
    assert copy.splitlines()[0] == ".subckt pr_well_loop MP MN IREF WP WN GP GN VDD VSS"
    assert "XMFP2 WP GP TP TP sg13_hv_pmos w=8u l=5u ng=1 m=2" in copy
    assert "XMFN2 WN GN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2" in copy
    assert "XMFP1 DP MP TP TP sg13_hv_pmos w=8u l=5u ng=1 m=2" in copy
    assert len(copy.splitlines()) == len(well.subckt_lines(NETLIST.read_text(), "pr_well"))


@pytest.mark.parametrize("old, new, says", [
    (".subckt pr_well MP MN IREF WP WN VDD VSS", ".subckt pr_well MP MN IREF WP WN VSS VDD", "ports"),
    ("XMFP2 WP WP TP TP", "XMFP2 WP TP TP TP", "not a diode"),
    ("XMFN2 WN WN TN TN", "XMFX2 WN WN TN TN", "0 instances XMFN2"),
    ("XMFN2 WN WN TN TN", "XMFN2 WN WN TN TN sg13_hv_pmos w=8u l=5u ng=1 m=2\nXMFN2 WN WN TN TN", "2 instances"),
    (".subckt pr_well MP", ".subckt pr_wel MP", "0 .subckt pr_well"),
])
def test_copy_refuses(old, new, says):
    text = NETLIST.read_text()
    assert old in text
    with pytest.raises(well.BenchError, match=says):
        well.loop_copy(text.replace(old, new, 1))


def test_subckt_without_its_end_fails():
    text = NETLIST.read_text()
    with pytest.raises(well.BenchError, match="no .ends"):
        well.subckt_lines(text[:text.rindex(".ends")], "pr_well")


def test_units_of_each_well_and_their_gates():
    units = well.well_units(NETLIST.read_text())
    assert [device.name for device in units["WP"]] == ["XMRP1", "XMRP2", "XMSP1", "XMSP2"]
    assert [device.name for device in units["WN"]] == ["XMRN1", "XMRN2", "XMSN1", "XMSN2"]
    lines = well.load_lines(units).splitlines()
    assert lines[0].split() == ["xdiode_wp", "wp", "0", "ddnwpsub", "ab=1.071360e-10", "pb=4.416000e-05"]
    assert lines[1].split() == ["xload_xmrp1", "vref", "gpr", "vref", "wp", "sg13_hv_pmos",
                                "w=3e-07", "l=1e-05", "ng=1", "m=1"]
    assert lines[3].split()[2] == "vdd"
    assert len(lines) == 10


def test_unit_with_an_undriven_gate_fails():
    text = NETLIST.read_text().replace("XMSP1 XP RSTB MP WP", "XMSP1 XP RST MP WP")
    with pytest.raises(well.BenchError, match="gate on RST"):
        well.well_units(text)


def test_well_without_units_fails():
    text = re.sub(r"^(XM[RS]N\d \S+ \S+ \S+) WN", r"\1 VDD", NETLIST.read_text(), flags=re.MULTILINE)
    with pytest.raises(well.BenchError, match="no unit of the amplifier sits in WN"):
        well.well_units(text)


def test_circuits_hold_the_copy_only_in_the_loop_decks():
    decks = well.circuits(NETLIST.read_text())
    assert "pr_well_loop" not in decks["follower"]
    assert "xwell  vref  vref  iref  wp  wn  vddw  0  pr_well\n" in decks["follower"]
    for kind in ("injection", "break"):
        assert decks[kind].startswith(".subckt pr_well_loop ")
        assert "gp  gn  vddw  0  pr_well_loop" in decks[kind]
    assert "Lbreak_p" in decks["break"] and "Vinj_p" not in decks["break"]
    assert "Vinj_n" in decks["injection"] and "Lbreak_n" not in decks["injection"]


# ----------------------------------------------------------------------------
#  Loop gain
# ----------------------------------------------------------------------------


def test_one_pole_unity_and_margin():
    gain, pole = 2500.0, 800.0
    start_db, unity, margin = well.unity(FREQUENCIES, one_pole(gain, pole))
    expected = pole * math.sqrt(gain ** 2 - 1)
    assert start_db == pytest.approx(20 * math.log10(abs(one_pole(gain, pole)[0])), abs=1e-9)
    assert unity == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / pole)), abs=0.01)


def test_two_pole_margin():
    gain, first, second = 2500.0, 800.0, 2e6
    loop = [gain / (complex(1, f / first) * complex(1, f / second)) for f in FREQUENCIES]
    _, unity, margin = well.unity(FREQUENCIES, loop)
    exact = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    assert abs(loop[0]) and margin == pytest.approx(exact, abs=0.1)
    assert 50 < margin < 60


@pytest.mark.parametrize("first, second", [(40, 80), (80, 40)])
def test_first_fall_through_unity_wins(first, second):
    loop = [complex(10.0, 0)] * first + [complex(0.5, -0.5)] * 20 + [complex(2.0, -1)] * second
    loop += [complex(0.1, -0.1)] * (len(FREQUENCIES) - len(loop))
    _, unity, _ = well.unity(FREQUENCIES, loop)
    assert FREQUENCIES[first - 1] < unity < FREQUENCIES[first]


@pytest.mark.parametrize("first, passes", [(1.0001, True), (1.0, False), (0.9999, False)])
def test_loop_just_above_and_at_unity_at_the_start(first, passes):
    loop = [complex(first, 0)] + [complex(0.5, -0.5)] * (len(FREQUENCIES) - 1)
    if passes:
        assert well.unity(FREQUENCIES, loop)[1] > FREQUENCIES[0]
    else:
        with pytest.raises(well.BenchError, match="not above 1"):
            well.unity(FREQUENCIES, loop)


@pytest.mark.parametrize("degrees, passes", [(89.9, True), (-89.9, True), (90.1, False), (-90.1, False)])
def test_sense_of_the_feedback(degrees, passes):
    start = cmath.rect(100.0, math.radians(degrees))
    loop = [start] + [start * 0.001] * (len(FREQUENCIES) - 1)
    if passes:
        well.unity(FREQUENCIES, loop)
    else:
        with pytest.raises(well.BenchError, match="positive"):
            well.unity(FREQUENCIES, loop)


def test_swapped_sense_fails():
    with pytest.raises(well.BenchError, match="positive"):
        well.unity(FREQUENCIES, [-value for value in one_pole(2500.0, 800.0)])


@pytest.mark.parametrize("loop, says", [
    (one_pole(1e9, 10.0), "stays at or above 1"),
    (one_pole(2500.0, 800.0)[:-1], "make no sweep"),
    ([complex(math.nan, 0)] + one_pole(2500.0, 800.0)[1:], "not finite"),
])
def test_loops_without_a_figure(loop, says):
    with pytest.raises(well.BenchError, match=says):
        well.unity(FREQUENCIES, loop)


def test_falling_frequencies_fail():
    with pytest.raises(well.BenchError, match="do not rise"):
        well.unity(FREQUENCIES[::-1], one_pole(2500.0, 800.0))


def test_phase_runs_on_past_half_a_turn():
    loop = [cmath.rect(1.0, math.radians(-degrees)) for degrees in range(0, 400, 10)]
    assert well.unwrapped(loop)[-1] == pytest.approx(-390.0)


def test_double_injection_recovers_the_loop():
    for frequency in (1e2, 1e5, 3e6):
        omega = 2 * math.pi * frequency
        out, gate = complex(G_OUT, omega * C_WELL), complex(0, omega * C_GATE)
        voltage = (GM + gate) / out
        current = (GM + out) / gate
        assert well.middlebrook([voltage], [current])[0] == pytest.approx(GM / (out + gate), rel=1e-12)


def test_gain_bandwidth_of_one_pole():
    assert well.bandwidth(FREQUENCIES, one_pole(2500.0, 800.0)) == pytest.approx(2500.0 * 800.0, rel=2e-3)


@pytest.mark.parametrize("degrees, passes", [(-99.9, True), (-100.1, False), (-80.1, True), (-79.9, False)])
def test_gain_bandwidth_needs_a_range_of_one_pole(degrees, passes):
    loop = [cmath.rect(10.0, 0.0), cmath.rect(5.0, math.radians(degrees)), cmath.rect(1.0, math.radians(-170))]
    if passes:
        assert well.bandwidth(FREQUENCIES[:3], loop) == pytest.approx(5.0 * FREQUENCIES[1])
    else:
        with pytest.raises(well.BenchError, match="no range of one pole"):
            well.bandwidth(FREQUENCIES[:3], loop)


# ----------------------------------------------------------------------------
#  Worst and least
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("values, picked", [
    ({"P": -2.0, "N": 1.0}, ("P", -2.0)),
    ({"P": 1.0, "N": -2.0}, ("N", -2.0)),
    ({"P": 0.5, "N": 0.7}, ("N", 0.7)),
    ({"P": -0.7, "N": 0.7}, ("P", -0.7)),
])
def test_worse_offset_by_magnitude(values, picked):
    assert well.worst(values) == picked


@pytest.mark.parametrize("values, picked", [
    ({"P": 61.0, "N": 72.0}, ("P", 61.0)),
    ({"P": 72.0, "N": 61.0}, ("N", 61.0)),
])
def test_least_margin(values, picked):
    assert well.least(values) == picked


@pytest.mark.parametrize("pick", [well.worst, well.least])
def test_nothing_to_pick(pick):
    with pytest.raises(well.BenchError, match="no value"):
        pick({})


# ----------------------------------------------------------------------------
#  Raw files
# ----------------------------------------------------------------------------


def raw_text(names, rows):
    """An ASCII raw file of an AC run as ngspice writes it."""
    head = ["Title: * well", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names) + 1}",
            f"No. Points: {len(rows)}", "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    lines = ["Values:"]
    for index, (frequency, values) in enumerate(rows):
        lines.append(f" {index}\t{frequency:.15e},0.000000000000000e+00")
        lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values]
    return "\n".join(head + lines) + "\n"


def test_complex_columns(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(["v(wp)", "v(gp)"], [(10.0, [1 - 2j, 1]), (100.0, [0.5j, 1])]))
    frequencies, data = well.columns(path, ("v(wp)", "v(gp)"))
    assert frequencies == [10.0, 100.0]
    assert data["v(wp)"] == [1 - 2j, 0.5j]


@pytest.mark.parametrize("mangle, says", [
    (lambda text: text.replace("-2.000000000000000e+00", "abc"), "value that is no number"),
    (lambda text: text.replace("Flags: complex", "Flags: real"), "no complex variables"),
    (lambda text: text[:text.rindex("\t")], "do not fill"),
    (lambda text: text.replace("v(gp)", "v(gn)"), "lacks v\\(gp\\)"),
    (lambda text: text.replace("frequency\tfrequency", "time\ttime"), "not frequency"),
])
def test_garbled_raw_files_fail(tmp_path, mangle, says):
    path = tmp_path / "run.raw"
    path.write_text(mangle(raw_text(["v(wp)", "v(gp)"], [(10.0, [1 - 2j, 1]), (100.0, [0.5j, 1])])))
    with pytest.raises(well.BenchError, match=says):
        well.columns(path, ("v(wp)", "v(gp)"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(well.BenchError, match="does not exist"):
        well.columns(tmp_path / "none.raw", ("v(wp)",))


# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------


def point(**changes):
    values = dict(gm_f=(2e-6, 2e-6), gds_f=(2e-10, 4e-10), diode=[(1.8e-6, 0.6e-6, 1e-9)] * 4,
                  mirror=[(1.8e-6, 0.6e-6, 1e-9)] * 4, drain=0.69, well=1.65, load_f=140e-15,
                  parts={"mf2": 75e-15, "ml2": 3e-15, "units": 40e-15, "diode": 22e-15})
    return well.Point(**(values | changes))


def test_stack_gains_of_one_and_two_units():
    assert well.stack_gains([(2e-6, 1e-6, 1e-9)]) == pytest.approx([2e-6])
    top, bottom = (1e-6, 0.3e-6, 2e-9), (1.5e-6, 0.5e-6, 5e-8)
    gains = well.stack_gains([top, bottom])
    across = top[0] + top[1] + top[2]
    both = (top[0] * bottom[2] + across * bottom[0]) / (bottom[2] + across)
    assert sum(gains) == pytest.approx(both, rel=1e-9)
    assert gains[0] == pytest.approx(top[0] * bottom[2] / (bottom[2] + across), rel=1e-9)


def test_hand_offset_by_hand():
    mirror = 1 / well.ota.series_resistance([(2.4e-6, 1e-9)] * 4)
    expected = -(mirror + 3e-10) * (1.65 - 0.69) / 2e-6
    assert well.hand_offset(point()) == pytest.approx(expected, rel=1e-12)
    assert well.hand_offset(point()) < 0


def test_hand_offset_follows_the_drain_difference():
    assert well.hand_offset(point(drain=1.65)) == 0
    assert well.hand_offset(point(drain=1.8)) > 0


def test_hand_bandwidth():
    assert well.hand_bandwidth_hz(point()) == pytest.approx(2e-6 / (2 * math.pi * 140e-15))


def test_pair_gm_in_both_orders():
    assert well.pair_gm(1e-6, 3e-6) == well.pair_gm(3e-6, 1e-6) == pytest.approx(1.5e-6)


def mismatch_kit(folder, text=None):
    (folder / "cornerMOShv.lib").write_text(".lib mos_tt\n.endl mos_tt\n")
    (folder / well.MISMATCH).write_text(text if text is not None else
                                        ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n"
                                        ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n")
    return f"* corner\n.lib {folder / 'cornerMOShv.lib'} mos_tt\n"


def test_mismatch_params(tmp_path):
    assert well.mismatch_params(mismatch_kit(tmp_path)) == {"pmos": 0.0045, "nmos": 0.007}


@pytest.mark.parametrize("text, says", [
    (".param sg13g2_hv_nmos_delvto_mm  = 0.007\n", "sets no sg13g2_hv_pmos_delvto_mm"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_pmos_delvto_mm = 4.5m\n", "not a number"),
])
def test_mismatch_file_that_cannot_serve(tmp_path, text, says):
    with pytest.raises(well.BenchError, match=says):
        well.mismatch_params(mismatch_kit(tmp_path, text))


def test_missing_mismatch_file(tmp_path):
    header = mismatch_kit(tmp_path)
    (tmp_path / well.MISMATCH).unlink()
    with pytest.raises(well.BenchError, match="does not exist"):
        well.mismatch_params(header)


def test_hand_sigma_of_equal_stacks():
    devices = well.junctions.subckt_devices(NETLIST.read_text(), "pr_well")
    stack = [(1.8e-6, 0.6e-6, 1e-9), (0.1e-6, 0.05e-6, 7e-7), (0.1e-6, 0.05e-6, 7e-7), (0.6e-6, 0.3e-6, 7e-7)]
    here = point(diode=stack, mirror=stack)
    pair = 0.0045 / math.sqrt(2 * 8 * 5)
    units = 0.007 / math.sqrt(2 * 2 * 8)
    currents = 2 * sum(gain ** 2 for gain in well.stack_gains(stack)) * units ** 2
    expected = math.sqrt(2 * pair ** 2 + currents / 2e-6 ** 2)
    assert well.hand_sigma(here, devices, {"pmos": 0.0045, "nmos": 0.007}) == pytest.approx(expected, rel=1e-12)


def test_hand_sigma_without_the_mirror_fails():
    text = re.sub(r"^XMLP2c .*\n", "", NETLIST.read_text(), flags=re.MULTILINE)
    devices = well.junctions.subckt_devices(text, "pr_well")
    with pytest.raises(well.BenchError, match="lacks XMLP2c"):
        well.hand_sigma(point(), devices, {"pmos": 0.0045, "nmos": 0.007})


# ----------------------------------------------------------------------------
#  Bench on stand-ins for ngspice
# ----------------------------------------------------------------------------

OFFSET  = -0.355e-3
VREF    = 1.65


class Stand:
    """The operating module's solve, analyse and from_nodesets for a follower of one pole."""

    def __init__(self, moved=0.0):
        self.moved = moved                  # V, loop decks' wells against the op's
        self.decks = []

    def solve(self, corner, circuit, name="op"):
        return {"v(wp)": VREF + OFFSET, "v(wn)": VREF + OFFSET, "v(vref)": VREF}

    def analyse(self, corner, circuit, nodes, control, name="run"):
        self.decks.append(name)
        lines = []
        for line in control.splitlines():
            if not line.startswith("print "):
                continue
            for quantity in line.split()[1:]:
                lines.append(f"{quantity} = {self.quantity(quantity)!r}")
        return "\n".join(lines) + "\n"

    def quantity(self, name):
        if name.endswith("_offset"):
            return OFFSET
        if name == "idd_well":
            return 5.04e-7
        if name.startswith("v("):
            return 0.69 if "xwell.d" in name else VREF + OFFSET
        part = re.search(r"\[(\w+)\]$", name)[1]
        return {"gm": 2e-6, "gmb": 0.6e-6, "gds": 1e-9, "cgg": 150e-15, "cgd": 0.0, "cdg": 0.0, "cdd": 0.0,
                "cgsol": 0.0, "cjd": 0.0, "cgdol": 1e-15, "cbb": 10e-15, "cjs": 0.0, "cd": 5e-15}[part]

    def from_nodesets(self, corner, name, title, netlist, circuit, nodes, control):
        self.decks.append(name)
        folder = Path(corner.folder)
        lines = [f"wp_{name[5:]} = {OFFSET + self.moved!r}", f"wn_{name[5:]} = {OFFSET!r}"]
        for write in re.findall(r"^write (\S+) (.*)$", control, re.MULTILINE):
            path, names = folder / write[0], write[1].split()
            kind = write[0][len("well_")]
            rows = [(frequency, self.vectors(kind, frequency, len(names))) for frequency in FREQUENCIES]
            path.write_text(raw_text(names, rows))
        return "\n".join(lines) + "\n"

    def vectors(self, kind, frequency, count):
        """Well, gate and source current of the stand-in loop, whose well sees C_WELL
        and whose gate C_GATE."""
        omega = 2 * math.pi * frequency
        out, gate = complex(G_OUT, omega * C_WELL), complex(0, omega * C_GATE)
        if kind == "v":
            return [-(GM + gate) / out, 1.0, 0.0][:count]
        if kind == "i":
            current = (GM + out) / gate
            return [0.0, 0.0, current / (1 + current)][:count]
        return [-GM / out, 1.0][:count]


@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    """Runs the bench's main on a Stand; returns its exit status, figures and stderr."""
    header = mismatch_kit(tmp_path) + ".temp 27\n"
    (tmp_path / "header.spice").write_text(header)
    places = {"DIR": tmp_path, "HEADER": tmp_path / "header.spice", "NETLIST": NETLIST, "TEMP": "27", "VDD": "3.3"}
    for name, place in places.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(place))

    def run(stand):
        for name in ("solve", "analyse", "from_nodesets"):
            monkeypatch.setattr(operating, name, getattr(stand, name))
        status = well.main()
        captured = capsys.readouterr()
        lines = [line for line in captured.out.splitlines() if not line.startswith("*")]
        return status, {name: float(number) for name, number in (line.split(" = ") for line in lines)}, captured.err
    return run


def test_figures_of_the_stand_in(bench):
    status, figures, _ = bench(Stand())
    assert status == 0
    assert figures["offset_worst_mv"] == pytest.approx(OFFSET * 1e3)
    assert figures["idd_well_ua"] == pytest.approx(0.504)
    whole = GM / (2 * math.pi * (C_WELL + C_GATE))
    assert figures["fu_p_khz"] == pytest.approx(whole / 1e3, rel=1e-2)
    assert figures["fu_break_p_khz"] == pytest.approx(GM / (2 * math.pi * C_WELL) / 1e3, rel=1e-2)
    assert figures["pm_min_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["gbw_p_khz"] == pytest.approx(whole / 1e3, rel=1e-2)


@pytest.mark.parametrize("moved, status", [(0.9e-6, 0), (1.1e-6, 1)])
def test_loop_deck_on_another_solution_fails(bench, moved, status):
    assert bench(Stand(moved))[0] == status


def test_failed_step_exits_1_and_prints_no_figure(bench, monkeypatch):
    stand = Stand()

    def failed(*args, **keys):
        raise operating.SolveError("well_loop.log: Note: Starting dynamic gmin stepping")

    stand.from_nodesets = failed
    status, figures, error = bench(stand)
    assert (status, figures) == (1, {})
    assert "gmin stepping" in error


def test_missing_raw_file_exits_1(bench):
    stand = Stand()
    written = stand.from_nodesets

    def forgetful(corner, name, *args):
        log = written(corner, name, *args)
        (Path(corner.folder) / well.raw_name("i", "N")).unlink(missing_ok=True)
        return log

    stand.from_nodesets = forgetful
    status, figures, error = bench(stand)
    assert (status, figures) == (1, {})
    assert "does not exist" in error


def test_run_without_signoff_exits_1(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert well.main() == 1
    assert "not set" in capsys.readouterr().err
