PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/empal.toml
CORNER ?= tt
TEMP ?=

corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
configs = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test check signoff swing crossings model layout datasheet clean

all: rtl

# LOGIC
build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/trim_search.vvp

# WHOLE FILTER AT ONE CORNER
sim: rtl
	$(SIGNOFF) sim $(CONFIG) filter --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP))

# MODEL TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(configs); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: rtl test signoff

swing:
	$(PYTHON) -m empal.swing

# PASSIVE CROSSINGS, OUTSIDE CI
crossings:
	$(PYTHON) -m empal.crossings build/crossings/empal_crossings.toml

# NOT BUILT YET (signoff/pending)
model layout datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
