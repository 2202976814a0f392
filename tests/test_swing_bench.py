# ============================================================================
#  test_swing_bench.py  --  readings, waveforms and netlist of the swing bench
# ============================================================================
# The raw files of tests/cases/swing_*_raw.txt are made by hand, so that each
# figure below can be worked out on paper. None of these tests runs ngspice.

import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# sibling imports, as when run
sys.path.insert(0, str(ROOT / "benches" / "amplifier"))
import junctions  # noqa: E402
import release    # noqa: E402
import swing      # noqa: E402

MILLI   = 1e-3
PHIT    = 1.3806505e-23 / 1.6021918e-19 * 300.15      # V at 27 C
AREA_PR = 0.3e-6 * 0.34e-6                            # m2, w z1 of one pmos_hv_pr finger
HELD    = {"v(xdut.gpr)": 1.2, "v(xdut.xp)": 1.5, "v(xdut.xn)": 1.5}


def points(name, tmp_path=None, edits=()):
    """The points of a raw case, with each (old, new) of edits replaced once."""
    path = CASES / name
    if edits:
        text = path.read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new, 1)
        path = tmp_path / name
        path.write_text(text)
    return release.read_points(path)


def swapped(name, tmp_path, edits=(), one="v(xdut.xp)", other="v(xdut.xn)"):
    """A raw case, after edits, whose two variables trade names, so that each
    holds the other's values."""
    return points(name, tmp_path, list(edits) + [(f"\t{one}\t", "\tswap\t"), (f"\t{other}\t", f"\t{one}\t"),
                                                 ("\tswap\t", f"\t{other}\t")])


@pytest.fixture
def kit_copy(tmp_path):
    """The dc bench's made-up card and corner library under the kit's file names."""
    shutil.copy(CASES / "dc_card.lib", tmp_path / junctions.CARD)
    shutil.copy(CASES / "dc_corner.lib", tmp_path / junctions.CORNERS)
    return tmp_path


def made_up_bench(folder):
    header = f"* corner\n.lib {folder / junctions.CORNERS} mos_tt\n.temp 27\n"
    devices = junctions.subckt_devices((CASES / "swing_amplifier.spice").read_text(), "amplifier")
    card = junctions.load_cards(header)["sg13_hv_pmos"]
    return swing.Bench(SimpleNamespace(temp=27.0), {}, devices, card)


def ideal(current_density, area, volts):
    return current_density * area * (math.exp(volts / PHIT) - 1.0)


# ----------------------------------------------------------------------------
#  Means and DC-level shift
# ----------------------------------------------------------------------------


def test_mean_is_weighted_by_time_and_cut_at_the_window():
    run = points("swing_weighted_raw.txt")
    assert swing.mean(run, "v(out)", 0.0, 4.0) == pytest.approx(10.5 / 4)
    assert swing.mean(run, "v(out)", 0.5, 2.0) == pytest.approx(4.125 / 1.5)
    assert swing.interpolated(run, "v(out)", 0.25) == pytest.approx(0.75)


def test_shift_of_the_burst():
    run = points("swing_burst_raw.txt")
    figures = swing.burst_figures(run, 0.5, 10.0, 12.0, 1.0)
    assert figures["xp_shift_v"] == pytest.approx(0.6 * MILLI)
    assert figures["xn_shift_v"] == pytest.approx(0.4 * MILLI)
    assert figures["input_shift_v"] == pytest.approx(0.5 * MILLI)
    assert figures["out_before_v"] == pytest.approx(0.0)
    assert figures["out_shift_v"] == pytest.approx(1.3875 - 1.5)
    assert figures["wn_track_v"] == pytest.approx(0.05)
    assert figures["wn_rest_a"] == pytest.approx(1e-12)


@pytest.mark.parametrize("xn, passes", [("1.500798", True), ("1.500802", False)])
def test_shift_just_inside_and_just_past_the_limit(tmp_path, xn, passes):
    edits = [("\t1.500798\n", f"\t{xn}\n")] * 3
    run = points("swing_shift_inside_raw.txt", tmp_path, edits)
    shift = swing.level_shift(run, swing.INPUTS, (0.0, 10.0), (11.0, 12.0))
    assert shift == pytest.approx((0.9990 if passes else 1.0010) * MILLI, abs=1e-9)
    figures = {"input_shift_v": shift, "wp_sink_a": 0.0, "wn_sink_a": 0.0}
    assert swing.swing_verdicts(figures, 2e-7)["input_shift"] is passes


