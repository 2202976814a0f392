# ============================================================================
#  test_ota_bench.py  --  swing, margins and figures of the ota bench
# ============================================================================

import importlib.util
import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "amplifier"
CASES   = ROOT / "tests" / "cases"
VDD     = 3.3
VREF    = VDD / 2
OFFSET  = -1e-6             # stand-in XN less VREF at every point


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


ota = load("ota", BENCHES / "ota.py")
operating = ota.operating
schematic = load("amplifier_schematic", ROOT / "blocks" / "amplifier" / "schematic.py")


# ----------------------------------------------------------------------------
#  Stand-in for ngspice
# ----------------------------------------------------------------------------


class Stand:
    """The operating module's solve, sweep and analyse for an OTA of known gain and margins."""

    def __init__(self, gain, margins=None):
        self.gain = gain                      # gain in dB of the output less VREF
        self.margins = dict(margins or {})    # device name to margin in mV, 100 mV for the rest
        self.decks = []
        self.failing = None
        self.lines = {}                       # deck name to lines replaced or dropped

    def nodes(self, target):
        return {"v(out)": VREF + target + OFFSET, "v(xn)": VREF + OFFSET, "v(vref)": VREF}

    def solve(self, corner, circuit, name="op"):
        return self.nodes(0.0)

    def sweep(self, corner, circuit, nodes, source, stop, step, name="sweep"):
        self.decks.append(name)
        count = round(stop / step)
        return [(index * step, self.nodes(index * step)) for index in range(count + 1)]

    def analyse(self, corner, circuit, nodes, control, name="run"):
        self.decks.append(name)
        if name == self.failing:
            raise operating.SolveError(f"{name}.log: Note: Starting dynamic gmin stepping")
        lines = self.reference(control) if name == "ota_vref" else self.points(control)
        for old, new in self.lines.get(name, {}).items():
            lines = [new if line.startswith(old) else line for line in lines]
        return "\n".join(line for line in lines if line is not None) + "\n"

    def reference(self, control):
        lines = [f"v(out) = {VREF + OFFSET!r}", f"v(xn) = {VREF + OFFSET!r}", f"v(vref) = {VREF!r}",
                 f"gain = {self.gain(OFFSET)!r}"]
        units = {unit: name for name, unit, _ in ota.MARGINS}
        for quantity in re.findall(r"^print (\S+)$", control, re.MULTILINE):
            match = re.match(r"@n\.xdut\.(\w+)\.\w+\[(\w+)\]", quantity)
            if not match:
                continue
            unit, parameter = match.groups()
            margin = self.margins.get(units.get(unit), 100.0) / 1e3
            value = {"vds": 0.5, "vdss": 0.5 - margin, "gm": 1e-5, "gmb": 0.0, "gds": 1e-8}[parameter]
            lines.append(f"{quantity} = {value!r}")
        return lines

    def points(self, control):
        lines = []
        targets = [float(value) for value in re.findall(r"^alter vset dc = (\S+)$", control, re.MULTILINE)]
        for index, target in enumerate(targets):
            lines += [f"out_{index} = {target + OFFSET!r}", f"xn_{index} = {OFFSET!r}",
                      f"gain_{index} = {self.gain(target + OFFSET)!r}"]
        return lines


def sloped(up, down):
    """120 dB at VREF, falling linearly by up and down dB per volt on each side."""
    return lambda offset: 120.0 - (up if offset > 0 else down) * abs(offset)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Runs the bench's main on a Stand; returns its exit status, figures, comments and stderr."""
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp 27\n")
    environment = {"DIR": str(tmp_path), "HEADER": str(header), "NETLIST": str(CASES / "ota_diode.spice"),
                   "TEMP": "27", "VDD": str(VDD)}
    for name, value in environment.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)

    def run(stand, capsys):
        for name in ("solve", "sweep", "analyse"):
            monkeypatch.setattr(operating, name, getattr(stand, name))
        status = ota.main()
        captured = capsys.readouterr()
        figures = dict(line.split(" = ") for line in captured.out.splitlines() if not line.startswith("*"))
        comments = [line for line in captured.out.splitlines() if line.startswith("*")]
        return status, {name: float(value) for name, value in figures.items()}, comments, captured.err
    return run

