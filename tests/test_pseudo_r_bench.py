# ============================================================================
#  test_pseudo_r_bench.py  --  pseudo-resistor bench of the amplifier
# ============================================================================

import importlib.util
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "benches" / "amplifier" / "pseudo_r.py"
CASES   = ROOT / "tests" / "cases"
NETLIST = CASES / "pseudo_r_netlist.spice"
SECONDS = 60

# sibling imports, as when run
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("pseudo_r", SCRIPT)
pseudo_r = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pseudo_r)
operating = pseudo_r.operating
SolveError = pseudo_r.SolveError

# step B's figures at tt, and the unit's conductance in S
GOOD = {
    "fb_re":  1.5440744514e13, "fb_im":  5.1174483384e6, "fb_pair":  0.99999999994, "fb_ota":  1.2789e-9,
    "fb_cin": 1.1694e-9,       "fb_cfb": 1.1665e-5,      "fb_rest":  1.3224e-10,
    "ref_re": 1.5012644897e13, "ref_im": -2.577416431e6, "ref_pair": 0.99999936503, "ref_ota": 1.1826e-4,
    "ref_cin": 1.1342e-3,      "ref_cfb": 1.1342e-5,     "ref_rest": 1.0330e-7,
}
UNIT_G = 1.2950670482e-13
POINT  = {"vref": 1.485, "vsg_pr": -0.058402, "vsg_replica": 0.029204}


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------


# step A's nodes at 27 C and at slow_hot, as ngspice writes them in ASCII
NODES = {
    "v(vref)":                          (1.485,             1.485),
    "v(out)":                           (1.484999439683536, 1.484999185398454),
    "v(xdut.xn)":                       (1.484994162410846, 1.484953576616355),
    "v(xdut.mn)":                       (1.484995572500440, 1.484965097362978),
    "v(xdut.gpr)":                      (1.365761083102779, 1.543366904864510),
    "v(xdut.xbias.grep)":               (1.294615525996062, 1.455796287818863),
    "v(n.xdut.xmrn1.nsg13_hv_pmos#di)": (1.484995572500440, 1.484965097362975),
}


