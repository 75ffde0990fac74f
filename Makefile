CELLS := boomr_ota boomr_mepr boomr_ptat boomr_cfb
NETLIST_DIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists clean

all: netlists

netlists: $(foreach c,$(CELLS),$(NETLIST_DIR)/$(c).spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) $<
	@test -s $@

clean:
	rm -rf build
