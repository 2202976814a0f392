# ============================================================================
#  conftest.py  --  technology and tiles shared by the test session
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import pytest

from geode_tiles.export import export
from geode_tiles.tech import technology
from geode_tiles.tiles import build_tile, read_cells


@dataclass
class Tile:
    name:   str
    gds:    Path
    spice:  str
    layout: object          # the exporter's own layout, PCell variants still live

    def read(self):
        """A fresh layout read back from the written GDS."""
        import klayout.db as db

        layout = db.Layout()
        layout.read(str(self.gds))
        return layout

    @property
    def ports(self):
        header = next(line for line in self.spice.splitlines() if line.startswith(".subckt"))
        return header.split()[2:]


def tie_instances(top, name="ptap_unit"):
    """Single tie instances, with every array of ties broken up."""
    for instance in list(top.each_inst()):
        if instance.cell.name == name and instance.is_regular_array():
            instance.explode()
    return [instance for instance in top.each_inst() if instance.cell.name == name]


@pytest.fixture(scope="session")
def tech():
    return technology()


# Each tile is built and written once, which takes about two seconds for
# the whole list.
@pytest.fixture(scope="session")
def tiles(tmp_path_factory, tech):
    folder = tmp_path_factory.mktemp("tiles")
    built = {}
    for name in read_cells():
        design, spice = build_tile(name, tech)
        gds = folder / f"{name}.gds"
        layout = export(design, gds, tech)
        built[name] = Tile(name=name, gds=gds, spice=spice, layout=layout)
    return built