def test_shift_reads_both_inputs_in_either_order(tmp_path):
    run = points("swing_shift_inside_raw.txt")
    other = swapped("swing_shift_inside_raw.txt", tmp_path)
    windows = ((0.0, 10.0), (11.0, 12.0))
    assert swing.level_shift(run, "v(xdut.xp)", *windows) == pytest.approx(1.2 * MILLI)
    assert swing.level_shift(other, "v(xdut.xn)", *windows) == pytest.approx(1.2 * MILLI)
    assert swing.level_shift(run, swing.INPUTS, *windows) == pytest.approx(
        swing.level_shift(other, swing.INPUTS, *windows))


# ----------------------------------------------------------------------------
#  Peaks and amplitude
# ----------------------------------------------------------------------------


def test_peaks_in_both_orders():
    run = points("swing_burst_raw.txt")

    # OUT's greatest comes before a smaller peak, its least after a larger dip
    assert swing.peaks(run, "v(out)", 10.0, 12.0) == (0.8, 11.75, 2.0, 10.25)
    assert swing.peaks(run, "v(out)", 11.0, 12.0) == (0.8, 11.75, 1.9, 11.25)

    # WN's current dips twice, the later deeper
    low, low_time, _, _ = swing.peaks(run, "i(v.xdut.vfol_wn)", 10.0, 12.0)
    assert (low, low_time) == (-4e-12, 11.25)


def test_peaks_of_equal_values_take_the_first():
    run = points("swing_burst_raw.txt")
    assert swing.peaks(run, "v(xdut.xp)", 0.0, 10.5)[1] == 0.0
    assert swing.peaks(run, "v(xdut.xp)", 0.0, 10.5)[3] == 0.0


def test_amplitude_of_the_last_period():
    run = points("swing_burst_raw.txt")
    assert swing.amplitude(run, "v(out)", 11.0, 12.0) == pytest.approx(0.55)
    assert swing.amplitude(run, "v(out)", 10.0, 12.0) == pytest.approx(0.6)
    figures = swing.burst_figures(run, 0.5, 10.0, 12.0, 1.0)
    assert figures["amplitude_v"] == pytest.approx(0.55)
    assert figures["amplitude_ratio"] == pytest.approx(1.1)
    assert (figures["out_high_v"], figures["out_low_v"]) == (pytest.approx(0.4), pytest.approx(-0.7))


def test_followers_sink_and_source():
    figures = swing.follower_figures(points("swing_burst_raw.txt"), 10.0, 12.0)
    assert figures["wp_sink_a"] == pytest.approx(2e-12) and figures["wp_sink_at_s"] == pytest.approx(0.75)
    assert figures["wp_source_a"] == pytest.approx(5e-12) and figures["wp_source_at_s"] == pytest.approx(0.25)
    assert figures["wn_sink_a"] == pytest.approx(4e-12) and figures["wn_sink_at_s"] == pytest.approx(1.25)
    assert figures["wn_source_a"] == pytest.approx(2e-12) and figures["wn_source_at_s"] == pytest.approx(0.75)


def test_follower_that_never_sinks_reads_a_negative_sink():
    figures = swing.follower_figures(points("swing_burst_raw.txt"), 0.0, 10.0)
    assert figures["wn_sink_a"] == pytest.approx(-1e-12)


@pytest.mark.parametrize("wp, wn, passes", [(1.9999e-7, 1e-9, True), (1e-9, 1.9999e-7, True),
                                            (2.0001e-7, 1e-9, False), (1e-9, 2.0001e-7, False)])
def test_the_larger_sink_against_the_tail(wp, wn, passes):
    figures = {"input_shift_v": 0.0, "wp_sink_a": wp, "wn_sink_a": wn}
    assert swing.swing_verdicts(figures, 2e-7)["sink_under_tail"] is passes


# ----------------------------------------------------------------------------
#  Hand figure of the diffusions
# ----------------------------------------------------------------------------