# ----------------------------------------------------------------------------
#  Swing edge
# ----------------------------------------------------------------------------


def test_hand_worked_interpolation():
    # 90 dB at 10 mV, 70 dB at 20 mV: 80 dB halfway
    assert ota.edge([(0.0, 100.0), (0.01, 90.0), (0.02, 70.0)]) == pytest.approx(0.015, abs=1e-12)
    # 117 dB at 0.63 V, 77 dB at 0.64 V: 80 dB at 0.63 + 37 / 40 of 10 mV
    assert ota.edge([(0.0, 120.0), (-0.63, 117.0), (-0.64, 77.0)]) == pytest.approx(0.63925, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_point_at_the_floor_is_inside(sign):
    points = [(0.0, 120.0), (sign * 0.01, 80.0), (sign * 0.02, 79.999)]
    assert ota.edge(points) == pytest.approx(0.01, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_above_and_just_below_the_floor(sign):
    points = [(0.0, 120.0), (sign * 0.01, 80.001), (sign * 0.02, 79.999)]
    assert ota.edge(points) == pytest.approx(0.015, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_point_just_below_the_floor(sign):
    points = [(0.0, 120.0), (sign * 0.01, 79.999), (sign * 0.02, 60.0)]
    assert ota.edge(points) == pytest.approx(0.01 * 40 / 40.001, abs=1e-12)


def test_first_fall_ends_the_swing():
    points = [(0.0, 120.0), (0.01, 79.0), (0.02, 90.0), (0.03, 70.0)]
    assert ota.edge(points) == pytest.approx(0.01 * 40 / 41, abs=1e-12)


@pytest.mark.parametrize("gain", [79.999, 40.0])
def test_gain_below_floor_at_vref(gain):
    assert ota.edge([(0.0, gain), (0.01, 90.0), (0.02, 70.0)]) == 0.0


@pytest.mark.parametrize("points, message", [
    ([], "no gain point"),
    ([(0.0, 120.0), (0.01, 100.0), (0.02, 81.0)], "stays at or above 80 dB"),
    ([(0.0, 120.0), (0.01, math.nan), (0.02, 70.0)], "finite"),
    ([(0.0, 120.0), (0.02, 90.0), (0.01, 70.0)], "outward"),
    ([(0.0, 120.0), (0.01, 90.0), (0.01, 70.0)], "outward"),
    ([(0.0, 120.0), (0.01, 90.0), (-0.02, 70.0)], "both sides"),
])
def test_garbled_points(points, message):
    with pytest.raises(ota.BenchError, match=message):
        ota.edge(points)

# ----------------------------------------------------------------------------
#  Margins
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("margins, expected", [
    ({"MT": 80.0, "M1": 40.0, "MC1": 300.0}, (2, "M1")),
    ({"MC1": 300.0, "M1": 40.0, "MT": 80.0}, (2, "M1")),
    ({"MT": 40.0, "M1": 80.0}, (1, "MT")),
    ({"M1": 80.0, "MT": 40.0}, (2, "MT")),
    ({"MT": 10.0, "M1": -5.0}, (2, "M1")),
    ({"MT": 7.0, "M1": 7.0}, (1, "MT")),
])
def test_worst_margin_in_either_order(margins, expected):
    assert ota.worst(margins) == expected


def test_no_margin_to_pick():
    with pytest.raises(ota.BenchError, match="no margin"):
        ota.worst({})


def test_margin_is_vds_less_vdss():
    found = {}
    for _, unit, model in ota.MARGINS:
        found[f"{ota.instance(unit, model)}[vds]"] = 0.300
        found[f"{ota.instance(unit, model)}[vdss]"] = 0.125
    found["@n.xdut.xm2.nsg13_hv_pmos[vdss]"] = 0.320
    margins = ota.margins_mv(found, "hand.log")
    assert list(margins) == [name for name, _, _ in ota.MARGINS]
    assert margins["MT"] == pytest.approx(175.0)
    assert margins["M2"] == pytest.approx(-20.0)


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_or_unfinished_vdss(value):
    found = {f"{ota.instance(unit, model)}[{quantity}]": 0.2
             for _, unit, model in ota.MARGINS for quantity in ("vds", "vdss")}
    key = "@n.xdut.xmc2.nsg13_hv_pmos[vdss]"
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(ota.BenchError, match=re.escape(key)):
        ota.margins_mv(found, "hand.log")


def test_margin_devices_are_the_drain_ends_of_the_schematic():
    devices = {name: (unit, nets) for name, unit, _, nets in schematic.ota_devices()}
    for name, unit, model in ota.MARGINS:
        found = [device for device in devices if f"x{device.lower()}" == unit]
        assert found, f"{unit} of {name} is no device of the OTA's table"
        kind, (drain, gate, _, _) = devices[found[0]]
        assert model == ("nsg13_hv_pmos" if kind.startswith("pmos") else "nsg13_hv_nmos")
        assert not drain.startswith(f"{name}_"), f"{unit} is an inner unit of the stack {name}"
        assert gate != drain, f"{unit} is diode-connected"


def test_every_other_ota_device_is_a_diode_or_inside_a_listed_stack():
    listed = {name for name, _, _ in ota.MARGINS}
    devices = {name: nets for name, _, _, nets in schematic.ota_devices()}
    for name, (drain, gate, _, _) in devices.items():
        stack = name[:-1] if name[-1].islower() else name
        if stack in listed:
            continue
        ends = [nets for other, nets in devices.items()
                if (other[:-1] if other[-1].islower() else other) == stack and not nets[0].startswith(f"{stack}_")]
        assert ends and all(nets[0] == nets[1] for nets in ends), f"{name} has no margin and is no diode"

# ----------------------------------------------------------------------------
#  Gain estimate
# ----------------------------------------------------------------------------


def test_series_resistance_of_a_worked_case():
    # ro 1 MOhm each: 1 + 1 + 100 MOhm, then 1 + 102 + 100 x 102 MOhm
    assert ota.series_resistance([(1e-4, 1e-6)]) == pytest.approx(1e6)
    assert ota.series_resistance([(1e-4, 1e-6), (1e-4, 1e-6)]) == pytest.approx(1.02e8)
    assert ota.series_resistance([(1e-4, 1e-6)] * 3) == pytest.approx(1.0303e10)


def test_gain_estimate_of_a_worked_case():
    # gm 10 uS, ro 100 MOhm: upper 2e8 + 1e11, lower about 1e20, gain 1.002e6
    found = {}
    for unit, model in [*ota.OUTPUT_SIDE.values(), *((unit, ota.NMOS) for unit in ota.OUTPUT_STACK)]:
        for quantity, value in (("gm", 1e-5), ("gmb", 0.0), ("gds", 1e-8)):
            found[f"{ota.instance(unit, model)}[{quantity}]"] = value
    assert ota.gain_estimate_db(found, "hand.log") == pytest.approx(20 * math.log10(1.002e6), abs=1e-6)

# ----------------------------------------------------------------------------
#  Whole bench on a stand-in
# ----------------------------------------------------------------------------


def test_figures_of_a_stand_in(bench, capsys):
    stand = Stand(sloped(95.0, 60.0), {"MB8": 12.0, "M1": 30.0})
    status, figures, comments, _ = bench(stand, capsys)
    assert status == 0
    assert figures["a0_db"] == pytest.approx(120.0, abs=1e-3)
    assert figures["swing_up_v"] == pytest.approx(40 / 95, abs=1e-5)
    assert figures["swing_down_v"] == pytest.approx(40 / 60, abs=1e-5)
    assert figures["xn_offset_uv"] == pytest.approx(-1.0)
    assert figures["xn_offset_up_uv"] == pytest.approx(1.0)
    assert figures["margin_min_mv"] == pytest.approx(12.0)
    assert figures["margin_worst"] == 18
    assert figures["margin_mb8_mv"] == pytest.approx(12.0) and figures["margin_mt_mv"] == pytest.approx(100.0)
    assert "* margin index 18 = MB8" in comments
    assert all(f"margin_{name.lower()}_mv" in figures for name, _, _ in ota.MARGINS)

    # decks stop at the span holding the first point below 80 dB
    assert stand.decks.count("ota_up") == 1
    assert [deck for deck in stand.decks if deck.startswith("ota_up")][-1] == "ota_up5"
    assert [deck for deck in stand.decks if deck.startswith("ota_down")][-1] == "ota_down7"


def test_worst_margin_moves_with_the_least(bench, capsys):
    status, figures, comments, _ = bench(Stand(sloped(95.0, 60.0), {"MB8": 30.0, "M1": 12.0}), capsys)
    assert status == 0
    assert figures["margin_worst"] == 3 and figures["margin_min_mv"] == pytest.approx(12.0)
    assert "* margin index 3 = M1" in comments


def test_gain_below_floor_at_vref_gives_no_swing(bench, capsys):
    stand = Stand(lambda offset: 79.9)
    status, figures, _, _ = bench(stand, capsys)
    assert status == 0
    assert figures["a0_db"] == pytest.approx(79.9)
    assert figures["swing_up_v"] == 0.0 and figures["swing_down_v"] == 0.0
    assert stand.decks == ["ota_vref"]


@pytest.mark.parametrize("deck, line, replacement, message", [
    ("ota_vref", "@n.xdut.xmt.nsg13_hv_pmos[vdss]", None, "lacks @n.xdut.xmt"),
    ("ota_vref", "@n.xdut.xmt.nsg13_hv_pmos[vdss]", "@n.xdut.xmt.nsg13_hv_pmos[vdss] = 0.1.2", "lacks @n.xdut.xmt"),
    ("ota_vref", "gain", "gain = nan", "not a finite number"),
    ("ota_vref", "v(vref)", None, r"lacks v\(vref\)"),
    ("ota_up2", "gain_3", None, "lacks gain_3"),
    ("ota_down1", "xn_0", "xn_0 = garbled", "lacks xn_0"),
    ("ota_down3", "out_4", "out_4 = -0.2502", "step A had"),
    ("ota_up1", "xn_2", "xn_2 = 2e-4", "step A had"),
])
def test_missing_garbled_or_other_solution(bench, capsys, deck, line, replacement, message):
    stand = Stand(sloped(95.0, 60.0))
    stand.lines[deck] = {line: replacement}
    status, figures, _, error = bench(stand, capsys)
    assert status == 1 and not figures
    assert re.search(message, error)


@pytest.mark.parametrize("deck", ["ota_vref", "ota_up1", "ota_down4"])
def test_failed_step_fails_the_run(bench, capsys, deck):
    stand = Stand(sloped(95.0, 60.0))
    stand.failing = deck
    status, figures, _, error = bench(stand, capsys)
    assert status == 1 and not figures
    assert "gmin stepping" in error


def test_gain_above_floor_to_the_end_of_the_sweep(bench, capsys):
    status, figures, _, error = bench(Stand(lambda offset: 100.0), capsys)
    assert status == 1 and not figures
    assert "stays at or above 80 dB" in error


def test_outside_signoff(monkeypatch, capsys):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    assert ota.main() == 1
    captured = capsys.readouterr()
    assert "not set" in captured.err and "a0_db" not in captured.out

# ----------------------------------------------------------------------------
#  Sweep of operating.py
# ----------------------------------------------------------------------------

RAW = """Title: * sweep
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(out)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.650000e+00
\t-1.000000e-06
 1\t1.000000e-02
\t1.660000e+00
\t-1.100000e-06
"""


def test_read_points(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW)
    assert operating.read_points(raw, "v(v-sweep)") == [(0.0, {"v(out)": 1.65}), (0.01, {"v(out)": 1.66})]


@pytest.mark.parametrize("text, scale, message", [
    (RAW, "temp-sweep", "not the sweep's temp-sweep"),
    (RAW.rsplit("\n", 2)[0] + "\n", "v(v-sweep)", "do not fill"),
    (RAW.replace("1.660000e+00", "1.66.0"), "v(v-sweep)", "no number"),
    (RAW.split("Values:")[0], "v(v-sweep)", "holds no variables or values"),
])
def test_garbled_raw(tmp_path, text, scale, message):
    raw = tmp_path / "sweep.raw"
    raw.write_text(text)
    with pytest.raises(operating.SolveError, match=message):
        operating.read_points(raw, scale)


def corner_of(folder, netlist=CASES / "ota_diode.spice"):
    return operating.Corner(folder, "* stand-in corner\n.temp 27\n", netlist, 27.0, VDD)


def test_sweep_that_ends_early(tmp_path, monkeypatch):
    def short(folder, name, text):
        (Path(folder) / f"{name}.raw").write_text(RAW)
        return ""
    monkeypatch.setattr(operating, "run_deck", short)
    with pytest.raises(operating.SolveError, match="ended at 0.01 V, not at 0.02 V"):
        operating.sweep(corner_of(tmp_path), "", {}, "vset", 0.02, 0.01)


def test_sweep_that_stepped(tmp_path, monkeypatch):
    def stepped(folder, name, text):
        (Path(folder) / f"{name}.raw").write_text(RAW)
        return "Note: Starting dynamic gmin stepping\n"
    monkeypatch.setattr(operating, "run_deck", stepped)
    with pytest.raises(operating.SolveError, match="gmin stepping"):
        operating.sweep(corner_of(tmp_path), "", {}, "vset", 0.01, 0.01)


def test_sweep_of_a_netlist_without_capacitors(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt ota XP XN OUT VREF IREF VDD VSS\nR1 OUT VSS 1k\n.ends ota\n")
    with pytest.raises(operating.SolveError, match="holds no capacitor"):
        operating.sweep(corner_of(tmp_path, netlist), "", {}, "vset", 0.01, 0.01)

# ----------------------------------------------------------------------------
#  Servo, sweep and gain points through ngspice
# ----------------------------------------------------------------------------


@pytest.fixture
def ngspice_folder(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH, and the bench cannot run without it"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


# stand-in's hand figure, 0.4502 V each way
@pytest.mark.parametrize("sign", [1, -1])
def test_swing_of_the_diode_stand_in(ngspice_folder, sign):
    corner = corner_of(ngspice_folder)
    circuit = ota.bench_circuit(VDD, 0.0)
    start = operating.solve(corner, circuit)
    swept = operating.sweep(corner, circuit, start, "vset", sign * 0.6, sign * ota.STEP_V)
    assert len(swept) == 61 and swept[-1][0] == pytest.approx(sign * 0.6)

    # 100 dB at VREF
    points = ota.scan(corner, (0.0, 100.0, 0.0), swept[1:], "gain")
    assert points[1][1] == pytest.approx(100.0, abs=0.05)
    swing = ota.edge([(out, gain) for out, gain, _ in points])
    assert swing == pytest.approx(0.4502, abs=5e-4)
    assert len(points) == 51

    # XN within y / 1e4 of VREF inside the swing
    assert all(abs(xn) < 46e-6 for out, _, xn in points if abs(out) <= swing)
