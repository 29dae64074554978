# Ishex

Ishex is the electrode input channel of a SKY130 biopotential sensor. It is a fully differential
capacitively coupled amplifier with 40 dB of gain, set by a ratio of 100 unit MIM capacitors. Its
PMOS input pair is sized so that a handset carrier on the electrode leads does not rectify into the
signal band, and a test mode lets a production tester check the gain with a 100 mV step.

## Block diagram

```
          50 ohm  S_el        Cin = 100 Cu                   Cf = Cu, S_fs, RC + Rps
  inp ---/\/\---o/ o--+-----------||------------+-- xp --+-----------+
                      S_sh -- vref_e  Cu_t --||-+         |  OTA      +-- op --[SF]-- outp -- 2 pF
                                      tp: vss/vtest       |  + CMFB   |
  inn ---/\/\---o/ o--+-----------||------------+-- xn --+  folded   +-- on --[SF]-- outn -- 2 pF
                      S_sh -- vref_e  Cu_t -- vss             cascode
  iref --[bias: tails, cascodes, VCM, Rps gate]        clk, rst_n, test_en --[sequencer]-- switches, state[1:0]
```

Cin couples each electrode to an OTA input. Cf and the pseudo-resistor Rps join each input to the
OTA output on the same side, so at dc the OTA is a follower and its inputs and outputs sit at VCM.
In the passband the gain is Cin/Cf. PMOS source followers drive the 2 pF sampling capacitors of the
next ADC. The channel inverts: outp falls when inp rises.

The input pair (pfet_01v8_lvt, W = 180 um, L = 3 um, well on the tail) has a 2 pF MIM from each gate
to the tail, so the tail follows the input common mode at RF and the carrier's tail current stays
small (C_T is 3.5 % of the tail's capacitance on the schematic). An 8 MHz RC (100 kohm res_high_po,
200 fF MIM) keeps the carrier off each Rps string. The OTA with its CMFB (ishex_core) is drawn in
Magic; the CMFB senses the outputs through its own ports (sp, sn), which the channel joins to op and
on.

![Layout of ishex_core](doc/ishex_core_layout.png)

The core measures 41,700 um2. Its layout passes the kit's KLayout DRC deck and Magic's full rules
with no error, and LVS matches the schematic (`signoff run signoff/ishex_core.toml`).

## Results

Each figure is the worst over the named corner. Schematic figures (sch) come from
`signoff sim signoff/ishex.toml --schematic -D core_view=xschem` with every bench except seq and
flow, with junction areas and estimated wire loads. Extracted figures (ext) come from
`signoff run signoff/ishex.toml` as `.ci/run` runs it, with the core from its Magic extraction
(capacitance only) and the other cells from their schematics. Model figures (mod) come from the
Verilog-A model, whose parameters the model bench fits to block runs on the extracted core at the
same corner. The testbenches feed iref from 1 uA with 10 Mohm from vdd. CMRR is the worst of 30
mismatch samples at each corner. The input noise includes the junction shot noise and the
pseudo-resistors' channel noise that .noise leaves out, which the noise bench adds from the
operating point. Every column is a run of the circuit of revision 843d85f. The schematic column was
run on that revision, its CMRR entry again with the cmrr bench of revision 1e1ceb4. The extracted
and model columns come from `.ci/run` on a clean clone of revision e2df4df, which ended SIGNOFF PASS
for signoff/ishex_core.toml and SIGNOFF OPEN for signoff/ishex.toml, open only on the start-up row.
The start-up entries of 8 ms are the length of the run, a lower bound, because vgrps is not within
10 mV of its operating point by its end.

<!-- table written by doc/tables.py -->

