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
               signoff/primitives.toml signoff/integrator.toml pyproject.toml Makefile
WORKERS     ?= 2
CAPS        ?= rows

.PHONY: all layouts extract schematics gmid ota-resize ringcheck placement devices model model-impulse model-ordering \
        noise characterise ota-extracted caps-extracted test signoff release clean

all: $(BUILT)

# One build serves the tests and the sign-off, so a target that needs the
# built cells depends on this stamp rather than on the phony steps
$(BUILT): $(STAMP) $(SOURCES)
	$(MAKE) layouts schematics gmid extract
	@touch $@

$(STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Layouts, LEF and extracted netlists (the regions' after their schematics)
# ----------------------------------------------------------------------------

layouts: $(STAMP)
	$(PYTHON) -m mobstone.build --out build
	$(PYTHON) -m mobstone.integrator.ota_layout --out build/gds
	$(PYTHON) -m mobstone.integrator.caps_layout --out build/gds --arrangement $(CAPS)
	$(PYTHON) -m mobstone.integrator.switches_layout --out build/gds
	$(PYTHON) -m mobstone.integrator.logic_layout --out build/gds

extract: layouts schematics
	signoff extract signoff/primitives.toml
	signoff extract signoff/integrator.toml ota
	signoff extract signoff/integrator.toml integrator_caps
	signoff extract signoff/integrator.toml integrator_switches
	signoff extract signoff/integrator.toml integrator_logic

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
	$(PYTHON) -m mobstone.checks.mimplace --region build/gds/integrator_caps.gds --arrangement $(CAPS)
	$(PYTHON) -m mobstone.checks.placement --ota build/gds/ota.gds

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

# The integrator's schematic with the OTA's extracted netlist in place of
# its schematic subcircuit. signoff sim exits 1 when a row is missed, which
# is a result here, and 2 when it cannot run.
ota-extracted: $(BUILT)
	$(PYTHON) -m mobstone.integrator.substitute build/xschem/integrator.spice build/extracted/ota.spice \
	    --cell ota --out build/substituted/integrator.spice
	@signoff sim benches/integrator/ota_extracted.toml loopgain swing settling --corner tt,ss_hot,ff_cold \
	    --schematic --samples 0 --out build/ota_extracted; status=$$?; test $$status -le 1

# The same with the capacitor array's extracted netlist in place of its
# region subcircuit
caps-extracted: $(BUILT)
	$(PYTHON) -m mobstone.integrator.substitute build/xschem/integrator.spice build/extracted/integrator_caps.spice \
	    --cell integrator_caps --out build/substituted_caps/integrator.spice
	@signoff sim benches/integrator/caps_extracted.toml settling dacunit --corner tt,ss_hot,ff_cold -j $(WORKERS) \
	    --schematic --samples 0 --out build/caps_extracted; status=$$?; test $$status -le 1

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
