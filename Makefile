PDK_ROOT ?= /opt/pdk
# the kit's magicrc reads PDK_ROOT from the environment
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ota1 ota2 cmfb1 cmfb2 comparator clkgen bias swdrv sw_tg sw_n sw_p testpwr
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all build netlist d3t layout picture main pytest signoff test timed droop clean

all: build main

build: netlist d3t layout

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	$(PYTHON) scripts/check_netlist.py $@

layout: build/layout/integrator1.gds

# magic exits 0 after a script error, and the script deletes its old GDS first
build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/integrator1.log 2>&1
	@test -f $@ || { tail -3 build/layout/integrator1.log; exit 1; }

picture: doc/integrator1_layout.png

doc/integrator1_layout.png: build/layout/integrator1.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py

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
# the open items first, so that the sign-off's own verdict is the last line of a test run
signoff: build
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build pytest signoff

# 20-cycle whole-modulator run at ss_cold, one core
timed: build
	signoff sim signoff/modulator.toml timed_run --corner ss_cold

# the 1024 register flip-flops as transistors on vdd_test, written by a generator
build/testpwr/register.spice: scripts/register_flops.py
	$(PYTHON) scripts/register_flops.py --out $@

# outside CI: about 16 CPU-minutes and 14 GB a corner, so one simulation at a time
droop: netlist build/testpwr/register.spice
	@status=0; for corner in ss_cold ff_hot; do \
	  signoff sim benches/testpwr.toml testpwr_droop --corner $$corner --samples 0 --out build/droop/$$corner || status=1; \
	done; exit $$status

# the D3T test program is committed; this writes it again from its generator
.PHONY: program

program:
	$(PYTHON) -m cicselftest.testprogram --out testprogram/d3t_sine.txt

clean:
	rm -rf build

# corner crossings outside CI, one simulation at a time. A failed run is
# reported and the rest still run, then the target fails.
CROSSING_CORNERS := ss_cold ff_hot_1v7 ss_lowrc ff_highrc
CROSSING_BENCHES := ota1_loop ota2_loop ota1_cm ota2_cm int1_settle bias_start wakeup

.PHONY: crossings

crossings: build
	@mkdir -p build/crossings
	@echo "commit $$(git rev-parse --short HEAD)"; git status --short cells netlist benches
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > $$log 2>&1; \
	  code=$$?; \
	  grep '^row ' $$log || { status=1; echo "no row printed"; }; \
	  if [ $$code -ne 0 ]; then status=1; echo "signoff sim exit $$code, last lines of $$log:"; tail -5 $$log; fi; \
	done; done; exit $$status

# outside CI: the transistor sine and the model on the same record, about 90 CPU-minutes
# a corner, the three corners at once. SINE_RECORD=N shortens the record for a trial
.PHONY: sine

sine: netlist layout
	signoff sim benches/sine.toml sine --corner tt,ss_cold,ss_hot -j 3 --out build/sine $(if $(SINE_RECORD),-D record=$(SINE_RECORD))

# outside CI: clkgen held running for 8192 cycles at the four corners, one to two
# CPU-hours a run; the mismatch row runs at tt with the sign-off's own draw
.PHONY: hold mismatch

hold: netlist
	signoff sim benches/clkgen.toml clkgen_hold --out build/hold

# outside CI: 40 transistor runs of the whole modulator at tt, about five CPU-hours, on
# a draw of its own. The seed is fixed here and never chosen by a result.
MISMATCH_SEED := 7349

mismatch: build
	signoff sim benches/mismatch.toml model --seed $(MISMATCH_SEED) --out build/mismatch $(if $(JOBS),-j $(JOBS))
