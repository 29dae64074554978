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

RESULTS_TABLE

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
