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

The core measures 40,700 um2. Its layout passes the kit's KLayout DRC deck and Magic's full rules
with no error, and LVS matches the schematic (`signoff run signoff/ishex_core.toml`).

## Results

Each figure is the worst over the named corner. Schematic figures (sch) come from
`signoff sim signoff/ishex.toml ac noise thd cmrr rfi channel stab startup seq rps --schematic
-D core_view=xschem`, with junction areas and estimated wire loads. Extracted figures (ext) come from `signoff run
signoff/ishex.toml` as `.ci/run` runs it, with the core from its Magic extraction (capacitance only)
and the other cells from their schematics. CMRR is the worst of 30 mismatch samples at each corner. Both columns
are runs of revision 39baea4; the revisions after it change documents, the reasons of
signoff/pending and two text labels of the bias schematic, whose netlist is unchanged.

| Figure (bench) | Limit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext |
|---|---|---|---|---|---|---|---|
| Midband gain, dB (ac) | 39.4 to 40.6 | 39.67 | 39.67 | 39.68 | 39.67 | 39.67 | 39.66 |
| Input noise 0.5 Hz to 5 kHz, uVrms (noise) | at most 5 | 4.26 | 4.29 | 3.94 | 3.99 | 4.69 | 4.72 |
| Input range at 1 % THD, mVpp (thd) | at least 10 | 15.1 | 15.1 | 13.8 | 13.6 | 15.8 | 15.9 |
| CMRR at 50 Hz, dB (cmrr) | at least 50 | 80.9 | 73.6 | 86.2 | 76.2 | 78.4 | 72.6 |
| RFI shift, 80 mV at 100 MHz, mV (rfi: shift_mv) | at most 2 | 0.593 | 0.766 | 0.525 | 0.636 | 0.500 | 0.675 |
| Simulated pair shift, worse entry, mV (rfi: pair_mv) | none | -0.608 | 0.784 | -0.675 | 0.795 | -0.501 | 0.677 |
| Predicted pair shift, mV (rfi: predicted_mv) | none | -0.457 | 0.575 | -0.499 | 0.579 | -0.400 | 0.550 |
| Electrode switch part, mV (rfi: switch_mv) | none | 0.017 | -0.018 | 0.151 | -0.160 | 0.003 | -0.003 |
| Pseudo-resistor part, mV (rfi: rps_mv) | none | -0.0010 | 0.0010 | -0.0007 | 0.0007 | -0.0011 | 0.0011 |
| Mirror mismatch of the two entries, % (rfi: mirror_pct) | none | 0.01 | 0.03 | 0.00 | 0.13 | 0.00 | 0.10 |
| Test-mode gain error, % (channel) | at most 2 | 0.001 | 0.001 | 0.000 | 0.000 | 0.088 | 0.100 |
| Power, uW (channel) | at most 90 at tt | 78.3 | 78.3 |  |  |  |  |
| Gain through the sequencer, dB (channel) | 39.4 to 40.6 | 39.67 | 39.67 | 39.68 | 39.67 | 39.66 | 39.66 |
| Differential phase margin, normal and S_fs closed, deg (stab) | at least 45 | 80.5 | 80.0 | 83.8 | 83.3 | 78.8 | 78.2 |
| Common-mode phase margin, deg (stab) | at least 45 | 62.7 | 63.7 | 67.9 | 68.9 | 55.9 | 57.1 |
| Start-up to settled, ms (startup) | at most 1 | 0.695 | 0.695 | 0.032 | 0.031 | 0.695 | 0.695 |
| High-pass corner, Hz (ac, stretch) | at most 1 at tt | 0.16 | 0.16 |  |  |  |  |
| OTA input common mode against VCM, mV (ac, project row) | within 20 | 2.8 | 3.2 | -13.2 | -17.1 | 3.7 | 4.8 |
| Output common-mode peak at 10 and 14 mVpp, mV (thd, project row) | at most 20 | 0.2 | 0.2 | 1.1 | 1.2 | 5.7 | 5.0 |
| Pseudo-resistor pump at 0.50 +- 0.25 V, mV (rps, project row) | within 20 | 13.2 | 13.2 | -14.6 | -14.6 | -11.6 | -11.6 |
| Sequencer bench failures, unknown outputs after reset (seq) | 0 | 0, 0 | 0, 0 | | | | |
| Gain with the drawn core alone judged, dB (ac, core_gain of signoff/ishex_core.toml) | 39.4 to 40.6 | | 39.67 | | 39.67 | | 39.66 |

The rfi shift is the worse of two runs, with the carrier on inp and then on inn, of the magnitude of
the channel's own shift (pair and switch) plus the magnitude of the pseudo-resistor's part. The
pseudo-resistor's part is its steady state, found from copies of the string's input-side device
driven by a slow sine of the carrier amplitude on the string's input node. The predictor (`python3 -m ishex.rfi`, after Fiori and
Crovetto, Sections II to V) reads the operating point of the pair that it finds by its connections,
and splits C_T by what puts it on the tail. At tt C_T is 231 fF on the schematic (pair drains 86.2,
tail cascode 8.5, n-well estimate 131.6 and wiring 5 fF) and 309 fF on the extraction, whose n-well
and wiring together give 213.8 fF. The predictor gives 73 to 81 % of the simulated pair shift with
the same sign. The channel's sign flips between the two columns because the worse entry is inp on
the schematic and inn on the extraction.

Open, and so not signed off: the Verilog-A model and its two benches (rfi_band, model_agree,
dyn_range), the sequencer's stock flow (flow_route, flow_setup, flow_hold), the datasheet, the
pseudo-resistor pump at tt and 70 C, and the noise of the reset switch's junction, which ngspice does
not model. signoff/pending lists every open item with its reason, and doc/verification.rst holds the
runs outside CI.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| inp, inn | analog in | electrodes, dc within 0.3 V of vref_e |
| vref_e | analog in | body reference, held on Cin in the test states |
| iref | analog in | 1 uA reference current into the bias block |
| vtest | analog in | 100 mV test level from the tester |
| outp, outn | analog out | to the ADC, 2 pF sampling load on each |
| el, sh, fs, tp | digital in | switch controls from the sequencer (S_el, S_sh, S_fs closed; test plate on vtest) |
| clk, rst_n, test_en | digital in | sequencer clock (100 kHz), reset, test request |
| state[1:0] | digital out | sequencer state: 0 shorted input, 1 positive step, 2 negative step, 3 normal |

## Use

The project needs the `signoff` command (the machine's sign-off tool), ngspice with d_cosim and
Icarus, xschem, Magic, KLayout, and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the
pending list. The last CI run ended SIGNOFF PASS for signoff/ishex_core.toml and SIGNOFF OPEN for
signoff/ishex.toml, in 14.5 minutes on 8 cores.

Run the main job, the whole channel with its sequencer at the typical corner:

    make channel

Pass the tests (Python tests, then `signoff run` on every configuration, then the pending list):

    make check

Draw the core and its picture (Magic, then KLayout), and run the checks outside CI at the range
crossings and over mismatch:

    make layout layout-picture
    make outside-ci

`make check` expects the project's Python package on the path (`pip install -e '.[test]'`);
`.ci/run` sets up a virtual environment for it.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells, drawn schematics |
| spice/ | ishex_core (OTA and CMFB) and ishex_channel (the core in its frame), hand-written; ishex_cin, generated by ishex_cin.py |
| layout/ | the core's Magic script and its picture script |
| crossings/ | the configuration and scripts of the runs outside CI |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post steps |
| python/ishex/ | the RFI predictor and the benches' measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, verification outside CI, layout picture |