def test_diffusions_of_each_net_in_the_well():
    devices = junctions.subckt_devices((CASES / "swing_amplifier.spice").read_text(), "amplifier")
    found = lambda net, well: sorted((device.name, end) for device, end in swing.diffusions(devices, net, well))  # noqa: E731
    assert found("OUT", "WN") == [("XMRN2", "drain"), ("XMSN2", "source")]
    assert found("XN", "WN") == [("XMRN1", "drain"), ("XMSN1", "drain")]
    assert len(found("MN", "WN")) == 4
    assert found("VREF", "WP") == [("XMRP2", "drain")]


def test_forward_current_of_the_two_out_diffusions(kit_copy):
    setup = made_up_bench(kit_copy)
    hand = swing.forward_current(setup.devices, setup.card, "OUT", "WN", 0.15, 27.0)
    assert hand == pytest.approx(2 * ideal(2e-6, AREA_PR, 0.15), rel=1e-9)
    with pytest.raises(swing.SwingError, match="no p\\+ diffusion lies on OUT in WP"):
        swing.forward_current(setup.devices, setup.card, "OUT", "WP", 0.15, 27.0)


def test_hand_figures_at_the_greatest_forward_voltage(kit_copy):
    figures = swing.hand_figures(made_up_bench(kit_copy), points("swing_burst_raw.txt"), 10.0, 12.0)
    assert figures["out_forward_v"] == pytest.approx(0.15) and figures["out_forward_at_s"] == pytest.approx(1.25)
    assert figures["out_hand_a"] == pytest.approx(2 * ideal(2e-6, AREA_PR, 0.15), rel=1e-9)
    assert figures["out_wn_current_a"] == pytest.approx(-4e-12)
    assert figures["xn_forward_v"] == pytest.approx(0.0504) and figures["xn_forward_at_s"] == pytest.approx(1.75)
    assert figures["xn_hand_a"] == pytest.approx(2 * ideal(2e-6, AREA_PR, 0.0504), rel=1e-9)


# ----------------------------------------------------------------------------
#  Return after the overload
# ----------------------------------------------------------------------------


def test_return_of_each_input():
    run = points("swing_recovery_raw.txt")
    assert swing.returned_at(run, "v(xdut.xp)", 1.5, swing.BAND, 10.01) == 12.0
    assert swing.returned_at(run, "v(xdut.xn)", 1.5, swing.BAND, 10.01) == 50.0


def test_recovery_takes_the_later_input_in_either_order(tmp_path):
    for run, later in ((points("swing_recovery_raw.txt"), "xn"),
                       (swapped("swing_recovery_raw.txt", tmp_path), "xp")):
        figures = swing.recovery_figures(run, 1, 10.0, 10.01, 3.0)
        assert figures["returned"] == 1
        assert figures["returned_s"] == pytest.approx(50.0 - 10.01)
        assert figures[f"{later}_returned_s"] == pytest.approx(50.0 - 10.01)
        assert swing.overload_verdicts(figures) == {"inputs_returned": True}


def test_recovery_figures():
    figures = swing.recovery_figures(points("swing_recovery_raw.txt"), 1, 10.0, 10.01, 3.0)
    assert figures["out_reached_v"] == pytest.approx(0.8) and figures["rail_gap_v"] == pytest.approx(0.7)
    assert figures["xp_excursion_v"] == pytest.approx(10 * MILLI)
    assert figures["xn_excursion_v"] == pytest.approx(-15 * MILLI)
    assert figures["xp_end_v"] == pytest.approx(0.5 * MILLI) and figures["xn_end_v"] == pytest.approx(0.99 * MILLI)
    assert figures["wn_sink_a"] == pytest.approx(5e-10) and figures["wn_source_a"] == pytest.approx(4e-9)
    low = swing.recovery_figures(points("swing_recovery_raw.txt"), -1, 10.0, 10.01, 3.0)
    assert low["out_reached_v"] == pytest.approx(0.0) and low["rail_gap_v"] == pytest.approx(1.5)


def test_input_just_past_the_band_at_the_end_has_not_returned(tmp_path):
    run = points("swing_recovery_raw.txt", tmp_path, [("\t1.50099\n", "\t1.5010001\n")])
    assert swing.returned_at(run, "v(xdut.xn)", 1.5, swing.BAND, 10.01) is None
    figures = swing.recovery_figures(run, 1, 10.0, 10.01, 3.0)
    assert figures["returned"] == 0 and math.isnan(figures["returned_s"]) and math.isnan(figures["xn_returned_s"])
    assert swing.overload_verdicts(figures) == {"inputs_returned": False}


