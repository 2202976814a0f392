# ============================================================================
#  test_release_bench.py  --  release transient's netlist, corner and readers
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# sibling imports, as when run
sys.path.insert(0, str(ROOT / "benches" / "amplifier"))
import release  # noqa: E402

RAW = """\
Title: * release
Variables:
\t0\ttime\ttime
\t1\tv(xdut.xp)\tvoltage
Values:
 0\t0.0
\t1.65
 1\t1.0
\t1.60
 2\t3.0
\t1.55
"""


def test_cmim_units_become_capacitors():
    text = release.ideal_capacitors((CASES / "dc_amplifier.spice").read_text())
    assert "CCIN1 XP INP cmim_core l=8.9 w=8.9 m=100 scale=1" in text
    assert "cap_cmim" not in text
    assert "XMSP1 XP RSTB MP WP sg13_hv_pmos" in text


@pytest.mark.parametrize("old, new, says", [
    ("w=8.9e-6 l=8.9e-6 m=100", "w=8.9e-6 l=8.9e-6 m=100 mm_ok=1", "unknown way"),
    ("w=8.9e-6 l=8.9e-6", "w=8.9x l=8.9e-6", "unreadable size"),
    ("XCIN1 XP INP cap_cmim w=8.9e-6 l=8.9e-6 m=100\n", "", "no cap_cmim"),
])
def test_cmim_units_that_cannot_serve(old, new, says):
    text = (CASES / "dc_amplifier.spice").read_text()
    assert old in text, old
    with pytest.raises(release.ReleaseError, match=says):
        release.ideal_capacitors(text.replace(old, new, 1))


def test_points_of_a_raw_file(tmp_path):
    (tmp_path / "run.raw").write_text(RAW)
    points = release.read_points(tmp_path / "run.raw")
    assert [point["time"] for point in points] == [0.0, 1.0, 3.0]
    assert release.at(points, 2.9)["v(xdut.xp)"] == pytest.approx(1.60)
    assert release.at(points, 3.0)["v(xdut.xp)"] == pytest.approx(1.55)
    with pytest.raises(release.ReleaseError, match="no point at or before"):
        release.at(points, -1.0)


@pytest.mark.parametrize("text, says", [(RAW.replace("\t1.55\n", ""), "do not fill"),
                                        (RAW.replace("1.55", "one"), "no number"),
                                        ("Title: * release\n", "no variables")])
def test_garbled_raw_file_fails(tmp_path, text, says):
    (tmp_path / "run.raw").write_text(text)
    with pytest.raises(release.ReleaseError, match=says):
        release.read_points(tmp_path / "run.raw")


def test_header_of_slow_hot(tmp_path):
    entry = {"name": "slow_hot", "process": "ss", "vdd": 2.97, "temp": 85, "res": "wcs", "cap": "wcs"}
    header = release.corner_header(entry, tmp_path)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert f".lib {models / 'cornerMOShv.lib'} mos_ss" in header
    assert f".lib {models / 'cornerRES.lib'} res_wcs" in header
    assert f".lib {models / 'cornerDIO.lib'} dio_ss" in header
    assert ".temp 85" in header and ".param vdd=2.97" in header


def test_unknown_corner_or_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(release.ReleaseError, match="holds a corner nokit"):
        release.corner_of("nokit", tmp_path, CASES / "dc_amplifier.spice")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(release.ReleaseError, match="PDK_ROOT is not set"):
        release.corner_of("tt", tmp_path, CASES / "dc_amplifier.spice")


def test_crossed_corner_from_the_methods_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = release.corner_of("slow_cold", tmp_path / "run", CASES / "dc_amplifier.spice")
    assert (corner.temp, corner.vdd) == (-20.0, 2.97)
    assert "mos_ss" in corner.header


def test_fall_of_rst_in_pieces():
    words = release.FALLING.split("pwl(", 1)[1].rstrip(")\n").split()
    times = [float(word) for word in words[0::2]]
    assert len(times) == release.PIECES + 2
    assert times[1] == pytest.approx(release.EDGE) and times[-1] == pytest.approx(release.EDGE + release.FALL)
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))
    assert words[-1] == "{vdd*0.0000}" and words[3] == "{vdd*1.0000}"


def test_well_diodes_sit_on_the_driven_wells():
    lines = release.WELLS.splitlines()
    assert [line.split()[1] for line in lines] == ["xdut.wp", "xdut.wn"]
