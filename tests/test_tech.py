# ============================================================================
#  test_tech.py  --  kit, layer table, rules and unit templates
# ============================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest
from laygo2.object.database import Design

from geode_tiles.export import export
from geode_tiles.tech import KIT_NAME, KitError, LayerTable, Rules, Technology
from geode_tiles.tech.grids import TRACK_X
from geode_tiles.tech.kit import RESOLUTION, kit_root, to_um
from geode_tiles.tech.pcell import create_variant, new_layout
from geode_tiles.tech.cells import LIBNAME
from geode_tiles.tech.templates import UNITS_FILE, ntap_unit, ptap_unit, read_units

CASES = Path(__file__).resolve().parent / "cases"
NM    = round(RESOLUTION * 1000)       # nanometres per design unit


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def nanometres(value_um):
    return round(value_um * 1000)


def layer_region(layout, cell, tech, name, purpose="drawing"):
    """Merged shapes of one layer in cell and everything below it."""
    index = layout.layer(*tech.layers[(name, purpose)])
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grid_pitch(grid):
    return (int(grid.vgrid.range[1] - grid.vgrid.range[0]), int(grid.hgrid.range[1] - grid.hgrid.range[0]))


def centre(rect):
    (x0, y0), (x1, y1) = rect.xy
    return (x0 + x1) / 2, (y0 + y1) / 2


# ----------------------------------------------------------------------------
#  Kit
# ----------------------------------------------------------------------------

def test_kit_found():
    assert kit_root().name == KIT_NAME
    assert kit_root().is_dir()


def test_wrong_kit_named():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        kit_root("nokit")


def test_pdk_root_missing(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        kit_root()


def test_technology_of_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        Technology("nokit")


# ----------------------------------------------------------------------------
#  Layer table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, expected", [
    (("Metal1", "drawing"), (8, 0)),
    (("Metal1", "pin"),     (8, 2)),
    (("Metal1", "text"),    (8, 25)),
    (("Activ",  "drawing"), (1, 0)),
])
def test_layer_from_kit(tech, key, expected):
    assert tech.layers[key] == expected


def test_layer_unknown(tech):
    assert ("Metal9", "drawing") not in tech.layers
    with pytest.raises(KitError, match="Metal9.drawing"):
        tech.layers[("Metal9", "drawing")]


def test_layer_file_missing(tmp_path):
    with pytest.raises(KitError, match="cannot read layer properties"):
        LayerTable.read(tmp_path / "absent.lyp")


def test_layer_file_garbled():
    with pytest.raises(KitError, match="cannot read layer properties"):
        LayerTable.read(CASES / "layers_garbled.lyp")


def test_layer_source_garbled():
    with pytest.raises(KitError, match="unreadable source 'x/0'"):
        LayerTable.read(CASES / "layers_bad_source.lyp")


def test_layer_file_empty():
    with pytest.raises(KitError, match="holds no layers"):
        LayerTable.read(CASES / "layers_empty.lyp")


# ----------------------------------------------------------------------------
#  Rules
# ----------------------------------------------------------------------------

def test_rules_from_kit(tech):
    assert tech.rules["Cnt_a"] == pytest.approx(0.16)
    assert tech.rules["Act_b"] == pytest.approx(0.21)


def test_rule_missing(tech):
    with pytest.raises(KitError, match="rule Cnt_zz is not"):
        tech.rules["Cnt_zz"]


def test_rule_value_unreadable():
    with pytest.raises(KitError, match="unreadable value"):
        Rules({"Cnt_a": "wide"})["Cnt_a"]


def test_rules_file_missing(tmp_path):
    with pytest.raises(KitError, match="cannot read rules"):
        Rules.read(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ['{"techParams": {"Cnt_a": 0.16', '{"otherParams": {"Cnt_a": 0.16}}', "[1, 2]"])
def test_rules_file_garbled(tmp_path, text):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(KitError, match="cannot read rules"):
        Rules.read(path)


def test_rules_file_read(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"techParams": {"Cnt_a": 0.16}}))
    assert Rules.read(path)["Cnt_a"] == pytest.approx(0.16)


# ----------------------------------------------------------------------------
#  Units file
# ----------------------------------------------------------------------------

def test_units_file_reads():
    units = read_units(UNITS_FILE)
    assert units["nmos_lv_unit"]["fingers"] == 2
    assert units["ptap_unit"]["pcell"] == "ptap1"
    assert units["ntap_unit"]["pcell"] == "ntap1"
    assert [units[unit]["fingers"] for unit in ("pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr")] == [1, 1, 1]


