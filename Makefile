CELLS := boomr_ota boomr_mepr boomr_ptat boomr_cfb boomr_element
NETLIST_DIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/boomr_mepr.gds
FLOW_GDS := build/flow/results/sky130hd/boomr_range_ctrl/base/6_final.gds
CONFIG := signoff/boomr.toml
CONFIGS := signoff/boomr_mepr.toml signoff/boomr.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: all netlists layout cosim datasheet png test check signoff sim flow flow-png logic crossings mismatch linearity clean

all: netlists layout cosim
	signoff sim $(CONFIG) function --corner tt
	@cat build/signoff/boomr.sim.function/spec/table.md

netlists: $(foreach c,$(CELLS),$(NETLIST_DIR)/$(c).spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) $<
	@test -s $@

# The control block as the top level runs it in ngspice, through d_cosim. Icarus
# needs a timescale, which the RTL leaves to its user.
cosim: build/cosim/boomr_range_ctrl.vvp

build/cosim/boomr_range_ctrl.vvp: rtl/boomr_range_ctrl.sv
	@mkdir -p build/cosim
	printf '`timescale 1ns/1ps\n' > build/cosim/timescale.v
	iverilog -g2012 -s boomr_range_ctrl -o $@ build/cosim/timescale.v $<

# Always drawn afresh (2 s), so that a patched script is never judged by an
# older GDS. Magic falls back to its prompt after a script error, hence the
# empty input and the check that the GDS was written.
layout:
	@rm -f $(LAYOUT)
	$(MAGIC) layout/boomr_mepr.tcl </dev/null
	@test -s $(LAYOUT)

# Datasheet curves at typical on the extracted chain, and the model's THD
# sweep, drawn with gnuplot into doc/plots.
datasheet: netlists layout cosim linearity
	signoff sim $(CONFIG) curves --corner tt --samples 0 --out build/curves
	tclsh doc/plots.tcl build/curves/spec/curves/tt build/linearity doc/plots

png: layout
	klayout -zz -r layout/boomr_mepr_png.py -rd gds=$(LAYOUT) -rd png=doc/boomr_mepr.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

test:
	tclsh tests/all.tcl

# The control block through the stock OpenROAD flow, then its slack at the
# slow and fast corners. CI runs it as the flow bench of signoff.
flow:
	tclsh flow/boomr_range_ctrl.tcl

flow-png: flow
	klayout -zz -r layout/boomr_mepr_png.py -rd gds=$(FLOW_GDS) -rd png=doc/boomr_range_ctrl.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=800 -rd text=false

check: netlists layout cosim test signoff

# Six runs at a time: an ac or loop run of the extracted chain holds up to
# 2.9 GB, and eight of them beside other work ran a 24 GB machine out of memory.
signoff: netlists layout cosim
	@status=0; for config in $(CONFIGS); do signoff run -j 6 $$config || status=1; done; exit $$status

# one bench at one corner while designing: make sim BENCH=ac CORNER=slow_cold
sim: netlists layout cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	tclsh bench/logic/run.tcl

# Corner runs outside CI, JOBS ngspice processes at a time (two unless set).
# Each run's console and exit status are kept beside its folder, and the
# document is written from them, misses and failed runs included.
crossings: netlists layout cosim
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $$(tclsh doc/crossings.tcl corners); do \
		echo "crossings: $$corner"; \
		signoff sim bench/crossings.toml $$(tclsh doc/crossings.tcl benches) --corner $$corner \
			--samples 0 -j $(JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		echo $$? > build/crossings/$$corner.status; \
	done
	tclsh doc/crossings.tcl crossings

mismatch: netlists layout cosim
	@rm -rf build/mismatch
	@mkdir -p build/mismatch
	@for corner in $$(tclsh doc/crossings.tcl mismatch-corners); do \
		echo "mismatch: $$corner"; \
		signoff sim $(CONFIG) dc offset --corner $$corner --samples 30 -j $(JOBS) \
			--out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
		echo $$? > build/mismatch/$$corner.status; \
	done
	tclsh doc/crossings.tcl mismatch

# Linearity records on the model, outside CI. The model bench fits the model at
# each sign-off corner and the thd bench gives the transistors' figure beside
# it; the document is written from both runs, failed runs included.
linearity: netlists layout
	@rm -rf build/linearity
	@mkdir -p build/linearity
	@tclsh model/linearity.tcl commit > build/linearity/commit.txt
	@for corner in $$(tclsh model/linearity.tcl corners); do \
		echo "linearity: $$corner"; \
		signoff sim $(CONFIG) model thd --corner $$corner --samples 0 -j $(JOBS) \
			--out build/linearity/$$corner > build/linearity/$$corner.log 2>&1; \
		echo $$? > build/linearity/$$corner.status; \
	done
	tclsh model/linearity.tcl document

clean:
	rm -rf build