# ----------------------------------------------------------------------------
#  Settling after the start-up
# ----------------------------------------------------------------------------


def settle(tmp_path, startup=(), reference=(), held=HELD):
    run = points("swing_startup_raw.txt", tmp_path, startup)
    ref = release.read_points(CASES / "swing_release_raw.txt")
    if reference:
        ref = points("swing_release_raw.txt", tmp_path, reference)
    return swing.settle_figures(run, ref, held, 10.0, bias=("v(xdut.gpr)",))


def test_settling_figures(tmp_path):
    figures = settle(tmp_path)
    assert figures["bias_worst"] == "v(xdut.gpr)" and figures["bias_moved_v"] == pytest.approx(0.3 * MILLI)
    assert figures["xp_last_step_v"] == pytest.approx(-0.8 * MILLI)
    assert figures["xn_last_step_v"] == pytest.approx(-0.1 * MILLI)
    assert figures["xp_final_v"] == pytest.approx(0.2 * MILLI) and figures["out_final_v"] == pytest.approx(0.2 * MILLI)
    assert figures["xp_release_final_v"] == pytest.approx(-0.2 * MILLI)
    assert figures["xp_release_last_step_v"] == pytest.approx(-0.3 * MILLI)
    assert figures["xp_against_release_v"] == pytest.approx(0.4 * MILLI)
    assert figures["xn_against_release_v"] == pytest.approx(0.7 * MILLI)
    assert swing.startup_verdicts(figures) == {"bias_settled": True, "inputs_settled": True,
                                               "final_against_release": True}


@pytest.mark.parametrize("swap", [False, True])
def test_last_step_just_past_the_limit_on_either_input(tmp_path, swap):
    edits = [("\t1.501\n", "\t1.5012001\n")]
    run = (swapped if swap else points)("swing_startup_raw.txt", tmp_path, edits)
    ref = release.read_points(CASES / "swing_release_raw.txt")
    figures = swing.settle_figures(run, ref, HELD, 10.0, bias=("v(xdut.gpr)",))
    worse = "xn" if swap else "xp"
    assert figures[f"{worse}_last_step_v"] == pytest.approx(-1.0001 * MILLI)
    assert swing.startup_verdicts(figures)["inputs_settled"] is False


@pytest.mark.parametrize("old, new, worse", [("\t1.5004\n", "\t1.5007001\n", "xn"),
                                             ("\t1.5002\n", "\t1.5008001\n", "xp")])
def test_end_just_past_the_release_run_on_either_input(tmp_path, old, new, worse):
    figures = settle(tmp_path, startup=[(old, new)])
    assert figures[f"{worse}_against_release_v"] == pytest.approx(1.0001 * MILLI)
    assert swing.startup_verdicts(figures)["final_against_release"] is False


def test_bias_just_past_its_bound_and_the_worst_node_in_either_order(tmp_path):
    held = HELD | {"v(xdut.gpr)": 1.2003 - 1.0001 * MILLI}
    figures = settle(tmp_path, held=held)
    assert figures["bias_moved_v"] == pytest.approx(1.0001 * MILLI)
    assert swing.startup_verdicts(figures)["bias_settled"] is False
    assert swing.worst({"a": -2.0, "b": 1.0}) == ("a", -2.0)
    assert swing.worst({"a": 1.0, "b": -2.0}) == ("b", -2.0)
    assert swing.worst({"a": 1.0, "b": -1.0}) == ("a", 1.0)


def test_rules_figures():
    figures = swing.rules_figures(points("swing_rules_raw.txt"))
    assert figures["xp_final_v"] == pytest.approx(0.1 * MILLI) and figures["xn_final_v"] == pytest.approx(0.0)
    assert figures["out_final_v"] == pytest.approx(-0.5 * MILLI)
    assert figures["xp_last_step_v"] == pytest.approx(-0.2 * MILLI)
    assert figures["xp_start_less_end_v"] == pytest.approx(0.3 * MILLI)
    assert (figures["wn_least_a"], figures["wn_greatest_a"]) == (-1.7e-12, 1.7e-12)


