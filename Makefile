PYTHON ?= python3
VENV = .venv
BIN = $(VENV)/bin
INSTALLED = $(VENV)/.installed

# the block that a target works on (make signoff DESIGN=cdac8); make all builds every signed-off block
DESIGN ?= cdac10
DESIGNS = cdac10 cdac8
BITS = $(patsubst cdac%,%,$(DESIGN))

CODE = $(wildcard cacmatch/*.py)
BLOCKS = $(foreach design,$(DESIGNS),build/$(design).gds)
EXTRACTED = $(foreach design,$(DESIGNS),build/$(design)_ext.spice)

# the views and netlists that pattern rules make are kept, not removed as intermediate files
.SECONDARY:

.PHONY: all block venv plan loads benches test centroid extract report signoff track datasheet verify methods clean

all: $(BLOCKS)

block: build/$(DESIGN).gds

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -e '.[test]'
	touch $@

# python -m rather than the console script, because the editable install points at the
# tree it was made in, and signoff plants its faults in a copy of the tree
build/%.gds build/%.spice build/%_array.gds build/%_array.spice build/%_array.png: designs/%.yaml $(CODE) $(INSTALLED)
	$(BIN)/python -m cacmatch place designs/$*.yaml --centroid 2d --dummy-rings 2

# the plan is committed, and a test requires this command to write it unchanged; cdac10, the block
# with an SFDR row, samples through bootstrapped input switches. cdac12 is a split array with six lower
# bits, and its bottom-plate loads wait for its layout
SIZING_cdac10 = --booster
SIZING_cdac12 = --split 6
KTC_MAX = 0.35m
KTC_MAX_cdac12 = 0.2m
plan: $(INSTALLED)
	$(BIN)/python -m cacmatch size --kit ihp-sg13g2 --bits $(BITS) --vref 1.2 --diff \
		--ktc-max $(or $(KTC_MAX_$(DESIGN)),$(KTC_MAX)) --dnl3s 0.5 \
		$(if $(wildcard designs/$(DESIGN)_loads.yaml),--loads designs/$(DESIGN)_loads.yaml) $(SIZING_$(DESIGN))

# the wiring on each bottom plate, committed for the sizing; after a layout change run this, then make plan
loads: $(INSTALLED) build/$(DESIGN)_ext.spice
	$(BIN)/python -m cacmatch loads build/$(DESIGN)_ext.spice --cell $(DESIGN) --bits $(BITS) \
		--out designs/$(DESIGN)_loads.yaml

# the decks are committed, and a test requires this command to write them unchanged
benches: $(INSTALLED)
	$(BIN)/python -m cacmatch.benches designs/$(DESIGN).yaml

# a temporary folder of its own, because pytest prunes the folders of other sessions under /tmp
test: $(INSTALLED) $(BLOCKS) $(EXTRACTED)
	$(BIN)/python -m pytest -q tests --basetemp=build/pytest

centroid: $(INSTALLED) build/$(DESIGN)_array.gds
	$(BIN)/python -m cacmatch centroid build/$(DESIGN)_array.gds --rings 2 --cell $(DESIGN)_array

extract: build/$(DESIGN)_array_ext.spice build/$(DESIGN)_ext.spice

build/%_array_ext.spice: build/%_array.gds build/%_array.spice
	signoff extract signoff/$*.toml $*_array
	cp build/extracted/$*_array.spice $@

build/%_ext.spice: build/%.gds build/%.spice
	signoff extract signoff/$*.toml $*
	cp build/extracted/$*.spice $@

# the study of the extracted arrays of cdac10, committed as doc/cdac10_array.md
report: $(INSTALLED) build/cdac10_array_ext.spice
	$(BIN)/python -m cacmatch.report

signoff: build/$(DESIGN).gds
	signoff run signoff/$(DESIGN).toml

# the sign-off of the block's own configuration and its datasheet, by cacmatch verify
verify: $(INSTALLED) build/$(DESIGN).gds
	$(BIN)/python -m cacmatch verify designs/$(DESIGN).yaml

# the track testbench at every corner; no row uses it, so signoff run leaves it out, and every
# corner must print its figure
TRACK = build/track/$(DESIGN)
track: build/$(DESIGN).gds
	rm -rf $(TRACK)
	signoff sim signoff/$(DESIGN).toml track --samples 0 -j $$(nproc) --out $(TRACK)
	test "$$(grep -l '^track_settle_ns = ' $(TRACK)/spec/track/*/post.log | wc -l)" = \
		"$$(grep -c '^\[\[corner\]\]' signoff/$(DESIGN).toml signoff/$(DESIGN).limits.toml | awk -F: '{n += $$2} END {print n}')"

# the datasheet, committed as doc/$(DESIGN).md, from the last sign-off run and track runs
datasheet: $(INSTALLED) build/$(DESIGN).gds
	$(BIN)/python -m cacmatch.datasheet --design $(DESIGN) --track $(TRACK)/spec/track

# the cheaper decks against the decks that they replaced, both run on the extracted block with
# signoff sim, committed as doc/$(DESIGN)_methods.md; it fails when a figure leaves its band
methods: $(INSTALLED) build/$(DESIGN).gds
	$(BIN)/python -m cacmatch.methods $(DESIGN)

clean:
	rm -rf build
