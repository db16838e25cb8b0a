PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota1 ota2 cmfb1 cmfb2 comparator clkgen bias swdrv sw_tg sw_n sw_p
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all build netlist d3t main pytest signoff test timed clean

all: build main

build: netlist d3t

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	$(PYTHON) scripts/check_netlist.py $@

d3t: build/d3t/d3t_dc.vvp build/d3t/step.mem

# da holds register index k in cycle k after the enable, so the step at index 90
# reaches dout at cycle 92, the centre of the averaged cycles 28 to 155
build/d3t/step.mem: python/cicselftest/encoder.py
	@mkdir -p build/d3t
	$(PYTHON) -m cicselftest.encoder step 0.5 --at 90 --out $@

build/d3t/d3t_dc.vvp: benches/d3t_wrapper.sv rtl/stimulus.sv build/d3t/step.mem
	iverilog -g2012 -o $@ -DSTIMULUS_FILE='"$(CURDIR)/build/d3t/step.mem"' benches/d3t_wrapper.sv rtl/stimulus.sv

main: build
	signoff sim signoff/modulator.toml model --corner tt --samples 0 --at vin=0.5

pytest:
	$(PYTHON) -m pytest -q tests

# the verdict of each configuration, then the open items
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: build pytest signoff

# 20-cycle whole-modulator run at ss_cold, one core
timed: build
	signoff sim signoff/modulator.toml timed_run --corner ss_cold

clean:
	rm -rf build
