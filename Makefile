# ----------------------------------------------------------------------------
# Makefile   build, test and sign off mobstone-cells
# ----------------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
STAMP       := $(VENV)/.installed
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))
BUILT       := build/.built
SOURCES     := $(shell find mobstone cells benches/sizing -type f -not -name '*.pyc') \
               signoff/primitives.toml pyproject.toml Makefile
WORKERS     ?= 2

.PHONY: all layouts extract schematics gmid ota-resize ringcheck placement devices model model-impulse model-ordering \
        noise characterise test signoff release clean

all: $(BUILT)

# One build serves the tests and the sign-off, so a target that needs the
# built cells depends on this stamp rather than on the phony steps
$(BUILT): $(STAMP) $(SOURCES)
	$(MAKE) layouts extract schematics gmid
	@touch $@

$(STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Layouts, LEF and extracted netlists
# ----------------------------------------------------------------------------

layouts: $(STAMP)
	$(PYTHON) -m mobstone.build --out build

extract: layouts
	signoff extract signoff/primitives.toml

# ----------------------------------------------------------------------------
# Schematics of the front end, netlisted by xschem in batch mode
# ----------------------------------------------------------------------------

SCHEMATICS := $(wildcard cells/integrator/*.sch)

# The integrator's sheets are written by mobstone.integrator.sheets from the
# sizing code, and must not have drifted from it
schematics: $(STAMP)
	$(PYTHON) -m mobstone.integrator.sheets --check
	@for schematic in $(SCHEMATICS); do \
	    $(PYTHON) -m mobstone.integrator.schematic $$schematic --out build/xschem || exit 1; \
	done

# gm/ID tables of nfet_01v8 and pfet_01v8 at the seven corners
gmid: $(STAMP)
	$(PYTHON) -m mobstone.integrator.gmid --out build/gmid

# Sizes from the tables, written into the OTA schematic, then its netlist
ota-resize: gmid
	$(PYTHON) -m mobstone.integrator.sizing --write
	$(MAKE) schematics

# ----------------------------------------------------------------------------
# Own checks of the built cells
# ----------------------------------------------------------------------------

ringcheck: layouts
	$(PYTHON) -m mobstone.checks.ringcheck --built build/gds

placement: layouts
	$(PYTHON) -m mobstone.checks.placement --built build/gds
	$(PYTHON) -m mobstone.checks.mimplace --built build/gds

devices: extract
	$(PYTHON) -m mobstone.checks.devices --check

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

model: $(STAMP)
	$(PYTHON) -m mobstone.model

model-impulse: $(STAMP)
	$(PYTHON) -m pytest -q tests/test_model.py -k impulse

model-ordering: $(STAMP)
	$(PYTHON) -m pytest -q tests/test_model.py -k ordering

# ----------------------------------------------------------------------------
# kT/C study of both front ends, outside the sign-off
# ----------------------------------------------------------------------------

noise: $(STAMP)
	$(PYTHON) benches/noise/study.py

# ----------------------------------------------------------------------------
# Lean benches against their full forms, outside the sign-off
# ----------------------------------------------------------------------------

characterise: $(BUILT)
	$(PYTHON) benches/integrator/characterise.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# pytest gives 5 when it collects nothing, which must not pass. A file's
# tests stay on one worker, because its fixtures share simulations.
test: $(BUILT)
	@$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadfile --durations=10; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: no tests were collected"; fi; \
	exit $$status

signoff: $(BUILT)
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

release: $(BUILT)
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config --release || status=1; \
	done; exit $$status

clean:
	rm -rf build
