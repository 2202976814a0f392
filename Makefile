# ============================================================================
#  Makefile  --  set-up, build, sign-off and tests of geode-tiles
# ============================================================================

VENV      := .venv
PYTHON    := $(VENV)/bin/python
BUILD     := build
STAMP     := $(VENV)/.installed
COMMA     := ,

# one list of tiles, shared with signoff/tiles.toml and the tests
CELLS     := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('signoff/tiles.cells.toml','rb'))['library']['cells']))")
CONFIGS   := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))
LAYOUTS   := $(CELLS:%=$(BUILD)/gds/%.gds)
BLOCKS    := rectifier
SHEETS    := rectifier amplifier
NETLISTS  := $(SHEETS:%=$(BUILD)/spice/%.spice)
MODELS    := $(BLOCKS:%=$(BUILD)/model/%.spice)
BLOCK_GDS := $(BLOCKS:%=$(BUILD)/gds/%.gds)
SOURCES   := $(shell find geode_tiles -name '*.py' -o -name '*.toml') signoff/tiles.cells.toml
ifeq ($(strip $(CELLS)),)
$(error signoff/tiles.cells.toml lists no tile)
endif
ifeq ($(strip $(CONFIGS)),)
$(error signoff/ holds no configuration)
endif

.PHONY: all setup build netlists rings antenna wiring wiring-trace signoff test pictures rectifier-model \
        finger-study rectifier-crossings amplifier-methods amplifier-release amplifier-well-noise \
        amplifier-swing amplifier-overload amplifier-startup amplifier-rules amplifier-transients clean

all: build rings antenna wiring signoff

# ----------------------------------------------------------------------------
#  Set-up
# ----------------------------------------------------------------------------

setup: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
#  Layouts and schematics
# ----------------------------------------------------------------------------

build: $(LAYOUTS) $(NETLISTS) $(BLOCK_GDS) $(MODELS)

$(LAYOUTS): $(BUILD)/gds/%.gds: $(SOURCES) $(STAMP)
	$(PYTHON) -m geode_tiles.build --out $(BUILD) $*

# Block layouts come from their generators. The rectifier signs off on the
# project's netlist of this layout, made from it below.
$(BLOCK_GDS): $(BUILD)/gds/%.gds: blocks/%/layout.py $(SOURCES) $(STAMP)
	$(PYTHON) blocks/$*/layout.py --out $(BUILD)

# Block netlists come from their xschem schematics. xschem writes the top
# level as a subcircuit only with top_is_subckt set before the netlist. The
# amplifier's sheets are written by its schematic.py, and a sheet that no
# longer matches the generator's tables stops the build.
netlists: $(NETLISTS)

.SECONDEXPANSION:
$(BUILD)/spice/%.spice: $$(wildcard blocks/$$*/*.sch) $$(wildcard blocks/$$*/*.sym) blocks/xschemrc
	@if [ -f blocks/$*/schematic.py ]; then python3 blocks/$*/schematic.py --check; fi
	@mkdir -p $(@D)
	PDK=ihp-sg13g2 HOME=$(abspath $(BUILD)) xschem --rcfile blocks/xschemrc --tcl "set top_is_subckt 1" -q -x -n -s -o $(abspath $(@D)) blocks/$*/$*.sch > $(BUILD)/xschem_$*.log 2>&1
	@! grep -i "error" $(BUILD)/xschem_$*.log
	@grep -q "^\.subckt $* " $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# The blocks sign off on the project's netlist, Magic's extraction with the
# GatPoly resistance of every finger added. Magic's comes from the cells
# file alone, because signoff extract refuses a configuration whose project
# netlist does not exist yet.
$(MODELS): $(BUILD)/model/%.spice: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice signoff/%.cells.toml
	signoff extract signoff/$*.cells.toml --to $(BUILD)/magic --out $(BUILD)/magic/signoff $*
	$(PYTHON) -m geode_tiles.gate_model $(BUILD)/magic/$*.spice $@

# ----------------------------------------------------------------------------
#  Tie rings
# ----------------------------------------------------------------------------
# A tile whose tie ring is open or unlabelled stops the job before sign-off.

rings: build
	$(PYTHON) -m geode_tiles.rings $(LAYOUTS) $(BLOCK_GDS)

# ----------------------------------------------------------------------------
#  Antenna rules
# ----------------------------------------------------------------------------
# The sign-off's DRC of analog cells leaves antennas out, so the kit's own
# antenna deck runs on every tile and block layout. A violation, a failed
# run or an unread report stops the job before sign-off.

ANTENNA_JOBS := 2

antenna: build
	$(PYTHON) -m geode_tiles.antenna --out $(BUILD)/antenna --jobs $(ANTENNA_JOBS) $(LAYOUTS) $(BLOCK_GDS)

# ----------------------------------------------------------------------------
#  Wiring hand checks
# ----------------------------------------------------------------------------
# Magic's netlist of the rectifier as built is compared with that of a copy
# whose OP and ON leads are longer by LEAD_EXTRA um, so that the difference
# is the upper-metal pair alone. The copy's extraction has its own report
# folder, because signoff empties it.

