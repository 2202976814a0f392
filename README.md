# geode-tiles

geode-tiles is a Python library of laygo2 templates and grids for the IHP SG13G2 process, together with the analog blocks drawn with it for a wirelessly powered biopotential sensor node. Every transistor is one unit cell of the kit's SG13_dev PCells, loaded through KLayout and replicated by count. The first release brings a 24 GHz cross-coupled rectifier and a capacitive-feedback amplifier. The present state is step 3 of the plan. The tile library holds the technology, the exporter, the lv NMOS and PMOS units, the cmim unit, mos_array, cross_pair with its Metal5 plates, cap_array, via stacks and the p and n guard rings, signed off tile by tile. The rectifier is drawn from the library by its layout generator and signed off at every corner by the pce24 bench on the project's netlist of its layout, Magic's rc extraction with the GatPoly resistance of every finger added (doc/rectifier.rst). The finger study of step 3 chose the lv unit of two 1 um fingers and settled that sign-off model (doc/finger_study.rst). The pce60 bench prints the rectifier's PCE at 60 GHz for the stretch row.

## 1 Commands

Two commands serve a fresh machine. Each sets up a Python environment in `.venv` first.

| Command | What it does |
|---|---|
| `make` | sets up, builds every layout and schematic from source and runs `signoff run` on every configuration in `signoff/` |
| `make test` | sets up and runs the pytest tests |

`make build` builds the tile layouts and schematics, the block netlists and the blocks' project netlists, into `build/gds`, `build/spice` and `build/model`. A project netlist is Magic's rc extraction, written to `build/magic` by `signoff extract`, with a GatPoly resistor in series with the gate of every finger (`python -m geode_tiles.gate_model`). `make netlists` writes the block netlists alone, through xschem. `make rings` runs the library's ring check on every built tile and on the rectifier. `make wiring` extracts a copy of the rectifier whose OP and ON leads are 10 um longer, and compares the wire capacitance and gate-path resistance of Magic's two netlists with hand figures. `make pictures` redraws the layout pictures in `doc/tiles` and `doc/blocks`. `make rectifier-model` retunes the rectifier's balun secondary at tt in both device modes of the lv models and runs pce24 at tt and slow_hot with each, into `build/rectifier_model`. It is not part of CI and takes about 15 minutes. `make finger-study` runs the finger study of the lv unit, four whole rectifiers with fingers of 0.5, 1, 2 and 4 um in `build/finger`, and redraws `doc/finger_study.png`. It is not part of CI. A variant took 40 to 120 minutes on a shared machine, and `make -j4 finger-study FINGER_JOBS=2` runs the four side by side. `.ci/run` is the CI job. It runs the tests, rebuilds everything, runs the ring check and the wiring check, signs off every configuration and prints `signoff/pending`.

## 2 Tools

The project needs the tools below on PATH and the kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| Python 3.11 with venv | generators, exporter, tests |
| laygo2 0.6.9, klayout, numpy, matplotlib, PyYAML, psutil | installed from PyPI by `make setup` |
| KLayout | the kit's DRC deck, layout pictures |
| xschem | block schematics and their netlists |
| Magic and Netgen | extraction and LVS |
| ngspice | benches |
| `signoff` | the project's sign-off command |

laygo2 is served by PyPI under its own name, so no substitute is used. The `signoff` command judges what the project has built and builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which is not a sign-off.

## 3 Layout of the repository

The folders are listed below.

| Path | Holds |
|---|---|
| `geode_tiles/tech` | layer table, rule values, PCell loader, grids, unit-cell templates, via stacks, `units.toml` |
| `geode_tiles/primitives` | mos_array, cross_pair, guard_ring, cap_array |
| `geode_tiles/export.py` | laygo2 design to KLayout layout and GDS |
| `geode_tiles/tiles.py`, `geode_tiles/build.py` | tile cells and their build |
| `geode_tiles/rings.py` | ring check of the built tiles |
| `geode_tiles/gate_model.py` | GatPoly resistance added to an extracted netlist |
| `blocks/rectifier`, `blocks/xschemrc` | rectifier schematic, symbol and layout generator, xschem set-up |
| `geode_tiles/block.py` | placement of primitives in a block and its upper-metal wiring |
| `benches/tiles` | the balance bench of the cross-coupled pairs and the caps bench of the capacitor tiles |
| `benches/rectifier` | the pce24 bench with its drive search at 24 and 60 GHz, the secondary sweep, the wiring hand checks, the finger study and the unit gate figures |
| `signoff` | configurations, locked limits, cell lists read alone by extraction, pending items |
| `tests`, `tests/cases`, `tests/faults` | pytest tests, their own inputs, fault patches |
| `doc` | library guide, design review, CI timing, pictures |

## 4 Documents

The documents are in `doc/`. `doc/library.rst` describes the grids, templates, primitives and tiles with their pictures. `doc/design_review.rst` keeps the design review with the test or run that covers each finding. `doc/ci_time.rst` records the time of the sign-off and of the CI job on two cores. `doc/rectifier.rst` describes the rectifier's layout, its sign-off figures and its extracted wiring. `doc/rectifier_tuning.rst` gives the secondary retuned on the extracted layout and the cost of added OP to ON capacitance. `doc/rectifier_model.rst` gives the rectifier's PCE on its schematic in both device modes with the secondary retuned for each. `doc/finger_study.rst` gives the gate figures of the lv units against hand figures, the sign-off model, the PCE of each finger width and the rectifier at 60 GHz. The full datasheets of the rectifier and the amplifier come with the release.
