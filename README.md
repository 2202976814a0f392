# geode-tiles

geode-tiles is a Python library of laygo2 templates and grids for the IHP SG13G2 process, together with the analog blocks drawn with it for a wirelessly powered biopotential sensor node. Every transistor is one unit cell of the kit's SG13_dev PCells, loaded through KLayout and replicated by count. The first release brings a 24 GHz cross-coupled rectifier and a capacitive-feedback amplifier.

The work stands at step 4 of the first release, whose steps are listed in doc/design_review.rst, section 1. The tile library holds the technology, the exporter, the lv NMOS and PMOS units, the hv input, load and pseudo-resistor units, the cmim unit, mos_array, cross_pair with its Metal5 plates, mirror with stacked units, diff_pair, the pseudo-resistor pair, cap_array, via stacks and the p and n guard rings, signed off tile by tile. The rectifier is drawn from the library by its layout generator and signed off at every corner by the pce24 bench on the project's netlist of its layout (doc/rectifier.rst). The finger study chose the lv unit of two 1 um fingers and settled that sign-off model (doc/finger_study.rst). The pce60 bench prints the rectifier's PCE at 60 GHz for the stretch row. The rectifier's corner crossings are run outside CI, and the kit's antenna deck runs on every layout in CI. The amplifier exists as an xschem schematic of the library's hv units, held on its schematic at every corner by the dc, pseudo_r, ota and well benches, which solve it by the two-step DC method of doc/amplifier_dc.rst. The n-well of each of its pseudo-resistor pairs is driven by a unity follower of the pair's middle node, so that its inputs stay at VREF after RST is released. Its layout comes in step 5.

## 1 Commands

`make` and `make test` serve a fresh machine. Every target that runs Python sets up the environment in `.venv` first. The commands are listed below.