def raw_text(nodes=NODES, temps=(27.0, 85.0)):
    lines = ["Title: * pseudo_r_op, step a", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(nodes) + 1}", f"No. Points: {len(temps)}", "Variables:",
             "\t0\ttemp-sweep\ttemp-sweep"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(nodes, 1)]
    lines.append("Values:")
    for point, temp in enumerate(temps):
        lines.append(f" {point}\t{temp:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in nodes.values()]
    return "\n".join(lines) + "\n\n"


def log_text(values):
    return "No. of Data Rows : 1\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def with_ratio(ratio):
    """Step B's figures whose feedback pair reads ratio times two units."""
    return GOOD | {"fb_re": ratio * 2 / UNIT_G, "fb_im": 0.0}


FAKE = """\
import os, re, sys
from pathlib import Path

deck  = Path(sys.argv[-1])
stage = "a" if deck.stem.endswith("_a") else "unit" if deck.stem.endswith("_unit") else "b"
if stage == os.environ.get("FAKE_FAIL"):
    print("Warning: gmin stepping failed")
    print("Note: Transient op started")
elif stage == "a":
    raw = re.search(r"^write (\\S+)", deck.read_text(), re.MULTILINE)[1]
    Path(raw).write_text(Path(os.environ["FAKE_RAW"]).read_text())
elif stage == "b":
    print(Path(os.environ["FAKE_LOG"]).read_text())
else:
    print("unit_g = " + os.environ["FAKE_UNIT"])
"""


@pytest.fixture
def bench(tmp_path):
    """Runs the bench with a stand-in ngspice that answers each deck from the given texts."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKE}")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.temp 85\n.param vdd=2.97\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "op.raw").write_text(raw_text())

    def run(log=log_text(GOOD), unit=f"{UNIT_G:.10e}", fail="", netlist=NETLIST, temp="85"):
        (tmp_path / "step_b.log").write_text(log)
        environment = os.environ | {
            "PATH":            f"{tools}{os.pathsep}{os.environ['PATH']}",
            "SIGNOFF_DIR":     str(folder),
            "SIGNOFF_HEADER":  str(header),
            "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_TEMP":    temp,
            "SIGNOFF_VDD":     "2.97",
            "FAKE_FAIL":       fail,
            "FAKE_RAW":        str(tmp_path / "op.raw"),
            "FAKE_LOG":        str(tmp_path / "step_b.log"),
            "FAKE_UNIT":       unit,
        }
        return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=SECONDS)
    return run


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def failure(done, words):
    assert done.returncode != 0, done.stdout
    assert done.stdout == ""
    assert words in done.stderr
    return done.stderr


# ----------------------------------------------------------------------------
#  Whole bench with a stand-in ngspice
# ----------------------------------------------------------------------------


def test_bench_prints_every_figure(bench):
    done = bench()
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["r_tohm"] == pytest.approx(15.4407, rel=1e-5)
    assert figures["r_ref_tohm"] == pytest.approx(15.0126, rel=1e-5)
    assert figures["r_unit_tohm"] == pytest.approx(1e-12 / UNIT_G, rel=1e-5)
    assert figures["r_vs_unit"] == pytest.approx(GOOD["fb_re"] * UNIT_G / 2, rel=1e-5)
    assert figures["hand_ok"] == 1

    # source-gate voltages from the raw case's last point
    assert figures["vsg_pr_mv"] == pytest.approx((1.484965097362978 - 1.543366904864510) * 1e3, rel=1e-5)
    assert figures["vsg_replica_mv"] == pytest.approx((1.485 - 1.455796287818863) * 1e3, rel=1e-5)
    assert figures["r_bypass_ppm"] == pytest.approx((1.1826e-4 + 1.1342e-3) * 1e6, rel=1e-6)


def test_bench_writes_the_unit_deck_from_the_netlist(bench, tmp_path):
    assert bench().returncode == 0
    deck = (tmp_path / "run" / "pseudo_r_unit.sp").read_text()
    assert "sg13_hv_pmos w=0.3u l=10u ng=1 m=1" in deck
    gate = float(re.search(r"^Vgate\s+gate\s+0\s+(\S+)$", deck, re.MULTILINE)[1])
    assert gate == pytest.approx(1.485 - (1.484965097362978 - 1.543366904864510), abs=1e-10)

    # the unit's RST switch across it, off, in the same well
    assert re.search(r"^Xunit\s+drain\s+gate\s+source\s+source\s+sg13_hv_pmos", deck, re.MULTILINE)
    assert re.search(r"^Xswitch\s+drain\s+off\s+source\s+source\s+sg13_hv_pmos w=0.3u l=10u ng=1 m=1$",
                     deck, re.MULTILINE)
    off = float(re.search(r"^Voff\s+off\s+0\s+(\S+)$", deck, re.MULTILINE)[1])
    assert off == pytest.approx(2.97, abs=1e-9)


@pytest.mark.parametrize("stage", ["a", "b", "unit"])
def test_failed_step_fails_the_bench(bench, stage):
    failure(bench(fail=stage), "gmin stepping failed")


def test_step_a_short_of_the_corner_fails(bench):
    failure(bench(temp="-20"), "not at -20")


def test_missing_figure_in_step_b_fails(bench):
    values = dict(GOOD)
    del values["ref_rest"]
    failure(bench(log=log_text(values)), "lacks ref_rest")


def test_garbled_step_b_log_fails(bench):
    failure(bench(log=log_text(GOOD).replace("fb_re = 1.5440744514e+13", "fb_re = 1.544e+13,0.0")),
            "which is no number")


def test_empty_unit_figure_fails(bench):
    failure(bench(unit="nan"), "no finite number")


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=SECONDS)
    failure(done, "SIGNOFF_DIR")


def test_netlist_without_the_pair_fails(bench, tmp_path):
    netlist = tmp_path / "no_pair.spice"
    netlist.write_text(re.sub(r"(?m)^XMRN1 .*\n", "", NETLIST.read_text()))
    failure(bench(netlist=netlist), "XMRN1")


# ----------------------------------------------------------------------------
#  Hand ratio
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ratio, inside", [
    (0.5,     0), (0.79999, 0), (0.80001, 1), (1.0, 1), (1.24999, 1), (1.25001, 0), (2.0, 0),
])
def test_hand_window(ratio, inside):
    figures = pseudo_r.result(with_ratio(ratio), UNIT_G, POINT)
    assert figures["r_vs_unit"] == pytest.approx(ratio, rel=1e-9)
    assert figures["hand_ok"] == inside


@pytest.mark.parametrize("fb, ref", [(1.5e13, 1.2e13), (1.2e13, 1.5e13)])
def test_sides_ratio_is_larger_over_smaller(fb, ref):
    figures = pseudo_r.result(GOOD | {"fb_re": fb, "ref_re": ref}, UNIT_G, POINT)
    assert figures["r_sides"] == pytest.approx(1.25, rel=1e-12)


def test_equal_sides_read_one():
    figures = pseudo_r.result(GOOD | {"ref_re": GOOD["fb_re"]}, UNIT_G, POINT)
    assert figures["r_sides"] == 1.0


def test_unit_without_conductance_fails():
    with pytest.raises(SolveError, match="no resistance"):
        pseudo_r.result(GOOD, -1e-15, POINT)


@pytest.mark.parametrize("side", ["fb", "ref"])
def test_pair_out_of_phase_fails(side):
    with pytest.raises(SolveError, match="no resistance"):
        pseudo_r.result(GOOD | {f"{side}_re": -1e12}, UNIT_G, POINT)


# ----------------------------------------------------------------------------
#  Bound and bypass
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("side", ["fb", "ref"])
def test_bound_just_past_its_limit_fails(side):
    values = GOOD | {"fb_im": 0.0, "ref_im": 0.0, f"{side}_rest": pseudo_r.BOUND_LIMIT * 1.0001}
    with pytest.raises(SolveError, match="unaccounted"):
        pseudo_r.result(values, UNIT_G, POINT)


@pytest.mark.parametrize("side", ["fb", "ref"])
def test_bound_just_inside_its_limit_passes(side):
    values = GOOD | {"fb_im": 0.0, "ref_im": 0.0, f"{side}_rest": pseudo_r.BOUND_LIMIT * 0.9999}
    figures = pseudo_r.result(values, UNIT_G, POINT)
    assert figures["r_bound_ppm"] == pytest.approx(pseudo_r.BOUND_LIMIT * 0.9999e6)


def test_quadrature_counts_in_the_bound():
    values = GOOD | {"fb_rest": 0.0, "ref_rest": 0.0, "ref_im": 0.0, "fb_im": 0.04 * GOOD["fb_re"]}
    with pytest.raises(SolveError, match="unaccounted"):
        pseudo_r.result(values, UNIT_G, POINT)


@pytest.mark.parametrize("fb, ref", [(2e-7, 5e-7), (5e-7, 2e-7)])
def test_bound_takes_the_worse_side(fb, ref):
    values = GOOD | {"fb_im": 0.0, "ref_im": 0.0, "fb_rest": fb, "ref_rest": ref}
    assert pseudo_r.result(values, UNIT_G, POINT)["r_bound_ppm"] == pytest.approx(0.5)


@pytest.mark.parametrize("fb, ref", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_bypass_takes_the_worse_side(fb, ref):
    values = GOOD | {"fb_ota": 0.0, "fb_cin": fb, "fb_pair": 1.0, "ref_ota": ref, "ref_cin": 0.0, "ref_pair": 1.0}
    assert pseudo_r.result(values, UNIT_G, POINT)["r_bypass_ppm"] == pytest.approx(300)


# ----------------------------------------------------------------------------
#  Logs
# ----------------------------------------------------------------------------


def test_log_reads_each_figure():
    assert pseudo_r.read(log_text(GOOD), list(GOOD), "log") == pytest.approx(GOOD)


@pytest.mark.parametrize("text, words", [
    ("",                                         "lacks fb_re"),
    ("fb_re = 1.5e13\n",                         "lacks fb_im"),
    ("fb_re = 1.5e13\nfb_im = 1e6\nfb_re = 1.6e13\n", "twice"),
    ("fb_re = 1.5e13,0.0\nfb_im = 1e6\n",        "no number"),
    ("fb_re = inf\nfb_im = 1e6\n",               "no finite number"),
])
def test_bad_log_fails(text, words):
    with pytest.raises(SolveError, match=words):
        pseudo_r.read(text, ["fb_re", "fb_im"], "log")


# ----------------------------------------------------------------------------
#  Operating point from a raw file
# ----------------------------------------------------------------------------


def test_operating_point_from_raw_case(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text())
    point = pseudo_r.operating_point(operating.read_raw(raw))
    assert point["vref"] == 1.485
    assert point["vsg_pr"] == pytest.approx(1.484965097362978 - 1.543366904864510, abs=1e-15)
    assert point["vsg_replica"] == pytest.approx(1.485 - 1.455796287818863, abs=1e-15)


def test_operating_point_without_the_replica_fails(tmp_path):
    raw = tmp_path / "op.raw"
    nodes = {name: values for name, values in NODES.items() if name != "v(xdut.xbias.grep)"}
    raw.write_text(raw_text(nodes))
    with pytest.raises(SolveError, match=re.escape("v(xdut.xbias.grep)")):
        pseudo_r.operating_point(operating.read_raw(raw))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text().rsplit("\t", 1)[0] + "\n")
    with pytest.raises(SolveError, match="do not fill"):
        operating.read_raw(raw)


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def test_probes_sit_on_the_driven_nets():
    text = pseudo_r.probed(NETLIST.read_text())
    lines = set(text.splitlines())
    for line in ("vprobe_pair_xn XN vprobe_pair_xn_net 0", "vprobe_pair_xp XP vprobe_pair_xp_net 0",
                 "vprobe_ota_xn XN vprobe_ota_xn_net 0", "vprobe_cfb_xp XP vprobe_cfb_xp_net 0",
                 "XMRN1 vprobe_pair_xn_net GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1",
                 "XMSP1 vprobe_pair_xp_net RSTB MP WP sg13_hv_pmos w=0.3u l=10u ng=1 m=1",
                 "xota vprobe_ota_xp_net vprobe_ota_xn_net OUT VREF IREF VDD VSS ota",
                 "XCFB1 vprobe_cfb_xn_net OUT cap_cmim w=8.9e-6 l=8.9e-6 m=1"):
        assert line in lines

    # other units and other subcircuits keep their nets
    assert "XMRN2 OUT GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1" in lines
    assert "XCIN2 XN INN cap_cmim w=8.9e-6 l=8.9e-6 m=100" in lines
    assert "XM2 D2 XN S VDD sg13_hv_pmos w=8u l=5u ng=1 m=24" in lines
    assert text.count("vprobe_") == 20


def test_probe_without_its_instance_fails():
    text = re.sub(r"(?m)^XMSP1 .*\n", "", NETLIST.read_text())
    with pytest.raises(SolveError, match="xmsp1 on XP"):
        pseudo_r.probed(text)


def test_unit_size_from_netlist():
    assert pseudo_r.unit_size(NETLIST.read_text()) == {"w": "0.3u", "l": "10u", "ng": "1"}
    assert pseudo_r.unit_size(NETLIST.read_text(), pseudo_r.SWITCH) == {"w": "0.3u", "l": "10u", "ng": "1"}


@pytest.mark.parametrize("line, words", [
    ("",                                                           "0 instances XMSN1"),
    ("XMSN1 XN RSTB MN WN sg13_hv_nmos w=0.3u l=10u ng=1 m=1",     "XMSN1 is no sg13_hv_pmos"),
    ("XMSN1 XN RSTB MN WN sg13_hv_pmos w=0.3u l=10u ng=x m=1",     "XMSN1 gives no plain ng"),
])
def test_bad_switch_fails(line, words):
    text = re.sub(r"(?m)^XMSN1 .*$", line, NETLIST.read_text())
    with pytest.raises(SolveError, match=words):
        pseudo_r.unit_size(text, pseudo_r.SWITCH)


@pytest.mark.parametrize("line, words", [
    ("",                                                          "0 instances"),
    ("XMRN1 XN GPR MN WN sg13_hv_nmos w=0.3u l=10u ng=1 m=1",     "no sg13_hv_pmos"),
    ("XMRN1 XN GPR MN WN sg13_hv_pmos w=0.3u l=10u m=1",          "no plain ng"),
    ("XMRN1 XN GPR MN WN sg13_hv_pmos w=0.3u l=10uu ng=1 m=1",    "no plain l"),
    ("XMRN1 XN GPR MN WN sg13_hv_pmos w={wpr} l=10u ng=1 m=1",    "no plain w"),
])
def test_bad_unit_fails(line, words):
    text = re.sub(r"(?m)^XMRN1 .*$", line, NETLIST.read_text())
    with pytest.raises(SolveError, match=words):
        pseudo_r.unit_size(text)