| Figure (bench) | Limit | tt sch | tt ext | tt mod | ss_cold sch | ss_cold ext | ss_cold mod | ff_hot sch | ff_hot ext | ff_hot mod |
|---|---|---|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz, dB (ac) | 39.4 to 40.6 | 39.87 | 39.87 | 39.87 | 39.87 | 39.86 | 39.87 | 39.88 | 39.87 | 39.88 |
| Input noise, 0.5 Hz to 5 kHz, uVrms (noise) | at most 5 | 3.56 | 3.59 | 3.62 | 3.19 | 3.23 | 3.25 | 4.32 | 4.37 | 4.40 |
| Input range at 1 % THD, 1 kHz, mVpp (thd) | at least 10 | 13.5 | 13.5 | 13.3 | 13.1 | 12.8 | 12.7 | 13.6 | 13.8 | 13.7 |
| CMRR at 50 Hz, worst of 30 samples, dB (cmrr) | at least 50 | 75.8 | 73.4 | - | 81.3 | 75.9 | - | 75.1 | 71.6 | - |
| RFI shift, 80 mV at 100 MHz, mV (rfi) | at most 2 | 0.593 | 0.761 | 0.851 | 0.526 | 0.641 | 0.762 | 0.489 | 0.680 | 0.811 |
| Pair part of the shift, worse entry, mV (rfi) | none | -0.609 | -0.779 | - | 0.677 | 0.801 | - | -0.491 | 0.682 | - |
| Electrode switch part, mV (rfi) | none | 0.017 | 0.018 | - | -0.151 | -0.160 | - | 0.003 | -0.003 | - |
| Pseudo-resistor part, mV (rfi) | none | -0.0010 | -0.0010 | - | 0.0007 | 0.0007 | - | -0.0011 | 0.0011 | - |
| Largest RFI shift, 10 MHz to 1 GHz, mV (model) | at most 2 | - | - | 0.883 | - | - | 0.914 | - | - | 0.828 |
| Model against transistors, 20 mV at 100 MHz, % (model_check) | at most 30 | 16.2 | 12.8 | - | 21.1 | 15.9 | - | 15.0 | 14.9 | - |
| Dynamic range, dB (model, stretch) | at least 60 | - | - | 62.3 | - | - | 62.8 | - | - | 60.8 |
| Test-mode gain error, % (channel) | at most 2 | 0.002 | 0.001 | - | 0.001 | 0.001 | - | 0.008 | 0.009 | - |
| Power, uW (channel) | at most 90 at tt | 78.4 | 78.4 | - | 68.9 | 68.9 | - | 88.7 | 88.7 | - |
| Gain through the sequencer, dB (channel) | 39.4 to 40.6 | 39.87 | 39.87 | - | 39.87 | 39.86 | - | 39.88 | 39.87 | - |
| Differential phase margin, deg (stab) | at least 45 | 71.1 | 70.5 | - | 59.9 | 58.5 | - | 74.6 | 74.1 | - |
| Common-mode phase margin, deg (stab) | at least 45 | 54.2 | 55.5 | - | 60.4 | 61.7 | - | 47.0 | 48.3 | - |
| Start-up to settled, ms (startup) | at most 1 | 8.000 | 8.000 | - | 8.000 | 8.000 | - | 8.000 | 8.000 | - |
| High-pass corner, Hz (ac) | at most 1 at tt (stretch) | 0.174 | 0.175 | 0.173 | 0.0439 | 0.0378 | 0.0373 | 0.429 | 0.471 | 0.465 |
| Low-pass corner, kHz (ac) | none | 58.8 | 55.4 | 55.5 | 56.0 | 52.9 | 52.9 | 61.0 | 57.3 | 57.4 |
| OTA input common mode against VCM, mV (ac) | within 20 | 6.2 | 6.5 | - | -2.8 | -7.9 | - | 3.5 | 6.5 | - |
| Output common-mode peak at 10 and 14 mVpp, mV (thd) | at most 20 | 5.1 | 5.3 | - | 1.9 | 2.0 | - | 0.7 | 2.9 | - |
| Pseudo-resistor pump at 0.50 +- 0.25 V, mV (rps) | within 20 | 12.3 | 12.3 | - | -15.2 | -15.2 | - | -12.9 | -12.9 | - |

<!-- end of the written table -->

