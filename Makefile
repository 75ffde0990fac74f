CELLS := boomr_ota boomr_mepr boomr_ptat boomr_cfb boomr_element
NETLIST_DIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/boomr.toml
CORNER ?= tt

.PHONY: all netlists test check signoff sim clean

all: netlists
	signoff sim $(CONFIG) function --corner tt
	@cat build/signoff/boomr.sim.function/spec/table.md

netlists: $(foreach c,$(CELLS),$(NETLIST_DIR)/$(c).spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) $<
	@test -s $@

test:
	tclsh tests/all.tcl

check: netlists test signoff

signoff: netlists
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=ac CORNER=slow_cold
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
