XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory
CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))

.PHONY: all netlists rtl schematics channel test check clean

all: netlists rtl

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 even when it writes nothing, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# d_cosim loads the compiled design through Icarus, with the wrapper as its top
rtl: build/rtl/ishex_seq.vvp build/rtl/ishex_seq_model.spice

build/rtl/ishex_seq.vvp: rtl/ishex_seq_cosim.sv rtl/ishex_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ishex_seq_cosim -o $@ $^

# benches run in folders of their own, so the model names the design by its full path
build/rtl/ishex_seq_model.spice: build/rtl/ishex_seq.vvp
	printf '.model ishex_seq_cosim d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(CURDIR)/$<" > $@

# the generated schematics and the input capacitor array, from their scripts
schematics:
	python3 xschem/gen/ishex_cells.py
	python3 xschem/gen/ishex_insw.py
	python3 spice/ishex_cin.py

channel: all
	signoff sim signoff/ishex.toml channel --corner tt

test:
	python3 -m pytest -q tests

check: all test
	signoff run signoff/ishex.toml
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