LEAD_EXTRA  := 10
WIRING      := $(BUILD)/wiring

wiring: build
	$(PYTHON) blocks/rectifier/layout.py --out $(WIRING)/longer --longer $(LEAD_EXTRA)
	signoff extract signoff/rectifier.cells.toml -D gds=$(WIRING)/longer/gds --to $(WIRING)/longer \
	    --out $(WIRING)/longer/signoff rectifier
	$(PYTHON) benches/rectifier/wiring.py $(BUILD)/magic/rectifier.spice $(WIRING)/longer/rectifier.spice \
	    --extra $(LEAD_EXTRA)

# ----------------------------------------------------------------------------
#  Wiring trace of ON against OP
# ----------------------------------------------------------------------------
# Outside CI. Copies of the rectifier without C_STR, then also without the
# OUT riser, then also without the VSS wiring, are extracted like the built
# one against the schematic less C_STR. wiring.py prints ON's figures less
# OP's for the built layout and each copy.

TRACE       := $(WIRING)/trace
TRACE_PARTS := cstr cstr,out cstr,out,vss

wiring-trace: build
	@mkdir -p $(TRACE)/spice
	@grep -q '^XC1 ' $(BUILD)/spice/rectifier.spice || { echo "no C_STR (XC1) in the rectifier schematic"; exit 1; }
	grep -v '^XC1 ' $(BUILD)/spice/rectifier.spice > $(TRACE)/spice/rectifier.spice
	@for parts in $(TRACE_PARTS); do \
	    folder=$(TRACE)/$$(echo $$parts | tr , -); \
	    $(PYTHON) blocks/rectifier/layout.py --out $$folder --without $$parts || exit 1; \
	    signoff extract signoff/rectifier.cells.toml -D gds=$$folder/gds -D spice=$(TRACE)/spice --to $$folder \
	        --out $$folder/signoff rectifier || exit 1; \
	done
	$(PYTHON) benches/rectifier/wiring.py --balance $(BUILD)/magic/rectifier.spice \
	    $(foreach parts,$(TRACE_PARTS),$(TRACE)/$(subst $(COMMA),-,$(parts))/rectifier.spice)

# ----------------------------------------------------------------------------
#  DC methods of the amplifier
# ----------------------------------------------------------------------------
# Outside CI. Each method tried for the amplifier's DC solution, at the
# three corners and two crossings of benches/amplifier/methods.toml, each
# corner in a folder of its own.

METHOD_CORNERS := tt slow_hot fast_cold slow_cold fast_hot

amplifier-methods: netlists
	@for corner in $(METHOD_CORNERS); do \
	    signoff sim benches/amplifier/methods.toml dc_methods --corner $$corner \
	        --out $(BUILD)/methods/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Sign-off
# ----------------------------------------------------------------------------
# Every configuration runs whole, and SIGNOFF FAIL or ERROR stops the job.

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.txt; \
	    verdict=$$(tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.txt); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

# ----------------------------------------------------------------------------
#  Tests and pictures
# ----------------------------------------------------------------------------

