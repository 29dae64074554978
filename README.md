# Ishex

Ishex is the electrode input channel of a SKY130 biopotential sensor. It is a fully differential
capacitively coupled amplifier with 40 dB of gain, set by a ratio of 100 unit MIM capacitors. Its
PMOS input pair is sized so that a handset carrier on the electrode leads does not rectify into the
signal band, and a test mode lets a production tester check the gain with a 100 mV step.

## Block diagram

```
          50 ohm  S_el        Cin = 100 Cu                   Cf = Cu, Rps, S_fs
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

## Results

Every figure below comes from `signoff run signoff/ishex.toml` as `.ci/run` runs it, on the
schematic netlists with junction areas and estimated wire loads (no layout is drawn yet). The
bench that prints each figure is named in the first column; CMRR is the worst of 30 mismatch
samples at each corner.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Midband gain, dB (ac) | 39.4 to 40.6 | 39.71 | 39.71 | 39.71 |
| Input noise 0.5 Hz to 5 kHz, uVrms (noise) | at most 5 | 3.89 | 3.60 | 4.29 |
| Input range at 1 % THD, mVpp (thd) | at least 10 | 14.1 | 13.2 | 15.3 |
| CMRR at 50 Hz, dB (cmrr) | at least 50 | 73.6 | 76.3 | 72.8 |
| RFI shift, 80 mV at 100 MHz, mV (rfi: shift_mv) | at most 2 | 1.63 | 1.69 | 1.30 |
| Predicted pair shift, mV (rfi: predicted_mv) | none | -1.26 | -1.53 | -1.01 |
| Simulated pair shift, mV (rfi: pair_mv) | none | -1.64 | -1.82 | -1.30 |
| Electrode switch part, mV (rfi: switch_mv) | none | 0.014 | 0.136 | 0.002 |
| Pseudo-resistor part, mV (rfi: rps_mv) | none | -0.003 | -0.005 | 0.001 |
| Test-mode gain error, % (channel) | at most 2 | 0.001 | 0.0001 | 0.085 |
| Power, uW (channel) | at most 90 at tt | 72.3 | | |
| Gain through the sequencer, dB (channel) | 39.4 to 40.6 | 39.71 | 39.71 | 39.70 |
| Differential phase margin, normal and S_fs closed, deg (stab) | at least 45 | 82.0 | 86.7 | 79.9 |
| Common-mode phase margin, deg (stab) | at least 45 | 63.2 | 68.6 | 56.4 |
| Start-up to settled, ms (startup) | at most 1 | 0.695 | 0.037 | 0.695 |
| High-pass corner, Hz (ac, stretch) | at most 1 at tt | 0.16 | | |
| OTA input common mode against VCM, mV (ac, project row) | within 20 | 3.1 | -10.0 | 12.8 |
| Output common-mode peak at 10 and 14 mVpp, mV (thd, project row) | at most 20 | 0.6 | 0.9 | 5.6 |
| Pseudo-resistor pump at 0.50 +- 0.25 V, mV (rps, project row) | within 20 | 13.0 | -14.7 | -11.9 |
| Sequencer bench failures, unknown outputs after reset (seq) | 0 | 0, 0 | | |

The rfi shift is the magnitude of the channel's own shift (pair and switch) plus the magnitude of
the pseudo-resistor's part. The predictor (`python3 -m ishex.rfi`, after Fiori and Crovetto,
Sections II to V) reads the operating point of the pair it finds by its connections; at tt it
gives an inversion coefficient of 1.86, C_gs of 1.18 pF on each side and C_T of 232 fF. It
predicts 77 to 84 % of the simulated pair shift, with the same sign.

Not built yet, and so not measured: the Verilog-A model and its two benches (rfi_band,
model_agree, dyn_range), the sequencer's stock flow (flow_route, flow_setup, flow_hold), the
drawn core and its extraction. signoff/pending lists them with everything else that is open.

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
Icarus, xschem, and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

Run the main job, the whole channel with its sequencer at the typical corner:

    make channel

Pass the tests (Python tests, then `signoff run` on every configuration, then the pending list):

    make check

`make check` expects the project's Python package on the path (`pip install -e '.[test]'`);
`.ci/run` sets up a virtual environment for it.

## Layout of the project

| Folder | Content |
|---|---|
| xschem/ | leaf cells; xschem/gen/ types out the generated ones |
| spice/ | ishex_core (OTA and CMFB) and ishex_channel, hand-written; ishex_cin, generated |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post steps |
| python/ishex/ | the RFI predictor and the benches' measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