# ----------------------------------------------------------------------------
#  Missing and garbled input
# ----------------------------------------------------------------------------


def test_missing_variable_fails(tmp_path):
    run = points("swing_burst_raw.txt", tmp_path, [("i(v.xdut.vfol_wn)", "i(v.xdut.vother)")])
    with pytest.raises(swing.SwingError, match="saved no i\\(v.xdut.vfol_wn\\)"):
        swing.burst_figures(run, 0.5, 10.0, 12.0, 1.0)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        release.read_points(tmp_path / "none.raw")


@pytest.mark.parametrize("old, new, says", [("\t1.9\n", "\tone\n", "no number"),
                                            ("\t0.8\n", "\n", "do not fill"),
                                            ("\nVariables:", "\nVariable:", "no variables")])
def test_garbled_raw_file_fails(tmp_path, old, new, says):
    with pytest.raises(release.ReleaseError, match=says):
        points("swing_burst_raw.txt", tmp_path, [(old, new)])


def test_value_that_is_no_finite_number_fails(tmp_path):
    run = points("swing_burst_raw.txt", tmp_path, [("\t1.9\n", "\tnan\n")])
    with pytest.raises(swing.SwingError, match="v\\(xdut.mn\\) reads nan at 10.25 s"):
        swing.amplitude(run, "v(xdut.mn)", 10.0, 12.0)


def test_times_that_fall_fail(tmp_path):
    run = points("swing_burst_raw.txt", tmp_path, [(" 5\t11.0\n", " 5\t10.5\n")])
    with pytest.raises(swing.SwingError, match="do not rise"):
        swing.mean(run, "v(out)", 0.0, 12.0)


@pytest.mark.parametrize("call, says", [
    (lambda run: swing.peaks(run, "v(out)", 20.0, 30.0), "no point from 20 to 30"),
    (lambda run: swing.mean(run, "v(out)", 5.0, 5.0), "is empty"),
    (lambda run: swing.mean(run, "v(out)", 11.0, 13.0), "no point around 13"),
    (lambda run: swing.returned_at(run, "v(out)", 1.5, 1e-3, 13.0), "no point at or after 13"),
    (lambda run: swing.last_step(run, "v(out)", -1.0, 12.0), "no point at or before -1"),
    (lambda run: swing.worst({}), "no shift"),
])
def test_windows_outside_the_run_fail(call, says):
    with pytest.raises(swing.SwingError, match=says):
        call(points("swing_burst_raw.txt"))


def test_held_solution_without_a_bias_node_fails(tmp_path):
    with pytest.raises(swing.SwingError, match="holds no v\\(xdut.gpr\\)"):
        settle(tmp_path, held={"v(xdut.xp)": 1.5, "v(xdut.xn)": 1.5})


def test_start_up_run_that_ends_early_fails(tmp_path):
    with pytest.raises(swing.SwingError, match="start-up run ends at 2510"):
        settle(tmp_path, startup=[(" 3\t3010.0\n\t1.5002\n\t1.5004\n\t1.5002\n\t1.5\n\t1.2\n", "")])


# ----------------------------------------------------------------------------
#  Bench netlist
# ----------------------------------------------------------------------------


def test_followers_behind_zero_volt_sources():
    text = (CASES / "swing_amplifier.spice").read_text()
    split = swing.split_wells(text).splitlines()
    assert "xwell MP MN IREF WP_FOL WN_FOL VDD VSS pr_well" in split
    assert "Vfol_wp WP_FOL WP 0" in split and "Vfol_wn WN_FOL WN 0" in split
    assert "XMRN2 OUT GPR MN WN sg13_hv_pmos w=0.3u l=10u ng=1 m=1" in split
    assert not any("FOL" in line for line in split if line.startswith("XMFN"))


