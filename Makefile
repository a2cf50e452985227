PYTHON ?= python3
VENV = .venv
BIN = $(VENV)/bin
INSTALLED = $(VENV)/.installed

SOURCES = $(wildcard cacmatch/*.py) designs/cdac10.yaml
ARRAY = build/cdac10_array.gds build/cdac10_array.spice build/cdac10_array.png
BLOCK = build/cdac10.gds build/cdac10.spice

.PHONY: all venv plan loads test centroid extract report signoff datasheet clean

all: $(ARRAY) $(BLOCK)

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -e '.[test]'
	touch $@

# python -m rather than the console script, because the editable install points at the
# tree it was made in, and signoff plants its faults in a copy of the tree
$(ARRAY) $(BLOCK) &: $(SOURCES) $(INSTALLED)
	$(BIN)/python -m cacmatch place designs/cdac10.yaml --centroid 2d --dummy-rings 2

# the plan is committed, and a test requires this command to write it unchanged
plan: $(INSTALLED)
	$(BIN)/python -m cacmatch size --kit ihp-sg13g2 --bits 10 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5 \
		--loads designs/cdac10_loads.yaml

# the wiring on each bottom plate, committed for the sizing; after a layout change run this, then make plan
loads: $(INSTALLED) build/cdac10_ext.spice
	$(BIN)/python -m cacmatch loads build/cdac10_ext.spice --out designs/cdac10_loads.yaml

test: $(INSTALLED) $(ARRAY) $(BLOCK) build/cdac10_ext.spice
	$(BIN)/python -m pytest -q tests

centroid: $(INSTALLED) $(ARRAY)
	$(BIN)/python -m cacmatch centroid build/cdac10_array.gds --rings 2 --cell cdac10_array

extract: build/cdac10_array_ext.spice build/cdac10_ext.spice

build/cdac10_array_ext.spice: build/cdac10_array.gds build/cdac10_array.spice
	signoff extract signoff/cdac10.toml cdac10_array
	cp build/extracted/cdac10_array.spice $@

build/cdac10_ext.spice: build/cdac10.gds build/cdac10.spice
	signoff extract signoff/cdac10.toml cdac10
	cp build/extracted/cdac10.spice $@

# the study of the extracted arrays, committed as doc/cdac10_array.md
report: $(INSTALLED) build/cdac10_array_ext.spice
	$(BIN)/python -m cacmatch.report

signoff: $(ARRAY) $(BLOCK)
	signoff run signoff/cdac10.toml

# the datasheet, committed as doc/cdac10.md, from the last sign-off run
datasheet: $(INSTALLED) $(BLOCK)
	$(BIN)/python -m cacmatch.datasheet

clean:
	rm -rf build