test: $(STAMP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

pictures: build
	klayout -zz -r doc/render_tiles.py -rd build=$(BUILD) -rd out=doc/tiles -rd blocks_out=doc/blocks

# ----------------------------------------------------------------------------
#  Rectifier device-model study
# ----------------------------------------------------------------------------
# Outside CI. Each mode's secondary is retuned at tt over 300 to 800 pH, and
# pce24 then runs at tt and slow_hot with it. About 50 drive searches, one
# ngspice thread each, one after another.

MODEL    := $(BUILD)/rectifier_model

rectifier-model: $(NETLISTS) $(STAMP)
	@mkdir -p $(MODEL)
	@for mode in standard rf; do \
	    secondary=$$($(PYTHON) benches/rectifier/retune.py --mode $$mode $(MODEL)/retune_$$mode) || exit 1; \
	    echo "$$mode mode: secondary $$secondary"; \
	    $(PYTHON) benches/rectifier/retune.py --mode $$mode --secondary $$secondary --corners tt,slow_hot \
	        $(MODEL)/pce24_$$mode || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Finger study of the lv unit
# ----------------------------------------------------------------------------
# Outside CI. Each finger width is a whole rectifier with the same total
# gate width, in a folder of its own, so that make -j4 runs the four side by
# side. A variant took 40 to 120 minutes with one or two jobs each, eight
# ngspice threads sharing six cores.

FINGER        := $(BUILD)/finger
FINGER_WIDTHS := 0.5 1 2 4
FINGER_JOBS   := 1

finger-study: $(NETLISTS) $(STAMP)
	$(MAKE) $(FINGER_WIDTHS:%=$(FINGER)/w%/result.csv)
	$(PYTHON) benches/rectifier/finger_study.py report $(FINGER) --plot doc/finger_study.png \
	    --commit $$(git rev-parse --short HEAD)

$(FINGER)/w%/result.csv: $(NETLISTS) $(STAMP)
	$(PYTHON) benches/rectifier/finger_study.py run $* $(FINGER) --jobs $(FINGER_JOBS)

# ----------------------------------------------------------------------------
#  Rectifier corner crossings
# ----------------------------------------------------------------------------
# Outside CI. pce24 runs on the project's netlist at the crossed corners of
# benches/rectifier/crossings.toml, with the secondary frozen in pce24.py,
# each corner in a run folder of its own. A corner that misses a row stays
# in the table. A search takes up to four transient runs, one ngspice
# thread each.

CROSSINGS       := $(BUILD)/crossings
CROSSING_CONFIG := benches/rectifier/crossings.toml
CROSSING_JOBS   := 6
CROSSING_NAMES   = $(shell python3 -c "import tomllib; print(','.join(corner['name'] for corner in \
                       tomllib.load(open('$(CROSSING_CONFIG)', 'rb'))['corner']))")
FROZEN_SECONDARY = $(shell cd benches/rectifier && python3 -c "from pce24 import BANDS; \
                       print(BANDS[24].secondary['standard'])")

rectifier-crossings: $(MODELS) $(STAMP)
	$(PYTHON) benches/rectifier/retune.py $(CROSSINGS) --config $(CROSSING_CONFIG) --layout \
	    --secondary $(FROZEN_SECONDARY) --corners $(CROSSING_NAMES) --jobs $(CROSSING_JOBS)
	@cat $(CROSSINGS)/figures.csv

# ----------------------------------------------------------------------------
#  Amplifier release transient
# ----------------------------------------------------------------------------
# Outside CI. At each of RELEASE_CORNERS the dc bench runs, then the
# amplifier runs from its RST-asserted solution for 3000 s of circuit time
# after RST falls, without aids, once bare and once with the n-well diodes
# of the pair tiles, into build/release/CORNER. A corner took 60 to 90 s on
# one ngspice thread.

RELEASE_CORNERS := tt slow_hot fast_cold slow_cold fast_hot
RELEASE_JOBS    := 5

amplifier-release: $(BUILD)/spice/amplifier.spice
	@mkdir -p $(BUILD)/release
	@printf '%s\n' $(RELEASE_CORNERS) | xargs -P $(RELEASE_JOBS) -I{} sh -c \
	    'python3 benches/amplifier/release.py $(BUILD)/release/{} --corner {} > $(BUILD)/release/{}.txt 2>&1 \
	     || { echo "release at {} failed, see $(BUILD)/release/{}.txt"; exit 255; }'
	@for corner in $(RELEASE_CORNERS); do echo "* $$corner"; cat $(BUILD)/release/$$corner.txt; done

# ----------------------------------------------------------------------------
#  Noise of the well followers
# ----------------------------------------------------------------------------
# Outside CI. Each follower's output noise from 1 Hz to 1 kHz and its
# transfer to the amplifier's inputs, at each corner of WELL_NOISE_CORNERS,
# each in a folder of its own under build/well_noise. A corner took about
# 10 s on one ngspice thread.

WELL_NOISE_CORNERS := tt slow_hot

amplifier-well-noise: $(BUILD)/spice/amplifier.spice
	@for corner in $(WELL_NOISE_CORNERS); do \
	    echo "$$corner:"; \
	    python3 benches/amplifier/well_noise.py $(BUILD)/well_noise/$$corner --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Amplifier transients at the swing limit, in overload and at start-up
# ----------------------------------------------------------------------------
# Outside CI. benches/amplifier/swing.py runs each study at each of its
# corners in a folder of its own under build/transients, with the n-well
# diodes, all but the start-up from release's RST-high solution, and prints
# its figures into STUDY_CORNER.txt beside the folder
# (doc/amplifier_transients.rst). The four runs of a swing corner, the two
# of an overload corner and the three of a rules corner go side by side,
# TRANSIENT_JOBS at a time. A corner took 11 to 30 s, one ngspice thread a
# run, and all four targets about 2 minutes on eight cores.

TRANSIENTS       := $(BUILD)/transients
TRANSIENT_JOBS   := 4
SWING_CORNERS    := slow_hot fast_cold
STARTUP_CORNERS  := slow_cold
RULE_CORNERS     := slow_hot fast_cold slow_cold

amplifier-swing amplifier-overload amplifier-startup amplifier-rules: amplifier-%: $(BUILD)/spice/amplifier.spice
	@mkdir -p $(TRANSIENTS)
	@case $* in swing|overload) corners="$(SWING_CORNERS)" ;; startup) corners="$(STARTUP_CORNERS)" ;; \
	    *) corners="$(RULE_CORNERS)" ;; esac; \
	for corner in $$corners; do \
	    python3 benches/amplifier/swing.py $* $(TRANSIENTS)/$*_$$corner --corner $$corner \
	        --jobs $(TRANSIENT_JOBS) > $(TRANSIENTS)/$*_$$corner.txt || { cat $(TRANSIENTS)/$*_$$corner.txt; exit 1; }; \
	    cat $(TRANSIENTS)/$*_$$corner.txt; \
	done

amplifier-transients: amplifier-swing amplifier-overload amplifier-startup amplifier-rules

clean:
	rm -rf $(BUILD)
