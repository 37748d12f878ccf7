export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := gm_1u26 gm_2u33 gm_0u96 node_short integrator_cap bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3

.PHONY: all setup netlist rtl test typical signoff clean

BENCHES := response trim cmrr mismatch noise wakeup powerdown stability startup

all: netlist rtl

setup:
	bash tools/setup.sh

# the tests: the Python measurements' own tests on a fresh build
test: setup netlist rtl
	$(PYTHON) -m pytest -q tests

# the main job: every bench once at typical, then the results; a bench with a
# missed or failed row is named at the end and makes the target fail
typical: setup netlist rtl
	@missed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/natsym.toml $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	for bench in $(BENCHES); do cat build/signoff/natsym.sim.$$bench/spec/table.md; done; \
	if [ -n "$$missed" ]; then echo "benches with a missed or failed row at typical:$$missed"; exit 1; fi

# the whole sign-off, every corner and the mismatch samples
signoff: setup netlist rtl
	signoff run signoff/natsym.toml

netlist: $(NETLISTS)

# xschem leaves the netlist in place and exits 0 when a symbol is missing, so the
# netlist is checked for the marker it writes instead
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $< </dev/null
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi
	@test -s $@

build/netlist build/rtl:
	mkdir -p $@ $(HOME)/.xschem

clean:
	rm -rf build

rtl: build/rtl/natsym_wake.vvp

build/rtl/natsym_wake.vvp: rtl/natsym_wake.sv | build/rtl
	iverilog -g2012 -o $@ $<
