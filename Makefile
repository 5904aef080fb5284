PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := lna_core sf_buffer bias_ref bias_dac gm_sense comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/fillband.toml

.PHONY: all deps netlists rtl model layout layout-png chain test signoff poles crossings flow dynamic-range datasheet-figures clean

all: netlists rtl model layout

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# SCHEMATICS
# xschem exits 1 without a netlist where HOME has no .xschem folder
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@ && grep -q '^\.subckt $* ' $@

# CALIBRATION LOGIC
rtl: build/rtl/sar_cal.vvp
build/rtl/sar_cal.vvp: rtl/sar_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# BEHAVIOURAL MODEL
model: build/model/fillband_lna.osdi
build/model/fillband_lna.osdi: model/fillband_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/lna_core.gds
build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/lna_core.tcl > build/layout/lna_core.log 2>&1 || (tail -20 build/layout/lna_core.log; exit 1)
	test -s $@

# Picture of the drawn core, made by layout/plot.py
layout-png: doc/layout.png
doc/layout.png: build/layout/lna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# MAIN JOB: the whole circuit at typical
chain: deps all
	signoff sim $(CONFIG) chain --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: deps all
	signoff run $(CONFIG)

# Pole-converging figure of stage 1
poles: deps all
	$(PYTHON) -m fillband.poles

# Shortest benches at the crossings outside the four corners, recorded in doc/crossings.rst
crossings: deps all
	$(PYTHON) -m fillband.crossings

# OpenROAD flow of sar_cal, into build/flow
flow:
	flow/run.sh build/flow

# Dynamic range of the fitted model at the four corners, recorded in doc/dynamic_range.rst
dynamic-range: deps all
	$(PYTHON) -m fillband.dynamic_range

# Datasheet figures and table from the last whole sign-off run in build/signoff/fillband
datasheet-figures: deps all
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m fillband.datasheet build/signoff/fillband

clean:
	rm -rf build
