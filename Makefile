# Ketfe channel: build, benches and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := preamp booster shaper disc_pair disc_stage trimdac injector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/ketfe_seq.sv
COSIM := build/rtl/ketfe_seq_cosim.vvp

.PHONY: all build netlists rtl layout model model-cards response scurves layout-png datasheet-plots channel flow test
.PHONY: signoff pending configs unit crossings clean

all: channel

build: netlists rtl layout model

# MODEL
# OpenVAF compiles the channel model for the [spice] osdi key of the
# configuration and for the model's own records.
model: build/model/ketfe.osdi

build/model/ketfe.osdi: model/ketfe.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/ketfe.log 2>&1 || { cat build/model/ketfe.log; rm -f $@; exit 1; }

# Records of the model, outside CI. The model bench at each corner gives the
# model card from its block simulations, then the model alone runs the sweep.
# signoff empties the bench's run folder at every run, so each card is copied.
MODEL_CORNERS ?= tt ss_hot ss_cold ff_cold
MODEL_RUNS := build/signoff/ketfe.sim.model/spec/model

model-cards: build
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/ketfe.toml model --corner $$corner -j 1 >build/model/bench_$$corner.log 2>&1; \
	  grep -q '^row model_peak, [^n]' build/model/bench_$$corner.log || { cat build/model/bench_$$corner.log; exit 1; }; \
	  cp $(MODEL_RUNS)/$${corner}_cdet_5p/model_card.spice build/model/card_$$corner.spice || exit 1; \
	  cp $(MODEL_RUNS)/$${corner}_cdet_5p/command.log build/model/figures_$$corner.txt || exit 1; \
	done

response: model-cards
	$(PYTHON) scripts/model_response.py $(foreach c,$(MODEL_CORNERS),--card $(c) build/model/card_$(c).spice)

# About 7 processor-minutes a corner, two ngspice runs at a time.
SCURVE_SEED ?= 11
scurves: model-cards
	$(PYTHON) scripts/model_scurves.py --seed $(SCURVE_SEED) \
	  $(foreach c,$(MODEL_CORNERS),--card $(c) build/model/card_$(c).spice)

netlists: $(NETLISTS)

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/ketfe_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }
	@! grep -qi 'error\|not found' build/netlist/$*.log || { cat build/netlist/$*.log; rm -f $@; exit 1; }

# LAYOUT
# Magic writes each block's GDS from its script, then scripts/gds_marks.py adds
# the resistor marker layers that Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := disc_pair booster preamp
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PYTHON_EXE ?= python3

REDUCED := $(DRAWN:%=build/reduced/%.spice)

layout: $(LAYOUTS) $(REDUCED)

build/layout/%.gds: layout/%.tcl layout/common.tcl scripts/gds_marks.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && GDS=../$*.raw.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/$*.tcl >../$*.log 2>&1 </dev/null
	@grep -q '^AREA ' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) scripts/gds_marks.py build/layout/$*.raw.gds $@

# The channel simulates the drawn blocks as extracted, with fingers joined and
# resistor bodies folded into their capacitors. An empty "reduced" makes the
# block's configuration give Magic's own netlist, not this one. The bias
# chains that end on a filter capacitor or a bias source become one resistor.
JOIN_preamp := pef pbf vcf sb3 sb5 sb6
JOIN_booster := NBIAS pbf
build/reduced/%.spice: build/layout/%.gds build/netlist/%.spice scripts/reduce_extracted.py
	@mkdir -p build/reduced build/magic
	signoff extract -D reduced= --out build/magic/$* --to build/magic signoff/$*.toml $* \
	  >build/magic/$*.log 2>&1 || { cat build/magic/$*.log; exit 1; }
	$(PYTHON_EXE) scripts/reduce_extracted.py build/magic/$*.spice $@ --join $(JOIN_$*)

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py $(foreach d,$(DRAWN),build/layout/$(d).gds doc/layout_$(d).png)

# Datasheet plots from the run folders of the last `make test` (matplotlib)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/ketfe/spec doc

channel: build
	signoff sim signoff/ketfe.toml pulse --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Stock OpenROAD flow of the sequencer with OpenSTA at the slow and fast corners
flow:
	flow/run.sh

# The pending list is printed whatever the verdict.
signoff: build
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "== signoff/pending"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open items)"; fi

test: clean build unit signoff

configs:
	@echo $(CONFIGS)

# Crossings of the specification's ranges, outside CI: each block's short
# benches once at each corner of benches/crossings.toml. The oppoint bench
# reads devices by their schematic names, so it runs on the schematics.
CROSSINGS := slow_cold_typ fast_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := pulse walk noise disc inject loop oppoint power

crossings: build
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  flags=; [ $$bench = oppoint ] && flags=--schematic; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$flags >$$log 2>&1 || status=1; \
	  grep -E "^($$bench|row) " $$log || { echo "$$bench $$corner: no result, see $$log"; status=1; }; \
	done; done; exit $$status

clean:
	rm -rf build
