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

.PHONY: all build netlists rtl channel test signoff unit clean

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

clean:
	rm -rf build
