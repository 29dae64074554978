XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory
CELLS = $(basename $(notdir $(wildcard xschem/*.sch)))

.PHONY: all venv netlists lvs-netlists rtl schematics noise-sources channel test check clean

# the benches' post steps and the tests import the project's package, so every recipe finds the venv first
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: netlists lvs-netlists build/lvs/ishex_core.spice build/xschem/ishex_core.spice rtl layout

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 even when it writes nothing, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the same netlists without the instances marked lvs_ignore=open (wire loads and the well diode)
lvs-netlists: $(CELLS:%=build/lvs/%.spice)

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o build/lvs $< > build/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/lvs/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# d_cosim loads the compiled design through Icarus, with the wrapper as its top
rtl: build/rtl/ishex_seq.vvp build/rtl/ishex_seq_model.spice

build/rtl/ishex_seq.vvp: rtl/ishex_seq_cosim.sv rtl/ishex_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ishex_seq_cosim -o $@ $^

# benches run in folders of their own, so the model names the design by its full path
build/rtl/ishex_seq_model.spice: build/rtl/ishex_seq.vvp
	printf '.model ishex_seq_cosim d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(CURDIR)/$<" > $@

# the noise bench's added sources, from the netlists
noise-sources: netlists venv
	python3 -m ishex.noise

# the input capacitor array, from its script
schematics:
	python3 spice/ishex_cin.py

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

channel: all venv
	signoff sim signoff/ishex.toml channel --corner tt

test: venv
	python3 -m pytest -q tests

check: all test
	signoff run signoff/ishex_core.toml
	signoff run signoff/ishex.toml
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# runs outside CI: the range crossings and the design review's extra runs, each in its own folder
CROSSINGS = crossings/ishex_crossings.toml
CROSSING_CORNERS = ss_cold_1v98,ff_hot_1v62,tt_cold,tt_hot,ff_hot_rc_high,ss_cold_rc_low
BLOCK_BENCHES = ac noise cmrr stab startup rps thd channel
ELECTRODE_CORNERS ?= tt,ss_cold,ff_hot
RUNS = build/crossings
JOBS ?= 2
SIM = signoff sim -j $(JOBS)
SUMMARY = python3 crossings/summary.py $(RUNS)
REVIEW_RUNS = review-thd review-gmin review-electrode review-rfi-mismatch review-leak review-headroom review-model-convergence

# a missed row makes signoff exit 1, so each run goes through tee and the summary fails on a run without figures
CPU = /usr/bin/time -a -o $(CURDIR)/$(RUNS)/cpu/$@.txt -f '$@ %U %S %e'
START = @mkdir -p $(RUNS)/cpu && rm -f $(RUNS)/cpu/$@.txt $(RUNS)/$@.log

.PHONY: outside-ci outside-ci-summary crossings crossings-blocks crossings-rfi $(REVIEW_RUNS)

outside-ci: all
	-$(MAKE) -k crossings-blocks crossings-rfi $(REVIEW_RUNS)
	$(SUMMARY) crossings-blocks crossings-rfi $(REVIEW_RUNS)

outside-ci-summary: venv
	$(SUMMARY)

crossings: crossings-blocks crossings-rfi

crossings-blocks: all venv
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) $(BLOCK_BENCHES) --corner $(CROSSING_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

crossings-rfi: all venv
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) rfi --corner $(CROSSING_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

review-thd: all venv
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) thd --corner ss_cold --samples 30 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

review-rfi-mismatch: all venv
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) rfi --corner tt --samples 10 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

review-electrode: all venv $(RUNS)/decks/rfi_electrode_high.sp $(RUNS)/decks/rfi_electrode_low.sp
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) rfi_electrode_high rfi_electrode_low --corner $(ELECTRODE_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

# the electrode source moved 0.3 V either way, in a copy of the deck
ELECTRODE_high = +0.3
ELECTRODE_low = -0.3
$(RUNS)/decks/rfi_electrode_%.sp: benches/rfi.sp
	@mkdir -p $(@D)
	@test "$$(grep -cx 'vcm elc 0 {vdd/2}' $<)" = 1 || { echo "$<: no single line 'vcm elc 0 {vdd/2}' to move"; exit 1; }
	sed 's|^vcm elc 0 {vdd/2}$$|vcm elc 0 {vdd/2$(ELECTRODE_$*)}|' $< > $@

review-gmin: all venv $(RUNS)/ishex_gmin.toml
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@/base $(CROSSINGS) ac --corner tt,ss_cold,ff_hot 2>&1 | tee $(RUNS)/$@.log
	$(CPU) $(SIM) --out $(RUNS)/$@/low $(RUNS)/ishex_gmin.toml ac --corner tt,ss_cold,ff_hot 2>&1 | tee -a $(RUNS)/$@.log
	$(SUMMARY) $@

$(RUNS)/ishex_gmin.toml: signoff/ishex.toml
	@mkdir -p $(@D)
	@grep -qx 'options = "gmin=1e-16"' $< || { echo "$<: no options line with gmin=1e-16 to lower"; exit 1; }
	sed 's/^options = "gmin=1e-16"$$/options = "gmin=1e-17"/' $< > $@

# each case is patched and built in its own copy of the tree, never in the working tree
review-leak: all venv
	$(START)
	@set -e; for case in half:0.5 nominal:1 double:2; do \
	    scale=$${case%:*}; copy=$(RUNS)/copies/$$scale; \
	    rm -rf $$copy; mkdir -p $$copy; \
	    rsync -a --exclude=/build --exclude=/.git --exclude=__pycache__ ./ $$copy/; \
	    python3 crossings/scale_junction.py $$copy Mreset_x $${case#*:} > $(RUNS)/copies/junction_$$scale.patch; \
	    patch -s -p1 -d $$copy < $(RUNS)/copies/junction_$$scale.patch; \
	    $(CPU) make -s -C $$copy all; \
	    (cd $$copy && $(CPU) signoff sim -j 1 --out $(CURDIR)/$(RUNS)/$@/$$scale signoff/ishex.toml ac --corner ff_hot) \
	        2>&1 | tee -a $(RUNS)/$@.log; \
	done
	$(SUMMARY) $@

review-headroom: all venv
	$(START)
	$(CPU) $(SIM) --schematic --samples 0 --out $(RUNS)/$@/corners $(CROSSINGS) headroom --corner tt,ss_cold,ff_hot,$(CROSSING_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(CPU) $(SIM) --schematic --samples 30 --out $(RUNS)/$@/samples $(CROSSINGS) headroom --corner ss_cold 2>&1 | tee -a $(RUNS)/$@.log
	$(SUMMARY) $@

# rfi with the carrier at other frequencies (MHz) in copies of the deck, and at 100 MHz in the deck
# itself; about 3.5 CPU hours, so outside-ci leaves it out
RFI_BAND = 1000 300 30 10
RFI_BAND_CORNERS ?= tt

.PHONY: review-rfi-band

review-rfi-band: all venv $(RFI_BAND:%=$(RUNS)/decks/rfi_band_%.sp)
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) $(RFI_BAND:%=rfi_band_%) rfi --corner $(RFI_BAND_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

# the time step is a 40th of the carrier period and the largest step a 20th, as at 100 MHz. Every
# window lasts a multiple of 0.1 us, so it holds whole periods only for a multiple of 10 MHz.
$(RUNS)/decks/rfi_band_%.sp: benches/rfi.sp
	@mkdir -p $(@D)
	@test $$(( $* % 10 )) = 0 || { echo "rfi_band_$*: the carrier must be a multiple of 10 MHz"; exit 1; }
	@test "$$(grep -c '100meg' $<)" = 7 || { echo "$<: not the seven mentions of 100meg to move"; exit 1; }
	@test "$$(grep -cx '  tran 0.25n 40u 0 0.5n' $<)" = 1 || { echo "$<: no single line '  tran 0.25n 40u 0 0.5n' to scale"; exit 1; }
	sed -e 's/100meg/$*meg/g' -e '1s/100 MHz/$* MHz/' \
	    -e "s|^  tran 0.25n 40u 0 0.5n$$|  tran $$(awk 'BEGIN { print 25 / $* }')n 40u 0 $$(awk 'BEGIN { print 50 / $* }')n|" $< > $@

# the rfi bench at its own tolerances and at ten times tighter ones, at the three corners of the rows;
# about six CPU hours, so outside-ci leaves it out
RFI_CONVERGENCE_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: review-rfi-convergence

review-rfi-convergence: all venv $(RUNS)/decks/rfi_tight.sp
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) rfi rfi_tight --corner $(RFI_CONVERGENCE_CORNERS) 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

$(RUNS)/decks/rfi_tight.sp: benches/rfi.sp
	@mkdir -p $(@D)
	@test "$$(grep -cx '.options reltol=1e-5 vntol=1e-3 abstol=1e-10' $<)" = 1 || { echo "$<: no single options line to tighten"; exit 1; }
	sed 's|^.options reltol=1e-5 vntol=1e-3 abstol=1e-10$$|.options reltol=1e-6 vntol=1e-4 abstol=1e-11|' $< > $@

# the model check's transistor run under its 20 mV carrier, at the rfi bench's tolerances and at tighter ones
review-model-convergence: all venv
	$(START)
	$(CPU) $(SIM) --out $(RUNS)/$@ $(CROSSINGS) model_converge --corner tt 2>&1 | tee $(RUNS)/$@.log
	$(SUMMARY) $@

# the drawn core; magic goes on after a script error, so the rule checks for the GDS itself
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

layout: build/layout/ishex_core.gds

build/layout/ishex_core.gds: layout/ishex_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ishex_core.tcl < /dev/null > build/layout/ishex_core.log 2>&1
	@test -s $@ || { cat build/layout/ishex_core.log; echo "no GDS written"; exit 1; }

# the core's schematic for simulation, with the wire loads and well estimate that LVS leaves out
build/xschem/ishex_core.spice: spice/ishex_core.spice build/xschem/ishex_ota.spice build/xschem/ishex_cmfb.spice
	cat spice/ishex_core.spice build/xschem/ishex_ota.spice build/xschem/ishex_cmfb.spice > $@

# the core's LVS reference: its own subcircuit, then the OTA and CMFB
build/lvs/ishex_core.spice: spice/ishex_core.spice build/lvs/ishex_ota.spice build/lvs/ishex_cmfb.spice
	@mkdir -p build/lvs
	cat spice/ishex_core.spice > $@
	cat build/lvs/ishex_ota.spice build/lvs/ishex_cmfb.spice >> $@

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ishex_core.gds doc/ishex_core_layout.png