def test_pmos_sizes_follow_nmos(tmp_path):
    text = UNITS_FILE.read_text().replace("finger_width_um  = 1.0", "finger_width_um  = 2.0")
    assert text != UNITS_FILE.read_text()
    (tmp_path / "units.toml").write_text(text)
    units = read_units(tmp_path / "units.toml")
    for key in ("finger_width_um", "length_um", "fingers"):
        assert units["pmos_lv_unit"][key] == units["nmos_lv_unit"][key]
    assert units["pmos_lv_unit"]["finger_width_um"] == 2.0


@pytest.mark.parametrize("case, message", [
    ("units_garbled.toml",        "cannot read unit parameters"),
    ("units_no_model.toml",       "lacks nmos_lv_unit.model"),
    ("units_three_fingers.toml",  "fingers must be 2"),
    ("units_negative_width.toml", "finger_width_um must be a positive number"),
    ("units_text_width.toml",     "finger_width_um must be a positive number"),
    ("units_nan_width.toml",      "finger_width_um must be a positive number"),
    ("units_endless_width.toml",  "finger_width_um must be a positive number"),
    ("units_text_tie.toml",       "ptap_unit.width_um must be a positive number"),
    ("units_text_ntap.toml",      "ntap_unit.height_um must be a positive number"),
    ("units_no_ntap.toml",        "lacks ntap_unit.pcell"),
    ("units_pmos_own_width.toml", "pmos_lv_unit sets finger_width_um itself"),
    ("units_pmos_other_sizes.toml", "pmos_lv_unit.sizes must name nmos_lv_unit"),
    ("units_hv_two_fingers.toml", "pmos_hv_unit.fingers must be 1"),
    ("units_hv_no_length.toml",   "lacks pmos_hv_pr.length_um"),
    ("units_hv_text_width.toml",  "nmos_hv_unit.finger_width_um must be a positive number"),
    ("units_hv_zero_length.toml", "pmos_hv_unit.length_um must be a positive number"),
    ("units_hv_wrong_pcell.toml", "nmos_hv_unit.pcell must be nmosHV"),
])
def test_units_file_refused(case, message):
    with pytest.raises(KitError, match=message):
        read_units(CASES / case)


def test_units_file_missing(tmp_path):
    with pytest.raises(KitError, match="cannot read unit parameters"):
        read_units(tmp_path / "absent.toml")


@pytest.mark.parametrize("make, pcell, name", [(ptap_unit, "ptap1", "ptap_unit"), (ntap_unit, "ntap1", "ntap_unit")])
def test_tie_off_pitch(make, pcell, name):
    with pytest.raises(KitError, match=f"{name} must be 0.48 by 0.42 um, the tie placement pitch"):
        make({"pcell": pcell, "width_um": 0.96, "height_um": 0.42})
    with pytest.raises(KitError, match="tie placement pitch"):
        make({"pcell": pcell, "width_um": 0.48, "height_um": 0.425})


# ----------------------------------------------------------------------------
#  Unit templates and grids
# ----------------------------------------------------------------------------

def test_routing_pitch(tech):
    for name in ("routing_m1m2", "routing_m2m3"):
        grid = tech.grids[name]
        assert grid_pitch(grid) == (96, 84)
        assert list(grid.vgrid.elements) == [0] and list(grid.hgrid.elements) == [0]
    assert RESOLUTION == 0.005


def test_unit_on_routing_pitch(tech):
    width, height = (int(v) for v in tech.templates["nmos_lv_unit"].size())
    track_x, track_y = grid_pitch(tech.grids["routing_m1m2"])
    assert width % track_x == 0 and width > 0
    assert height % track_y == 0 and height > 0


def test_unit_is_placement_pitch(tech):
    unit = tech.templates["nmos_lv_unit"]
    assert grid_pitch(tech.grids["placement_lv"]) == tuple(int(v) for v in unit.size())
    assert unit.bbox().tolist() == [[0, 0], [int(v) for v in unit.size()]]


def test_unit_pins_on_metal1(tech):
    pins = tech.templates["nmos_lv_unit"].pin_shapes
    assert sorted(pins) == ["D", "G", "S"]
    for rect in pins.values():
        assert list(rect.layer) == ["Metal1", "pin"]


