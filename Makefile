XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory
CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))

.PHONY: all netlists clean

all: netlists

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 even when it writes nothing, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
