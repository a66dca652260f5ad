# Ketfe channel: build, benches and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := preamp booster shaper disc_pair disc_stage trimdac injector
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/ketfe_seq.sv
COSIM := build/rtl/ketfe_seq_cosim.vvp

.PHONY: all build netlists rtl channel test signoff configs unit crossings clean

all: channel

build: netlists rtl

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

channel: build
	signoff sim signoff/ketfe.toml pulse --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict.
signoff: build
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: clean build unit signoff

configs:
	@echo $(CONFIGS)

# Crossings of the specification's ranges, outside CI: each block's short
# benches once at each corner of benches/crossings.toml.
CROSSINGS := slow_cold_typ fast_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := pulse walk noise disc inject loop oppoint power

crossings: build
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner >$$log 2>&1 || status=1; \
	  grep -E "^($$bench|row) " $$log || { echo "$$bench $$corner: no result, see $$log"; status=1; }; \
	done; done; exit $$status

clean:
	rm -rf build