@pytest.mark.parametrize("net", ["S", "G"])
def test_bar_on_routing_row(tech, net):
    _, track_y = grid_pitch(tech.grids["routing_m1m2"])
    _, y = centre(tech.templates["nmos_lv_unit"].pin_shapes[net])
    assert y % track_y == 0


def test_drain_on_routing_track(tech):
    track_x, _ = grid_pitch(tech.grids["routing_m1m2"])
    x, _ = centre(tech.templates["nmos_lv_unit"].pin_shapes["D"])
    assert x % track_x == 0


@pytest.mark.parametrize("name", ["ptap_unit", "ntap_unit"])
def test_tie_is_tie_pitch(tech, name):
    size = tuple(int(v) for v in tech.templates[name].size())
    assert size == grid_pitch(tech.grids["placement_tap"])
    assert size == (96, 84)


def test_pmos_unit_follows_nmos(tech):
    nmos, pmos = tech.templates["nmos_lv_unit"], tech.templates["pmos_lv_unit"]
    assert tuple(pmos.size()) == tuple(nmos.size())
    assert {net: rect.xy.tolist() for net, rect in pmos.pin_shapes.items()} == \
        {net: rect.xy.tolist() for net, rect in nmos.pin_shapes.items()}
    (n_cell, n_xy, n_params), (p_cell, p_xy, p_params) = nmos.pcells[0], pmos.pcells[0]
    assert (n_cell, p_cell) == ("nmos", "pmos")
    assert (n_params["model"], p_params["model"]) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert {key: n_params[key] for key in ("w", "l", "ng")} == {key: p_params[key] for key in ("w", "l", "ng")}
    assert n_xy == p_xy


def test_pmos_unit_whole_in_psd(tech):
    def implant(name):
        return [rect.xy.tolist() for rect in tech.templates[name].shapes if list(rect.layer) == ["pSD", "drawing"]]

    width, height = (int(v) for v in tech.templates["pmos_lv_unit"].size())
    assert implant("pmos_lv_unit") == [[[0, 0], [width, height]]]
    assert implant("pmos_lv_dummy") == [[[0, 0], [width, height]]]
    assert implant("nmos_lv_unit") == []


def test_pmos_variant_active(tech):
    cellname, _, params = tech.templates["pmos_lv_unit"].pcells[0]
    layout = new_layout()
    cell = create_variant(layout, cellname, params)
    geometry = tech.templates["pmos_lv_unit"].geometry
    activ = layer_region(layout, cell, tech, "Activ")
    assert activ.bbox().width() == nanometres(geometry.active_x)
    assert activ.bbox().height() == nanometres(geometry.width)
    assert not layer_region(layout, cell, tech, "NWell").is_empty()


@pytest.fixture(scope="module")
def nmos_variant(tech):
    cellname, _, params = tech.templates["nmos_lv_unit"].pcells[0]
    layout = new_layout()
    return layout, create_variant(layout, cellname, params), params


def test_unit_pcell_parameters(nmos_variant):
    _, cell, params = nmos_variant
    assert cell.is_proxy()
    assert (params["w"], params["l"], params["ng"]) == ("2u", "0.13u", "2")


def test_active_width_of_pcell(tech, nmos_variant):
    layout, cell, _ = nmos_variant
    geometry = tech.templates["nmos_lv_unit"].geometry
    activ = layer_region(layout, cell, tech, "Activ")
    assert activ.count() == 1
    assert activ.bbox().width() == nanometres(1.32) == nanometres(geometry.active_x)
    assert activ.bbox().height() == nanometres(geometry.width)


@pytest.mark.parametrize("layer, positions, width", [
    ("Metal1",  "strips_x", "contact"),
    ("GatPoly", "gates_x",  "length"),
])
def test_pcell_columns(tech, nmos_variant, layer, positions, width):
    layout, cell, _ = nmos_variant
    geometry = tech.templates["nmos_lv_unit"].geometry
    shapes = sorted(layer_region(layout, cell, tech, layer).each(), key=lambda p: p.bbox().left)
    assert [p.bbox().left for p in shapes] == [nanometres(x) for x in getattr(geometry, positions)]
    assert {p.bbox().width() for p in shapes} == {nanometres(getattr(geometry, width))}