@pytest.mark.parametrize("old, new, says", [
    ("xwell MP MN IREF WP WN VDD VSS pr_well\n", "", "holds 0 pr_well instances"),
    ("xwell MP MN IREF WP WN VDD VSS pr_well\n",
     "xwell MP MN IREF WP WN VDD VSS pr_well\nxwell2 MP MN IREF WP WN VDD VSS pr_well\n", "holds 2 pr_well"),
    ("xwell MP MN IREF WP WN VDD VSS pr_well", "xwell MP MN IREF WN WP VDD VSS pr_well", "does not take WP and WN"),
    ("xwell MP MN IREF WP WN VDD VSS pr_well", "xwell MP MN IREF WP WN VDD pr_well", "does not take WP and WN"),
])
def test_netlists_that_cannot_be_split_fail(old, new, says):
    text = (CASES / "swing_amplifier.spice").read_text()
    assert old in text, old
    with pytest.raises(swing.SwingError, match=says):
        swing.split_wells(text.replace(old, new, 1))


def test_gain_and_tail_from_the_tables():
    assert swing.gain() == pytest.approx(100.0)
    assert swing.tail_current() == pytest.approx(0.2e-6)


# ----------------------------------------------------------------------------
#  Waveforms
# ----------------------------------------------------------------------------


def test_sine_in_straight_pieces():
    burst = swing.sine(2e-3, 100.0, start=5.0, periods=2, pieces=8)
    assert burst[:2] == [(0.0, 0.0), (5.0, 0.0)] and len(burst) == 2 + 16
    assert burst[-1][0] == pytest.approx(5.02)
    assert burst[3] == (pytest.approx(5.0 + 2 / 800), pytest.approx(2e-3))
    assert sum(volts for _, volts in burst[2:10]) == pytest.approx(0.0, abs=1e-15)


def test_step_with_edges_in_pieces():
    pulse = swing.step(0.03, start=10.0, length=0.01, edge=1e-4, pieces=4)
    assert pulse[0] == (0.0, 0.0) and pulse[1] == (10.0, 0.0)
    assert pulse[5] == (pytest.approx(10.0001), pytest.approx(0.03))
    assert pulse[6] == (pytest.approx(10.01), pytest.approx(0.03))
    assert pulse[-1] == (pytest.approx(10.0101), pytest.approx(0.0))
    stamps = [time for time, _ in pulse]
    assert all(later > earlier for earlier, later in zip(stamps, stamps[1:]))


def test_drive_replaces_only_the_inputs():
    circuit = swing.drive_pair(swing.step(0.01))
    lines = circuit.splitlines()
    assert sum(line.startswith("Vinp inp 0 pwl(") for line in lines) == 1
    assert sum(line.startswith("Vinn inn 0 pwl(") for line in lines) == 1
    assert "{vdd/2-1.000000000e-02}" in circuit and "{vdd/2+1.000000000e-02}" in circuit
    assert [line for line in lines if not line.startswith("Vin")] == \
        [line for line in release.RELEASE.splitlines() if not line.startswith("Vin")]


def test_rst_sits_on_vdd_until_it_falls():
    points = swing.falling(10.0)
    ramp = swing.ramp("vdd")
    assert points[:len(ramp)] == ramp
    fall = points[len(ramp):]
    assert fall[0] == (pytest.approx(10.0), "{vdd*1.0000}")
    assert fall[-1] == (pytest.approx(10.0 + release.FALL), "{vdd*0.0000}")
    assert len(fall) == release.PIECES + 1
    stamps = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(stamps, stamps[1:]))
    with pytest.raises(swing.SwingError, match="inside the ramp"):
        swing.falling(0.5e-3)


def test_start_up_bench_ramps_every_source():
    circuit = swing.startup_circuit()
    for name in ("Vdd vdd 0", "Vref vref 0", "Iref vdd iref", "Vinp inp 0", "Vinn inn 0", "Vrst  rst  0"):
        line = next(line for line in circuit.splitlines() if line.startswith(name))
        assert "pwl(0 0 1e-05 {" in line, line
    assert "{2.5e-07*1.0000}" in circuit and "{vdd/2*1.0000}" in circuit
    assert "xdut  inp inn out vref iref rst vdd vss amplifier" in circuit


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def test_corner_without_a_swing_limit_fails(tmp_path, capsys):
    assert swing.main(["swing", str(tmp_path / "run"), "--corner", "tt"]) == 1
    assert "no OTA swing limit of corner tt" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert swing.main(["overload", str(tmp_path / "run"), "--corner", "nocorner"]) == 1
    assert "holds a corner nocorner" in capsys.readouterr().err
