PYTHON ?= python3
VENV = .venv
BIN = $(VENV)/bin
INSTALLED = $(VENV)/.installed

SOURCES = $(wildcard cacmatch/*.py) designs/cdac10.yaml
ARRAY = build/cdac10_array.gds build/cdac10_array.spice build/cdac10_array.png

.PHONY: all venv plan test centroid extract report signoff clean

all: $(ARRAY)

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -e '.[test]'
	touch $@

# python -m rather than the console script, because the editable install points at the
# tree it was made in, and signoff plants its faults in a copy of the tree
$(ARRAY) &: $(SOURCES) $(INSTALLED)
	$(BIN)/python -m cacmatch place designs/cdac10.yaml --centroid 2d --dummy-rings 2

# the plan is committed, and a test requires this command to write it unchanged
plan: $(INSTALLED)
	$(BIN)/python -m cacmatch size --kit ihp-sg13g2 --bits 10 --vref 1.2 --diff --ktc-max 0.35m --dnl3s 0.5

test: $(INSTALLED) $(ARRAY)
	$(BIN)/python -m pytest -q tests

centroid: $(INSTALLED) $(ARRAY)
	$(BIN)/python -m cacmatch centroid build/cdac10_array.gds --rings 2 --cell cdac10_array

extract: build/cdac10_array_ext.spice

build/cdac10_array_ext.spice: build/cdac10_array.gds build/cdac10_array.spice
	signoff extract signoff/cdac10.toml cdac10_array
	cp build/extracted/cdac10_array.spice $@

# the study of the extracted arrays, committed as doc/cdac10_array.md
report: $(INSTALLED) build/cdac10_array_ext.spice
	$(BIN)/python -m cacmatch.report

signoff: $(ARRAY)
	signoff run signoff/cdac10.toml

clean:
	rm -rf build
