# ============================================================================
#  conftest.py  --  technology and tiles shared by the test session
# ============================================================================

import os
import shutil
import subprocess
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
    layout: object          # exporter's layout, live PCells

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


def run_deck(folder, deck, includes, seconds=60):
    """An ngspice deck in its own folder with the given files included, as signoff runs it."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, and the bench cannot run without it"
    title, rest = deck.split("\n", 1)
    lines = "".join(f".include {path}\n" for path in includes)
    (folder / "run.sp").write_text(f"{title}\n{lines}{rest}")

    # run's own start-up file
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # Line buffering keeps a message on stderr out of a printed number.
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=seconds)
    return done.returncode, (folder / "run.log").read_text()


def copied_sources(folder):
    """The sources that the netlist build reads, copied into folder."""
    root = Path(__file__).resolve().parents[1]
    for name in ("Makefile", "pyproject.toml", "blocks", "signoff", "geode_tiles"):
        source = root / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / name)
    return folder


def block_netlist(folder, block, seconds=120):
    """A block's netlist as the build writes it, from the sources in folder."""
    assert shutil.which("xschem"), "xschem is not on PATH, and the schematic cannot be netlisted"
    done = subprocess.run(["make", "-s", "netlists", f"BUILD={folder / 'build'}"], cwd=folder,
                          capture_output=True, text=True, timeout=seconds)
    assert done.returncode == 0, done.stdout + done.stderr
    return (folder / "build" / "spice" / f"{block}.spice").read_text()


def tie_instances(top, name="ptap_unit"):
    """Single tie instances, with every array of ties broken up."""
    for instance in list(top.each_inst()):
        if instance.cell.name == name and instance.is_regular_array():
            instance.explode()
    return [instance for instance in top.each_inst() if instance.cell.name == name]


@pytest.fixture(scope="session")
def tech():
    return technology()


# tiles built once per session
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


def subckt_ports(spice):
    header = [line for line in spice.splitlines() if line.startswith(".subckt")]
    assert len(header) == 1, spice
    return header[0].split()[2:]


def devices(spice):
    """(drain, gate, source, bulk) of every transistor line."""
    return [tuple(line.split()[1:5]) for line in spice.splitlines() if line.startswith("X")]
