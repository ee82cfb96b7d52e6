# Jabex flow: sizing tables, tests, benches and sign-off

# Every target runs in a virtual environment of its own, made by the first python3 on PATH, so
# that a distribution's externally managed Python needs no system-wide install. signoff runs the
# benches' scripts as python3, so the environment goes first on PATH.
SYSTEM_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

CONFIG := signoff/jabex.toml
DRAWN := pa_cell pa_driver pa_bias
STAMP := build/.setup

.PHONY: setup gmid test psat sparam bias noise junctions network model even_mode ruggedness signoff layout lef merged extract lvs-klayout layout-png datasheet clean

setup: $(STAMP)

$(STAMP): requirements.txt
	@mkdir -p build
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: $(STAMP)
	$(PYTHON) sizing/gmid.py

# Drawn core: needs the Python with KLayout's module and gdstk ($PYTHON_EXE here)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

LAYOUT_STAMP := build/.layout-setup

$(LAYOUT_STAMP): layout/requirements.txt
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check -r layout/requirements.txt
	@mkdir -p build && touch $@

# The LEF tests run layout/lef.py in LAYOUT_PYTHON
test: $(STAMP) $(LAYOUT_STAMP)
	$(PYTHON) -m pytest -q tests

# Each bench target writes under build/bench/, so that it can run beside a sign-off of the same
# configuration, whose folder is build/signoff/NAME
psat sparam bias noise network model even_mode: $(STAMP)
	signoff sim $(CONFIG) $@ --corner typ --out build/bench/$@

# The 3:1 load's rows are at fast_cold, with both supplies at their maximum.
ruggedness: $(STAMP)
	signoff sim $(CONFIG) $@ --corner fast_cold --out build/bench/$@

# The bench probes devices by their schematic names, which extraction renumbers.
junctions: $(STAMP)
	signoff sim $(CONFIG) $@ --corner typ --schematic --out build/bench/$@

signoff: $(STAMP) gmid lef extract
	signoff run signoff/pa_core.toml
	signoff run $(CONFIG)

# One file a drawn cell (layout/pa_cell.py, layout/pa_driver.py, layout/pa_bias.py), what they
# share in layout/shared.py; layout/draw.py draws them all and writes circuit/pa_straps.spice
LAYOUT_DONE := build/.layout-done
LAYOUT_SOURCES := layout/draw.py layout/shared.py $(DRAWN:%=layout/%.py)

layout: $(LAYOUT_DONE)

$(LAYOUT_DONE): $(LAYOUT_STAMP) $(LAYOUT_SOURCES)
	$(LAYOUT_PYTHON) layout/draw.py
	touch $@

# LEF abstracts of the drawn cells, under build/lef/
lef: layout
	$(LAYOUT_PYTHON) layout/lef.py $(DRAWN)

# Magic's extraction with its identical single fingers merged into m-multiplied instances, so
# that the power benches run in minutes. The whole amplifier is then simulated on Magic's own
# netlist and on the merged one (operating point, S-parameters from 1 to 4 GHz at typ), and the
# merge fails unless the two agree.
EQUIVALENCE := build/equivalence

merged: $(STAMP) layout
	signoff extract signoff/pa_core.toml $(DRAWN)
	@mkdir -p build/merged
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

extract: merged
	signoff sim $(CONFIG) equivalence --corner typ -D netlist=extracted --out $(EQUIVALENCE)/extracted
	signoff sim $(CONFIG) equivalence --corner typ -D netlist=merged --out $(EQUIVALENCE)/merged
	$(PYTHON) bench/equivalence.py $(EQUIVALENCE)/extracted/spec/equivalence/typ \
	    $(EQUIVALENCE)/merged/spec/equivalence/typ

# KLayout's device extraction of the drawn cells, compared with their schematics by netgen
lvs-klayout: $(STAMP) layout
	LAYOUT_PYTHON=$(LAYOUT_PYTHON) $(PYTHON) layout/lvs_klayout.py

layout-png: layout
	klayout -zz -rd root=$(CURDIR) -r layout/pa_png.py

# Datasheet curves and table from the last signoff run of $(CONFIG), and the layout pictures
DOC_STAMP := build/.doc-setup

$(DOC_STAMP): $(STAMP) doc/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	touch $@

datasheet: $(STAMP) $(DOC_STAMP) layout-png
	MPLCONFIGDIR=$(CURDIR)/build/matplotlib $(PYTHON) doc/datasheet.py --run build/signoff/jabex

clean:
	rm -rf build
