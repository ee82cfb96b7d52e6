# Jabex flow: sizing tables, tests, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/jabex.toml
STAMP := build/.setup

.PHONY: setup gmid test psat sparam bias noise junctions network signoff clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

gmid: $(STAMP)
	$(PYTHON) sizing/gmid.py

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

psat sparam bias noise network: $(STAMP)
	signoff sim $(CONFIG) $@ --corner typ

# The bench probes devices by their schematic names, which extraction renumbers.
junctions: $(STAMP)
	signoff sim $(CONFIG) $@ --corner typ --schematic

signoff: $(STAMP) gmid
	signoff run $(CONFIG)

clean:
	rm -rf build
