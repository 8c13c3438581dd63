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

.PHONY: all help rtl sim test check signoff swing crossings overload psrr output_load model layout plot datasheet clean

all: rtl

help:
	@echo "make sim [CORNER=tt|ss|ff] [TEMP=C]      the whole filter on transistors at one corner (about 11 min)"
	@echo "make model [CORNER=...] [TEMP=C]         the error-and-noise model at one corner (about 2 min)"
	@echo "make overload [CORNER=...] [AMPLITUDE=V] [FREQ=Hz]"
	@echo "                                         the whole filter with a burst before the tone (about 11 min)"
	@echo "make psrr                                the whole filter at tt with a 10 mV, 1 kHz tone on vdd (about 11 min)"
	@echo "make output_load                         integrator 5 settling with the vout load stepped, at three corners"
	@echo "make layout                              draws the core cells, runs DRC and LVS through signoff, extracts them"
	@echo "make plot                                renders the drawn cells into doc/core_layout.png"
	@echo "make crossings                           writes the configurations with the passive crossings"
	@echo "make test                                the tests of the models and measurements"
	@echo "make check                               logic, layout, tests and signoff run on each configuration"
	@echo "make datasheet                           doc/datasheet.md and its plots, from the sign-off and the runs above"
	@echo "                                         (each run it needs is made first where it is missing)"
	@echo "make rtl                                 compiles the search logic for the co-simulation"
	@echo "make swing                               the integrator swings of the ladder model"
	@echo "make clean                               removes build/"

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

# DRC with the kit's KLayout deck and Magic's full rules, LVS and extraction of the
# drawn cells, once for each new GDS. The run has its own folder, apart from the
# sign-off's, and fails on any error.
build/layout/checked: $(layout_cells:%=build/gds/%.gds) $(layout_cells:%=cells/%.spice)
	mkdir -p build/layout
	$(SIGNOFF) run signoff/empal_core.toml --only drc,lvs,pex --out build/layout/check
	touch $@

layout: $(layout_cells:%=build/extracted/%.spice) build/layout/checked

# KLayout's Python module renders the cells for doc/core_layout.png
plot: $(layout_cells:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) layout/plot.py

# PASSIVE CROSSINGS, OUTSIDE CI
crossings:
	$(PYTHON) -m empal.crossings build/crossings

# RUNS OUTSIDE CI
# A bench with no row runs from a copy of signoff/empal.toml that adds it, so signoff
# run never sees it. Each run gets its own name and folder, because signoff sim
# empties the run folder of its configuration and two runs may go at once.
# $(call extra_config,NAME,BENCH,DECK,POST) writes build/extra/NAME.toml.
define extra_config
	mkdir -p build/extra
	sed 's/^name = "empal"$$/name = "$(1)"/' signoff/empal.toml >build/extra/$(1).toml
	grep -q '^name = "$(1)"$$' build/extra/$(1).toml
	printf '%s\n' '' '# Written by make, for runs outside CI.' '[[bench]]' 'name = "$(2)"' \
	  'deck = "$(3)"' 'post = "python3 -m empal.$(4)"' 'minutes = 60' >>build/extra/$(1).toml
endef

# OVERLOAD RECOVERY
# AMPLITUDE sets the burst amplitude in volts (0.5 in the deck), FREQ the frequency of
# the burst and the tone after it in Hz (1000), a whole number of clock periods a period.
overload_name = empal_overload_$(corner_name)$(if $(TEMP),_$(TEMP)C)$(if $(AMPLITUDE),_$(AMPLITUDE)V)$(if $(FREQ),_$(FREQ)Hz)

overload: rtl layout
	$(call extra_config,$(overload_name),overload,benches/overload.sp,overload_post)
	$(SIGNOFF) sim build/extra/$(overload_name).toml overload --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(AMPLITUDE),--at overload_amp=$(AMPLITUDE)) $(if $(FREQ),--at tone_freq=$(FREQ)) --out build/overload/$(overload_name)

# SUPPLY REJECTION
# The filter bench at tt with vin at vcm and a 10 mV, 1 kHz tone on vdd.
psrr: rtl layout
	$(call extra_config,empal_psrr,psrr,benches/filter.sp,psrr_post)
	$(SIGNOFF) sim build/extra/empal_psrr.toml psrr --corner tt --at tone_amp=0 --at supply_tone=0.01 --out build/psrr

# VOUT LOAD
# Integrator 5 settling with the capacitance on vout stepped, at the three corners.
output_load_steps = 5p,10p,15p,20p,25p,30p,35p,40p,50p

output_load: rtl layout
	$(call extra_config,empal_output_load,output_load,benches/output_load.sp,settling_post)
	$(SIGNOFF) sim build/extra/empal_output_load.toml output_load --corner tt,ss_cold,ff_hot \
	  --at cload=$(output_load_steps) --out build/output_load

# ERROR-AND-NOISE MODEL AT ONE CORNER
model: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(corner_name) $(if $(TEMP),--at temp=$(TEMP))

# DATASHEET
# It is written from the last sign-off run of each configuration and from the supply
# rejection, vout load and clipping runs, so a clean clone makes those first. The
# clipping runs drive integrator 1 past vcm +- 0.5 V at tt and ss_cold.
CLIP_AMPLITUDE ?= 0.8
CLIP_FREQ ?= 4000
clip_name = empal_overload_$(1)_$(CLIP_AMPLITUDE)V_$(CLIP_FREQ)Hz
clip_runs = $(foreach corner,tt ss_cold,build/overload/$(call clip_name,$(corner)))

build/signoff/%/report.json: | rtl layout
	$(SIGNOFF) run signoff/$*.toml

build/psrr/spec/values.csv: | rtl layout
	$(MAKE) psrr

build/output_load/spec/values.csv: | rtl layout
	$(MAKE) output_load

build/overload/$(call clip_name,%)/spec/values.csv: | rtl layout
	$(MAKE) overload CORNER=$* AMPLITUDE=$(CLIP_AMPLITUDE) FREQ=$(CLIP_FREQ)

datasheet: build/signoff/empal/report.json build/signoff/empal_core/report.json build/psrr/spec/values.csv \
  build/output_load/spec/values.csv $(clip_runs:%=%/spec/values.csv)
	$(PYTHON) -m empal.datasheet $(clip_runs:%=--overload %)

clean:
	rm -rf build