The rfi shift is the worse of two runs, with the carrier on inp and then on inn, of the magnitude of
the channel's own shift (pair and switch) plus the magnitude of the pseudo-resistor's part. The
pseudo-resistor's part is its steady state, found from copies of the string's input-side device
driven by a slow sine of the carrier amplitude on the string's input node. The predictor (`python3
-m ishex.rfi`, after Fiori and Crovetto, Sections II to V) reads the operating point of the pair
that it finds by its connections, splits C_T by what puts it on the tail, and prints its shift
beside the simulated one (74 to 81 % of it, with the same sign).

## Model

model/ishex_channel.va models the whole channel for OpenVAF, with the channel's pins. The input pair
is an EKV pair on its own tail node, fed by a constant tail current, with C_T to ground and each
gate's C_gs to the tail, so the product term and the Y network of Fiori and Crovetto come out of the
time-domain solution. The EKV inversion coefficient and slope factor match the pair's current, g_m
and dg_m/dI from two operating points of the transistors. Beside the pair, the model carries the
electrode switch (each device's conductance against its channel voltage, with its gate dragged by
the carrier through the driver's output resistance), the pseudo-resistor's input-side device
averaged over the carrier behind the 100 kohm and 200 fF feed, the gain network with the OTA's
open-loop gain and its compression at the output swing, the high-pass and low-pass corners, white
and flicker input noise fitted to .noise, the junction noise at each input, and the supply current.

The model bench (`python3 benches/model.py model`) runs the blocks on the transistors at each corner
through `$SIGNOFF_NETLIST`, fits the parameters, compiles the model and runs it: THD from 6 to
28 mVpp and the input range, the dynamic range (input range over the in-band noise), and the shift
under the 80 mV carrier at 11 frequencies from 10 MHz to 1 GHz. The model_check bench runs the
model and the transistors under a 20 mV, 100 MHz carrier on inp and prints their difference.
On the extracted core the model's largest shift over the band is 0.82 to 0.91 mV (rfi_band, at
most 2 mV), its dynamic range is 60.4 to 61.5 dB, and it agrees with the transistors under the
20 mV carrier within 13.8 to 18.0 % (model_agree, at most 30 %). That transistor figure is
converged to 0.9 % (`make review-model-convergence`). Under 80 mV the model stays 9 to 15 % above
the transistor points at 10, 30, 100, 300 and 1000 MHz (doc/datasheet.rst). The planted fault that wires
the xp gate capacitor to xn raises the model's shift to about 9 mV and fails rfi_band.

## Sequencer

rtl/ishex_seq.sv runs in d_cosim in the channel bench, and the seq bench runs its self-checking
bench and reset test in Icarus. flow/run.sh takes it through the kit's stock OpenROAD flow
(sky130hd) to a routed block, timed at the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) Liberty corners with a 5 % derate, because the kit has no cell views at 0 and 70 C. The flow
bench prints the route violations and the worst setup and hold slack, checks that every switch
control and both state bits of the synthesised and of the routed netlist come from a flip-flop of
their own through buffers only, and runs the seq benches on both netlists in Icarus with the kit's
cell models. The CI run routed the block with no violation, 9994.6 ns of setup slack and
0.090 ns of hold slack. Every control port comes from its own flip-flop, and both gate-level benches
ran with no failure and no unknown output. A planted fault that decodes S_fs from the state
registers fails the port check.

Still open in the project's own list: the start-up row, because the bias of the pseudo-resistor
gates settles in milliseconds, not within 1 ms; the pseudo-resistor pump at the tt and 70 C
crossing; the gmin check at ss_cold; and the leakage of the n-wells on the strings' floating nodes,
which the kit's transistor models leave out. signoff/pending lists every open item with its reason,
doc/design_notes.rst the attempts, and doc/verification.rst the runs outside CI. doc/datasheet.rst
is the channel's datasheet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| inp, inn | analog in | electrodes, dc within 0.3 V of vref_e at the entry to normal operation |
| vref_e | analog in | body reference, held on Cin in the test states |
| iref | analog in | 1 uA reference current into the bias block |
| vtest | analog in | 100 mV test level from the tester |
| outp, outn | analog out | to the ADC, 2 pF sampling load on each |
| el, sh, fs, tp | digital in | switch controls from the sequencer (S_el, S_sh, S_fs closed; test plate on vtest) |
| clk, rst_n, test_en | digital in | sequencer clock (100 kHz), reset, test request |
| state[1:0] | digital out | sequencer state: 0 shorted input, 1 positive step, 2 negative step, 3 normal |

## Use

The project needs the `signoff` command (the machine's sign-off tool), ngspice with d_cosim and
Icarus, OpenVAF, xschem, Magic, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the
pending list. The CI run of revision 7befc0f ended SIGNOFF PASS for signoff/ishex_core.toml and
SIGNOFF OPEN for signoff/ishex.toml, whose only failed row (startup) is on the pending list, in
51 minutes on 8 cores.

Run the main job, the whole channel with its sequencer at the typical corner:

    make channel

Pass the tests (Python tests, then `signoff run` on every configuration, then the pending list):

    make check

Draw the core and its picture (Magic, then KLayout), and run the checks outside CI at the range
crossings and over mismatch:

    make layout layout-picture
    make outside-ci

Draw the datasheet's plots and write the figure tables of this README and the datasheet from the
output folders of a schematic and an extracted run (the plots need the `docs` extra, matplotlib):

    python3 doc/plots.py OUT [OUT ...] --into doc
    python3 doc/tables.py --schematic OUT --extracted OUT

The benches' post steps and the tests import the project's Python package. Every target that runs
them first makes a virtual environment in build/venv when it is missing (`pip install -e '.[test]'`,
which fetches NumPy and pytest from PyPI) and puts it first on the path, so `make channel` and `make
check` each run on a fresh clone. `.ci/run` checks the tools and calls `make check`.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells, drawn schematics |
| spice/ | ishex_core (OTA and CMFB) and ishex_channel (the core in its frame), hand-written; ishex_cin, generated by ishex_cin.py |
| layout/ | the core's Magic script and its picture script |
| crossings/ | the configuration and scripts of the runs outside CI |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's stock-flow script, its configuration and constraints |
| model/ | the Verilog-A channel model |
| benches/ | ngspice decks and their post steps; benches/model/ holds the model bench's block and model decks |
| python/ishex/ | the RFI predictor, the model's fits, the flow's report reading and the benches' measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its plots (doc/plots.py) and tables (doc/tables.py), design review, design notes, verification outside CI, layout picture |
