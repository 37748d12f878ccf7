export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := gm_1u26 gm_2u33 gm_0u96 node_short integrator_cap bias front
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3

.PHONY: all setup netlist rtl logic flow flow_plot layout model plot test typical signoff crossings sweeps datasheet couplings extras front_offset clean

# widest and longest first, since make typical starts the first that fits
BENCHES := model mismatch front_offset front_wakeup wakeup startup flow noise restart powerdown response trim front_trim cmrr stability front_block capsym logic
CORES ?= $(shell nproc)
OUT ?= build/signoff/natsym.sim

all: netlist rtl layout model

setup:
	bash tools/setup.sh

# the tests: the Python measurements' own tests on a fresh build
test: setup netlist rtl layout model
	$(PYTHON) -m pytest -q tests

# the main job: every bench once at typical, side by side on CORES cores, each
# table printed as its bench ends and each run in OUT.BENCH; a bench with a
# missed or failed row is named at the end and makes the target fail
typical: setup netlist rtl layout model
	@$(PYTHON) tools/typical.py --cores $(CORES) --out $(OUT) $(BENCHES)

# the whole sign-off, every corner and the mismatch samples
signoff: setup netlist rtl layout model
	signoff run signoff/natsym.toml

# the front-mode offset bench over 30 chopped samples at typical, where the
# sign-off runs four; writes doc/front_offset.rst with every sample, failed
# ones included
FRONT_OFFSET_CORES ?= 2
front_offset: setup netlist rtl layout model
	$(PYTHON) tools/front_offset.py --cores $(FRONT_OFFSET_CORES)

# every bench of the whole filter at the crossings of the specification's
# ranges, outside the sign-off; writes doc/crossings.rst
crossings: setup netlist rtl layout
	$(PYTHON) crossings/crossings.py

# the model bench at each corner, then THD against amplitude and the offset
# distribution on the model filter; writes build/sweeps/ and doc/sweeps.rst
sweeps: setup netlist rtl layout model
	$(PYTHON) model/model_sweeps.py

# the README's results, the datasheet's tables and its plots, all from one
# sign-off run of signoff/natsym.toml with biquad1's run beside it, and from
# the sweeps; RUN and LABEL name the run
RUN ?= build/signoff/natsym
LABEL ?= signoff run signoff/natsym.toml
datasheet:
	$(PYTHON) doc/readme_results.py $(RUN) "$(LABEL)"
	$(PYTHON) doc/datasheet.py $(RUN) build/sweeps "$(LABEL)"
	$(PYTHON) doc/datasheet_plots.py $(RUN) build/sweeps doc/plots

# supply rejection over mismatch samples, corner drift over temperature, group
# delay and input capacitance in direct mode, outside the sign-off; each bench
# through signoff sim into EXTRAS, on at most EXTRAS_CORES cores; writes
# doc/extras.rst
EXTRAS ?= build/extras
EXTRAS_SAMPLES ?= 30
EXTRAS_CORES ?= 2
extras: setup netlist rtl layout model
	$(PYTHON) doc/extras.py --out $(EXTRAS) --samples $(EXTRAS_SAMPLES) --cores $(EXTRAS_CORES)

# biquad1's asymmetric couplings weighted by the common-mode voltage across
# them, from the block bench at tt on the extracted layout; outside the sign-off
# signoff sim exits non-zero on a missed row, which is expected here; the
# script fails unless it finds the run and repeats its acm_5khz
couplings: setup netlist layout
	-signoff sim signoff/biquad1.toml block --corner tt --out build/couplings/sim
	$(PYTHON) layout/couplings.py build/couplings/sim/spec/block/tt --out build/couplings

netlist: $(NETLISTS)

# xschem leaves the netlist in place and exits 0 when a symbol is missing, so the
# netlist is checked for the marker it writes instead
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $< </dev/null
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi
	@test -s $@

layout: build/layout/biquad1.gds build/layout/biquad2.gds build/lvs/biquad1.spice build/lvs/biquad2.spice

# each biquad in a Magic run and a folder of its own
build/layout/%.gds: layout/biquads.tcl layout/transconductor.tcl layout/extblock.py | build/layout
	rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && BIQUAD=$* magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/biquads.tcl </dev/null
	mv build/layout/$*/$*.gds $@
	$${PYTHON_EXE:-python3} layout/extblock.py $@

# the schematic that LVS compares with: biquad1 over its leaf netlists
build/lvs/biquad1.spice: spice/biquad1.spice $(NETLISTS) | build/lvs
	{ cat spice/biquad1.spice build/netlist/gm_1u26.spice; \
	  sed -n '/^.subckt gm_2u33/,/^.ends/p' build/netlist/gm_2u33.spice; \
	  cat build/netlist/integrator_cap.spice build/netlist/node_short.spice; } > $@

build/lvs/biquad2.spice: spice/biquad2.spice $(NETLISTS) | build/lvs
	{ cat spice/biquad2.spice build/netlist/gm_1u26.spice; \
	  sed -n '/^.subckt gm_0u96/,/^.ends/p' build/netlist/gm_0u96.spice; \
	  cat build/netlist/integrator_cap.spice build/netlist/node_short.spice; } > $@

build/netlist build/rtl build/layout build/lvs build/model:
	mkdir -p $@ $(HOME)/.xschem

clean:
	rm -rf build

model: build/model/gm_model.osdi build/model/front_model.osdi

build/model/%.osdi: model/%.va | build/model
	openvaf $< -o $@

rtl: build/rtl/natsym_wake.vvp

build/rtl/natsym_wake.vvp: rtl/natsym_wake.sv | build/rtl
	iverilog -g2012 -o $@ $<

# the sequencer's self-checking bench and reset test, logs in build/logic
logic:
	$(PYTHON) tb/logic.py

# the pictures in doc/, remade by hand after a layout change
plot: build/layout/biquad1.gds build/layout/biquad2.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/biquad1.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/biquad1.png 600
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/biquad2.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/biquad2.png 600

# the sequencer through the kit's OpenROAD flow into build/flow, and its
# routed timing at slow and fast
flow: setup
	bash flow/run.sh

# the routed sequencer's picture in doc/, remade by hand after a flow change
flow_plot: build/flow/results/ihp-sg13g2/natsym_wake/base/6_final.gds
	$${PYTHON_EXE:-python3} layout/plot.py $< $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp doc/natsym_wake.png 500

build/flow/results/ihp-sg13g2/natsym_wake/base/6_final.gds: flow/config.mk flow/natsym_wake.sdc flow/post_cts.tcl rtl/natsym_wake.sv
	bash flow/run.sh
