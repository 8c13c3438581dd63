PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG ?= signoff/empal.toml
CORNER ?= tt
TEMP ?=

unexport TEMP

corner_name = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
configs = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
layout_cells = ng_switches ota bias trim_load
magicrc = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl sim test check signoff swing crossings overload model layout plot datasheet clean

all: rtl

# LOGIC
build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/trim_search.vvp

# WHOLE FILTER AT ONE CORNER
# The configuration simulates the drawn core from its extracted layout, so it is built first.
# The run has its own folder, because signoff run empties build/signoff/empal and CI runs both at once.
sim_name = $(corner_name)$(if $(TEMP),_$(TEMP)C)

sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) filter --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP)) --out build/sim/$(sim_name)

# MODEL TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(configs); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: rtl test signoff

swing:
	$(PYTHON) -m empal.swing

# DRAWN CORE
# Magic exits 0 even when its script stops on an error, so the GDS is removed
# first and must exist afterwards.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(magicrc) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log >&2; echo "make: $@ was not written" >&2; exit 1; }

# Each cell is matched to its schematic and extracted once for each new GDS.
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/empal_core.toml $*
	@test -s $@ || { echo "make: $@ was not written" >&2; exit 1; }

layout: $(layout_cells:%=build/extracted/%.spice)

# KLayout's Python module renders the cells for doc/core_layout.png
plot: $(layout_cells:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) layout/plot.py

# PASSIVE CROSSINGS, OUTSIDE CI
crossings:
	$(PYTHON) -m empal.crossings build/crossings

# OVERLOAD RECOVERY, OUTSIDE CI
# The bench has no row, so it runs from a copy of signoff/empal.toml and signoff
# run never sees it. Each corner gets its own name, because signoff sim empties
# the run folder of its configuration and two corners may run at once.
# AMPLITUDE sets the burst amplitude in volts (0.5 in the deck).
overload_name = empal_overload_$(corner_name)$(if $(TEMP),_$(TEMP)C)$(if $(AMPLITUDE),_$(AMPLITUDE)V)
overload_config = build/overload/$(overload_name).toml

overload: rtl layout
	mkdir -p build/overload
	sed 's/^name = "empal"$$/name = "$(overload_name)"/' signoff/empal.toml >$(overload_config)
	grep -q '^name = "$(overload_name)"$$' $(overload_config)
	printf '%s\n' '' '# Written by make overload, for runs outside CI.' '[[bench]]' 'name = "overload"' \
	  'deck = "benches/overload.sp"' 'post = "python3 -m empal.overload_post"' 'minutes = 60' >>$(overload_config)
	$(SIGNOFF) sim $(overload_config) overload --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(AMPLITUDE),--at overload_amp=$(AMPLITUDE))

# ERROR-AND-NOISE MODEL AT ONE CORNER
model: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP))

# DATASHEET
# It is written from the last sign-off run of each configuration, so a clean clone
# runs them first (about 30 min on eight cores).
build/signoff/%/report.json: | rtl layout
	$(SIGNOFF) run signoff/$*.toml

datasheet: build/signoff/empal/report.json build/signoff/empal_core/report.json
	$(PYTHON) -m empal.datasheet

clean:
	rm -rf build