def test_unit_drain_over_pcell_strip(tech, nmos_variant):
    layout, cell, _ = nmos_variant
    unit = tech.templates["nmos_lv_unit"]
    offset_x = unit.pcells[0][1][0] * NM
    strips = sorted(layer_region(layout, cell, tech, "Metal1").each(), key=lambda p: p.bbox().left)
    middle = strips[1].bbox()
    (x0, _), (x1, _) = unit.pin_shapes["D"].xy
    assert (x0 * NM, x1 * NM) == (middle.left + offset_x, middle.right + offset_x)


def test_unit_gates_over_pcell_gates(tech, nmos_variant):
    layout, cell, _ = nmos_variant
    unit = tech.templates["nmos_lv_unit"]
    offset_x = unit.pcells[0][1][0] * NM
    length = round(unit.geometry.length / RESOLUTION)
    fingers = sorted(int(rect.xy[0][0]) * NM for rect in unit.shapes
                     if list(rect.layer) == ["GatPoly", "drawing"] and rect.xy[1][0] - rect.xy[0][0] == length)
    gates = sorted(p.bbox().left + offset_x for p in layer_region(layout, cell, tech, "GatPoly").each())
    assert len(fingers) == unit.geometry.fingers
    assert fingers == gates


def test_units_abut(tech, tmp_path):
    unit = tech.templates["nmos_lv_unit"]
    width = int(unit.size()[0])

    # two units side by side
    design = Design(name="two_units", libname=LIBNAME)
    for column in (0, 1):
        design.place(inst=unit.generate(name=f"U{column}"), grid=tech.grids["placement_lv"], mn=[column, 0])
    export(design, tmp_path / "two_units.gds", tech)

    # placed at the unit pitch
    layout = db.Layout()
    layout.read(str(tmp_path / "two_units.gds"))
    placed = sorted(layout.top_cell().each_inst(), key=lambda inst: inst.trans.disp.x)
    assert [inst.trans.disp.x for inst in placed] == [0, width * NM]

    # Activ spacing across the seam
    first, second = (layer_region(layout, inst.cell, tech, "Activ").transformed(inst.trans) for inst in placed)
    assert not first.is_empty() and not second.is_empty()
    space = nanometres(tech.rules["Act_b"])
    assert space == nanometres(0.21)
    assert first.separation_check(second, space).is_empty()
    assert second.bbox().left - first.bbox().right >= space


# ----------------------------------------------------------------------------
#  PCell library
# ----------------------------------------------------------------------------

def test_pcell_library_missing(monkeypatch, tmp_path):
    from geode_tiles.tech import pcell

    # empty kit, no library yet
    (tmp_path / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setattr(pcell, "klayout_tech", lambda name: tmp_path / "libs.tech" / "klayout")
    monkeypatch.setattr(pcell, "_loaded", {})
    with pytest.raises(KitError, match="PCell folder .* is missing"):
        pcell.load_library()


def test_pcell_unknown():
    with pytest.raises(KitError, match="SG13_dev has no PCell 'nmosx'"):
        create_variant(new_layout(), "nmosx", {"w": "2u"})


# pmosHV reaches 0.62 um past Activ, 0.10 um past the unit's sides
@pytest.mark.parametrize("unit, layers, overhang", [
    ("pmos_hv_unit", ("ThickGateOx", "NWell"), 20),
    ("pmos_hv_pr",   ("ThickGateOx", "NWell"), 40),
    ("nmos_hv_unit", ("ThickGateOx",),         0),
])
def test_hv_cover(tech, unit, layers, overhang):
    template = tech.templates[unit]
    width, height = (int(value) for value in template.size())
    for layer in layers:
        covers = [shape.xy.tolist() for shape in template.shapes if list(shape.layer) == [layer, "drawing"]]
        assert covers == [[[-overhang, 0], [width + overhang, height]]]


# source and gate vias left of a one-finger drain, M1.b clear of its bar
@pytest.mark.parametrize("unit", ["pmos_hv_unit", "nmos_hv_unit", "pmos_hv_pr"])
def test_hv_bar_tracks_clear_of_drain(tech, unit):
    geometry = tech.templates[unit].geometry
    pad = tech.rules["V1_a"] / 2 + tech.rules["V1_c"]
    first, last = geometry.bar_tracks
    assert first == 1 and last == geometry.drain_track - 1
    drain_bar = geometry.drain_track * to_um(TRACK_X) - geometry.pad_half
    assert round(drain_bar - (last * to_um(TRACK_X) + pad), 4) >= tech.rules["M1_b"]
    strip = geometry.offset_x + geometry.strips_x[1]
    assert geometry.drain_track * to_um(TRACK_X) <= strip + geometry.contact
