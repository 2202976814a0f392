# ============================================================================
#  Makefile  --  set-up, build, sign-off and tests of geode-tiles
# ============================================================================

VENV     := .venv
PYTHON   := $(VENV)/bin/python
BUILD    := build
STAMP    := $(VENV)/.installed

# one list of tiles, shared with signoff/tiles.toml and the tests
CELLS    := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('signoff/tiles.cells.toml','rb'))['library']['cells']))")
CONFIGS  := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))
LAYOUTS  := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES  := $(shell find geode_tiles -name '*.py' -o -name '*.toml') signoff/tiles.cells.toml

ifeq ($(strip $(CELLS)),)
$(error signoff/tiles.cells.toml lists no tile)
endif
ifeq ($(strip $(CONFIGS)),)
$(error signoff/ holds no configuration)
endif

.PHONY: all setup build rings signoff test pictures clean

all: build rings signoff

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

build: $(LAYOUTS)

$(BUILD)/gds/%.gds: $(SOURCES) $(STAMP)
	$(PYTHON) -m geode_tiles.build --out $(BUILD) $*

# ----------------------------------------------------------------------------
#  Tie rings
# ----------------------------------------------------------------------------
# A tile whose tie ring is open or unlabelled stops the job before sign-off.

rings: build
	$(PYTHON) -m geode_tiles.rings $(LAYOUTS)

# ----------------------------------------------------------------------------
#  Sign-off
# ----------------------------------------------------------------------------
# Every configuration runs whole; SIGNOFF FAIL or ERROR stops the job.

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
	klayout -zz -r doc/render_tiles.py -rd build=$(BUILD) -rd out=doc/tiles

clean:
	rm -rf $(BUILD)
