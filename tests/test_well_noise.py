# ============================================================================
#  test_well_noise.py  --  series sources, readers and sums of the noise script
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
NETLIST = CASES / "well_amplifier.spice"

# sibling imports, as when run
sys.path.insert(0, str(ROOT / "benches" / "amplifier"))
import well_noise  # noqa: E402

NOISE_RAW = """\
Title: * noise_follower, step b
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+00
\t4.0e-06
 1\t1.000000000000000e+01
\t2.0e-06
 2\t1.000000000000000e+02
\t1.0e-06
"""


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------


def test_sources_stand_between_each_follower_and_its_well():
    text = well_noise.with_well_sources(NETLIST.read_text())
    assert "xwell MP MN IREF WP_FOLLOWER WN_FOLLOWER VDD VSS pr_well" in text
    assert "vnoise_wp WP WP_FOLLOWER dc 0 ac 0" in text
    assert "vnoise_wn WN WN_FOLLOWER dc 0 ac 0" in text
    assert "XMRP1 XP GPR MP WP sg13_hv_pmos" in text


@pytest.mark.parametrize("old, new, says", [
    ("xwell MP MN IREF WP WN VDD VSS pr_well", "xwell MP MN IREF WN WP VDD VSS pr_well", "does not drive"),
    ("xwell MP MN IREF WP WN VDD VSS pr_well", "* no follower", "0 pr_well instances"),
])
def test_sources_refused(old, new, says):
    with pytest.raises(well_noise.NoiseError, match=says):
        well_noise.with_well_sources(NETLIST.read_text().replace(old, new))


# ----------------------------------------------------------------------------
#  Spectra and sums
# ----------------------------------------------------------------------------


def test_noise_raw_file(tmp_path):
    (tmp_path / "noise.raw").write_text(NOISE_RAW)
    frequencies, data = well_noise.real_columns(tmp_path / "noise.raw", ("onoise_spectrum",))
    assert frequencies == [1.0, 10.0, 100.0]
    assert data["onoise_spectrum"] == [4e-6, 2e-6, 1e-6]


@pytest.mark.parametrize("old, new, says", [
    ("\t2.0e-06", "\tabc", "no number"),
    ("Flags: real", "Flags: complex", "no real variables"),
    ("\t1.0e-06\n", "", "do not fill"),
    ("onoise_spectrum\tvoltage", "inoise_spectrum\tvoltage", "lacks onoise_spectrum"),
])
def test_garbled_noise_raw_files_fail(tmp_path, old, new, says):
    (tmp_path / "noise.raw").write_text(NOISE_RAW.replace(old, new))
    with pytest.raises(well_noise.NoiseError, match=says):
        well_noise.real_columns(tmp_path / "noise.raw", ("onoise_spectrum",))


def test_missing_noise_raw_file_fails(tmp_path):
    with pytest.raises(well_noise.NoiseError, match="does not exist"):
        well_noise.real_columns(tmp_path / "none.raw", ("onoise_spectrum",))


def test_trapezoid_sum():
    assert well_noise.integral([1.0, 3.0, 4.0], [2.0, 4.0, 0.0]) == pytest.approx(2 * 3 + 1 * 2)


@pytest.mark.parametrize("frequencies, density, says", [
    ([1.0, 2.0], [1.0, -1e-30], "negative"),
    ([1.0, 2.0], [1.0, math.inf], "not finite"),
    ([2.0, 1.0], [1.0, 1.0], "do not rise"),
    ([1.0], [1.0], "no band"),
])
def test_sums_that_cannot_be_made(frequencies, density, says):
    with pytest.raises(well_noise.NoiseError, match=says):
        well_noise.integral(frequencies, density)


@pytest.mark.parametrize("reported, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False),
                                              (0.0, False)])
def test_own_total_against_ngspice(reported, passes):
    # 1 V2/Hz over 1 Hz is 1 Vrms
    if passes:
        assert well_noise.checked_total("WP", [1.0, 2.0], [1.0, 1.0], reported) == pytest.approx(1.0)
    else:
        with pytest.raises(well_noise.NoiseError, match="ngspice reports"):
            well_noise.checked_total("WP", [1.0, 2.0], [1.0, 1.0], reported)


def test_contribution_of_an_integrator_on_flicker_noise():
    # S = K / f through H = H1 / f gives H1^2 K / 2 (1 - 1 / f_top^2)
    frequencies = [10 ** (index / 200) for index in range(601)]
    spectrum = (frequencies, [1e-11 / f for f in frequencies], 0.0)
    transfer = (frequencies, [complex(0, -5e-3 / f) for f in frequencies])
    power, start = well_noise.contribution(spectrum, transfer)
    assert power == pytest.approx(25e-6 * 1e-11 / 2 * (1 - 1e-6), rel=1e-3)
    assert start == pytest.approx(5e-3)


def test_sweeps_on_other_frequencies_fail():
    spectrum = ([1.0, 10.0], [1.0, 1.0], 0.0)
    with pytest.raises(well_noise.NoiseError, match="do not share"):
        well_noise.contribution(spectrum, ([1.0, 10.1], [1.0, 1.0]))


def test_unknown_corner_exits_1(tmp_path, capsys):
    assert well_noise.main([str(tmp_path / "run"), "--corner", "nokit"]) == 1
    assert "corner nokit" in capsys.readouterr().err