| Command | What it does |
|---|---|
| `make` | runs `make build`, `make rings`, `make antenna`, `make wiring` and `make signoff` |
| `make setup` | makes `.venv` and installs the project and its test tools from PyPI |
| `make build` | builds the tile layouts and schematics, the block layouts and netlists and the blocks' project netlists into `build/gds`, `build/spice` and `build/model` |
| `make netlists` | writes the block netlists alone, through xschem, after checking that the amplifier's sheets match the device tables of `blocks/amplifier/schematic.py` |
| `make rings` | runs the library's ring check on every built tile and on the rectifier |
| `make antenna` | runs the kit's antenna deck (`run_drc.py --antenna_only`) on every built tile and on the rectifier, and fails on any violation, on a run that does not finish and on a report that cannot be read |
| `make wiring` | extracts a copy of the rectifier whose OP and ON leads are 10 um longer and compares the wire capacitance and gate-path resistance of Magic's two netlists with hand figures |
| `make wiring-trace` | extracts copies of the rectifier without C_STR, then also without the OUT riser, then also without the VSS wiring, and prints ON's wiring figures less OP's for each, outside CI |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` and fails on a verdict other than SIGNOFF PASS or SIGNOFF OPEN |
| `make test` | runs the pytest tests |
| `make pictures` | redraws the layout pictures in `doc/tiles` and `doc/blocks` |
| `make rectifier-model` | retunes the rectifier's balun secondary at tt in both device modes of the lv models and runs pce24 at tt and slow_hot with each, into `build/rectifier_model`, outside CI. It took about 15 minutes (doc/rectifier_model.rst, section 2). |
| `make finger-study` | runs the finger study of the lv unit, four whole rectifiers with fingers of 0.5, 1, 2 and 4 um in `build/finger`, and redraws `doc/finger_study.png`, outside CI. A variant took 40 to 120 minutes on a shared machine (doc/finger_study.rst, section 4). `make -j4 finger-study FINGER_JOBS=2` runs the four side by side. |
| `make rectifier-crossings` | runs pce24 on the rectifier's project netlist at the six crossed corners of `benches/rectifier/crossings.toml`, six at a time (`CROSSING_JOBS`), into `build/crossings`, outside CI. It took about 7 minutes on eight cores at commit 30b2ff8 (doc/rectifier.rst, section 8). |
| `make amplifier-methods` | runs each DC method tried for the amplifier at the three corners and two crossings of `benches/amplifier/methods.toml`, into `build/methods`, outside CI (doc/amplifier_dc.rst, section 2) |
| `make amplifier-release` | runs the release transient of the amplifier after RST falls, with and without the n-well diodes of the pair tiles, at the three corners and the two crossings, five at a time (`RELEASE_JOBS`), into `build/release`, outside CI (doc/amplifier_dc_bench.rst, section 6) |
| `make amplifier-well-noise` | prints the well followers' output noise from 1 Hz to 1 kHz and its share at the amplifier's inputs, at tt and slow_hot, into `build/well_noise`, outside CI (doc/amplifier_well_bench.rst, section 8) |
| `make amplifier-transients` | runs `make amplifier-swing`, `amplifier-overload`, `amplifier-startup` and `amplifier-rules`: the amplifier driven to the OTA's swing limit, overloaded towards each rail, started from zero at slow_cold and run under each integration rule, by `benches/amplifier/swing.py` into `build/transients`, outside CI. It took about 2 minutes on eight cores (doc/amplifier_transients.rst, section 9). |
| `make clean` | removes `build/` |
| `.ci/run` | the CI job. It runs the tests, rebuilds everything, runs the ring check, the antenna check and the wiring check, signs off every configuration and prints the sign-off tables and `signoff/pending`. |

A project netlist is Magic's rc extraction, written to `build/magic` by `signoff extract`, with a GatPoly resistor in series with the gate of every finger, added by `python -m geode_tiles.gate_model`.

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
| `geode_tiles/primitives` | mos_array, cross_pair, mirror, diff_pair, pr_pair, guard_ring, cap_array |
| `geode_tiles/export.py` | laygo2 design to KLayout layout and GDS |
| `geode_tiles/tiles.py`, `geode_tiles/build.py` | tile cells and their build |
| `geode_tiles/rings.py` | ring check of the built tiles |
| `geode_tiles/antenna.py` | the kit's antenna deck run on each built layout, and its report read |
| `geode_tiles/gate_model.py` | GatPoly resistance added to an extracted netlist |
| `blocks/rectifier`, `blocks/xschemrc` | rectifier schematic, symbol and layout generator, xschem set-up |
| `blocks/amplifier` | the amplifier's sheets and symbols (amplifier, ota, pr_bias, pr_well) and `schematic.py`, which writes them from its device tables |
| `geode_tiles/block.py` | placement of primitives in a block and its upper-metal wiring |
| `benches/tiles` | the balance bench of the cross-coupled pairs and the diff pair's gates, the caps bench of the capacitor tiles, and the hv bench of the hv gate against Cox W L of the kit's card and of the pseudo-resistor unit's resistance at slow_hot against the kit model's figures |
| `benches/rectifier` | the pce24 bench with its drive search at 24 and 60 GHz, the secondary sweep, the wiring hand checks, the finger study, the unit gate figures and the configuration of the corner crossings |
| `benches/amplifier` | the two-step DC solution shared by the amplifier benches (`operating.py`), the dc, pseudo_r, ota and well benches, the junction budget of the hv units from the kit's PSP card (`junctions.py`), the release transient (`release.py`), the noise of the well followers at the inputs (`well_noise.py`), and the DC methods tried with their configuration `methods.toml` |
| `signoff` | configurations, locked limits, cell lists read alone by extraction, pending items |
| `tests`, `tests/cases`, `tests/faults` | pytest tests, their own inputs, fault patches |
| `doc` | rectifier datasheet, study reports, library guide, design review, CI timing, pictures |

## 4 Documents

The documents are in `doc/` and cite each other by title and section. They are listed below.

| File | Title | Content |
|---|---|---|
| `doc/library.rst` | Tile library | grids, templates, primitives and tiles with their pictures, and the ring, antenna, capacitance and hv checks |
| `doc/rectifier.rst` | 24 GHz rectifier | the rectifier's ports, layout, sign-off figures, extracted wiring and corner crossings |
| `doc/rectifier_bench.rst` | Rectifier bench | the pce24 bench, its drive search and its checks of the balun and the source |
| `doc/finger_study.rst` | Finger study of the lv unit | the chosen unit and the sign-off model, the gate figures of the lv units against hand figures, the PCE of each finger width, the pair sizes and the rectifier at 60 GHz |
| `doc/rectifier_tuning.rst` | Rectifier tuning report | the secondary retuned on the extracted layout of step 2b and the cost of added OP to ON capacitance |
| `doc/rectifier_model.rst` | Rectifier in the two lv device modes | the rectifier's PCE on its schematic in both device modes, with the secondary retuned for each |
| `doc/amplifier_dc.rst` | Amplifier DC method | the amplifier's schematic, the DC methods tried, the two-step method in use, the proof of the operating point, the figures of the dc, pseudo_r and ota benches, and the high-pass element with its driven wells, the variants tried and its listed misses |
| `doc/amplifier_dc_bench.rst` | Amplifier dc bench | the dc bench's solution, its balance proof, the junction budget, the n-well term, the common-mode shift and margins, the release transient, the supply current from the mirror ratios and the balance fault |
| `doc/amplifier_well_bench.rst` | Amplifier well bench | the well bench's circuit and load, the loop gain by double injection against the break at the gate, the hand offset, gain-bandwidth and spread, the figures at five conditions, the 30 mismatch samples and the followers' noise at the inputs |
| `doc/amplifier_transients.rst` | Amplifier transients | the amplifier at the OTA's swing limit, in overload towards each rail and at start-up, the well followers' currents, and the integration rule of its long transients |
| `doc/design_review.rst` | Design review | the order of work, and every finding with the test or run that covers it |
| `doc/ci_time.rst` | CI time | the time of each sign-off and of the CI job on two cores |

The full datasheets of the rectifier and the amplifier come with the release.
