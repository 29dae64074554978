Ishex electrode input channel
=============================

Ishex is the electrode input channel of a SKY130 biopotential sensor. It is a fully differential
capacitively coupled amplifier with a gain of 40 dB, set by a ratio of 100 unit MIM capacitors. A
folded-cascode OTA with a low-threshold PMOS input pair amplifies, a PMOS differential-difference
pair holds its output common mode, and MOS pseudo-resistors set its dc operating point. Two PMOS
source followers drive the 2 pF sampling capacitors of the next ADC. The channel inverts, so outp
falls when inp rises.

The input pair is sized so that an RF carrier on the electrode leads does not rectify into the
signal band. A 2 pF MIM from each gate to the tail lets the tail follow the input common mode at RF,
and an 8 MHz RC keeps the carrier off each pseudo-resistor string. A test mode lets a production
tester that cannot apply microvolt signals check the gain with a 100 mV step.

::

              50 ohm  S_el        Cin = 100 Cu                   Cf = Cu, S_fs, RC + Rps
      inp ---/\/\---o/ o--+-----------||------------+-- xp --+-----------+
                          S_sh -- vref_e  Cu_t --||-+         |  OTA      +-- op --[SF]-- outp -- 2 pF
                                          tp: vss/vtest       |  + CMFB   |
      inn ---/\/\---o/ o--+-----------||------------+-- xn --+  folded   +-- on --[SF]-- outn -- 2 pF
                          S_sh -- vref_e  Cu_t -- vss             cascode
      iref --[bias: tails, cascodes, VCM, Rps gate]        clk, rst_n, test_en --[sequencer]-- switches, state[1:0]

Cin couples each electrode to an OTA input. Cf and the pseudo-resistor Rps join each input to the
OTA output on the same side, so at dc the OTA is a follower and its inputs and outputs sit at VCM.
In the passband the gain is Cin/Cf.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - electrodes, dc within 0.3 V of vref_e at the entry to normal operation
   * - vref_e
     - analog in
     - body reference, held on Cin in the test states
   * - iref
     - analog in
     - 1 uA reference current into the bias block
   * - vtest
     - analog in
     - 100 mV test level from the tester
   * - outp, outn
     - analog out
     - to the ADC, 2 pF sampling load on each
   * - el, sh, fs, tp
     - digital in
     - switch controls from the sequencer (S_el, S_sh and S_fs closed, test plate on vtest)
   * - clk, rst_n, test_en
     - digital in
     - sequencer clock (100 kHz), reset (active low), test request
   * - state[1:0]
     - digital out
     - sequencer state (see "Test mode")

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply (vdd)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current (iref)
     -
     - 1
     -
     - uA
   * - Test level (vtest)
     -
     - 100
     -
     - mV
   * - Sequencer clock (clk)
     -
     - 100
     -
     - kHz
   * - Electrode dc against vref_e, at the entry to normal operation
     - -0.3
     -
     - 0.3
     - V
   * - Load on each output
     -
     - 2
     -
     - pF

After entry, a fall of the electrodes' common-mode dc carries the OTA inputs down with it, and the
pseudo-resistors bring them back only slowly. A fall across the whole range, from vref_e + 0.3 V to
vref_e - 0.3 V, therefore leaves the midband gain below the specification's limit at the fast
corners at 70 C. A new entry through reset restores it.

The testbenches drive each electrode through 50 ohm, vref_e and vtest through 1 kohm, feed iref
from 1 uA with 10 Mohm from vdd, and hold vref_e and the electrodes' dc at vdd/2. The
characteristics below are given at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

Electrical characteristics
--------------------------

Each figure is the worst over the corner named. Schematic figures (sch) come from ``signoff sim
signoff/ishex.toml`` with every bench except seq and flow, ``--schematic -D core_view=xschem``, with
junction areas and estimated wire loads. Extracted figures (ext) come from ``signoff run
signoff/ishex.toml``, with the core (OTA and CMFB) from its Magic extraction (capacitance only) and
the other cells from their schematics. Model figures (mod) come from the Verilog-A model, fitted at
the same corner to block runs on the extracted core. A dash marks a figure that the run does not
give. The input noise includes the junction shot noise and the pseudo-resistors' channel noise that
.noise leaves out, added by the noise bench from the operating point. Every column is a run of the
circuit of revision 843d85f. The schematic column was run on that revision, its CMRR entry again
with the cmrr bench of revision 1e1ceb4. The extracted and model columns come from ``.ci/run`` on a
clean clone of revision e2df4df, which ended SIGNOFF OPEN for signoff/ishex.toml, open only on the
start-up row. The start-up entries of 8 ms are the length of the run, a lower bound.

.. table written by doc/tables.py

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (bench)
     - Limit
     - tt sch
     - tt ext
     - tt mod
     - ss_cold sch
     - ss_cold ext
     - ss_cold mod
     - ff_hot sch
     - ff_hot ext
     - ff_hot mod
   * - Midband gain at 1 kHz, dB (ac)
     - 39.4 to 40.6
     - 39.87
     - 39.87
     - 39.87
     - 39.87
     - 39.86
     - 39.87
     - 39.88
     - 39.87
     - 39.88
   * - Input noise, 0.5 Hz to 5 kHz, uVrms (noise)
     - at most 5
     - 3.56
     - 3.59
     - 3.62
     - 3.19
     - 3.23
     - 3.25
     - 4.32
     - 4.37
     - 4.40
   * - Input range at 1 % THD, 1 kHz, mVpp (thd)
     - at least 10
     - 13.5
     - 13.5
     - 13.3
     - 13.1
     - 12.8
     - 12.7
     - 13.6
     - 13.8
     - 13.7
   * - CMRR at 50 Hz, worst of 30 samples, dB (cmrr)
     - at least 50
     - 75.8
     - 73.4
     - -
     - 81.3
     - 75.9
     - -
     - 75.1
     - 71.6
     - -
   * - RFI shift, 80 mV at 100 MHz, mV (rfi)
     - at most 2
     - 0.593
     - 0.761
     - 0.851
     - 0.526
     - 0.641
     - 0.762
     - 0.489
     - 0.680
     - 0.811
   * - Pair part of the shift, worse entry, mV (rfi)
     - none
     - -0.609
     - -0.779
     - -
     - 0.677
     - 0.801
     - -
     - -0.491
     - 0.682
     - -
   * - Electrode switch part, mV (rfi)
     - none
     - 0.017
     - 0.018
     - -
     - -0.151
     - -0.160
     - -
     - 0.003
     - -0.003
     - -
   * - Pseudo-resistor part, mV (rfi)
     - none
     - -0.0010
     - -0.0010
     - -
     - 0.0007
     - 0.0007
     - -
     - -0.0011
     - 0.0011
     - -
   * - Largest RFI shift, 10 MHz to 1 GHz, mV (model)
     - at most 2
     - -
     - -
     - 0.883
     - -
     - -
     - 0.914
     - -
     - -
     - 0.828
   * - Model against transistors, 20 mV at 100 MHz, % (model_check)
     - at most 30
     - 16.2
     - 12.8
     - -
     - 21.1
     - 15.9
     - -
     - 15.0
     - 14.9
     - -
   * - Dynamic range, dB (model, stretch)
     - at least 60
     - -
     - -
     - 62.3
     - -
     - -
     - 62.8
     - -
     - -
     - 60.8
   * - Test-mode gain error, % (channel)
     - at most 2
     - 0.002
     - 0.001
     - -
     - 0.001
     - 0.001
     - -
     - 0.008
     - 0.009
     - -
   * - Power, uW (channel)
     - at most 90 at tt
     - 78.4
     - 78.4
     - -
     - 68.9
     - 68.9
     - -
     - 88.7
     - 88.7
     - -
   * - Gain through the sequencer, dB (channel)
     - 39.4 to 40.6
     - 39.87
     - 39.87
     - -
     - 39.87
     - 39.86
     - -
     - 39.88
     - 39.87
     - -
   * - Differential phase margin, deg (stab)
     - at least 45
     - 71.1
     - 70.5
     - -
     - 59.9
     - 58.5
     - -
     - 74.6
     - 74.1
     - -
   * - Common-mode phase margin, deg (stab)
     - at least 45
     - 54.2
     - 55.5
     - -
     - 60.4
     - 61.7
     - -
     - 47.0
     - 48.3
     - -
   * - Start-up to settled, ms (startup)
     - at most 1
     - 8.000
     - 8.000
     - -
     - 8.000
     - 8.000
     - -
     - 8.000
     - 8.000
     - -
   * - High-pass corner, Hz (ac)
     - at most 1 at tt (stretch)
     - 0.174
     - 0.175
     - 0.173
     - 0.0439
     - 0.0378
     - 0.0373
     - 0.429
     - 0.471
     - 0.465
   * - Low-pass corner, kHz (ac)
     - none
     - 58.8
     - 55.4
     - 55.5
     - 56.0
     - 52.9
     - 52.9
     - 61.0
     - 57.3
     - 57.4
   * - OTA input common mode against VCM, mV (ac)
     - within 20
     - 6.2
     - 6.5
     - -
     - -2.8
     - -7.9
     - -
     - 3.5
     - 6.5
     - -
   * - Output common-mode peak at 10 and 14 mVpp, mV (thd)
     - at most 20
     - 5.1
     - 5.3
     - -
     - 1.9
     - 2.0
     - -
     - 0.7
     - 2.9
     - -
   * - Pseudo-resistor pump at 0.50 +- 0.25 V, mV (rps)
     - within 20
     - 12.3
     - 12.3
     - -
     - -15.2
     - -15.2
     - -
     - -12.9
     - -12.9
     - -

.. end of the written table

The RFI shift is the worse of two runs, with the carrier on inp and then on inn. It adds the
magnitude of the channel's own shift (input pair and electrode switch) to the magnitude of the
pseudo-resistor's steady-state part.

Typical curves
--------------

The curves below come from the ``.ci/run`` run of revision e2df4df (``signoff run
signoff/ishex.toml``) at tt, on the extracted core with the other cells from their schematics. Each plot names its run and netlist
at its foot, and ``python3 doc/plots.py`` draws them again from the output folders of any run (the
``docs`` extra of the Python package holds matplotlib).

.. figure:: ishex_gain.png

   Differential gain against frequency at tt, extracted core (ac bench).

.. figure:: ishex_noise.png

   Input-referred noise density at tt, extracted core (noise bench, 20 points a decade).

.. figure:: ishex_thd.png

   THD of a 1 kHz sine against its differential level at tt, extracted core (thd bench).

RFI against carrier frequency
-----------------------------

The specification binds the shift at 100 MHz only. ``make review-rfi-band`` runs the rfi bench at
tt with the carrier at 10, 30, 100, 300 and 1000 MHz, in copies of the deck whose time step keeps
40 steps a carrier period, and the model bench gives the shift as a line over the same band. Each
point is the worse of the two entries (carrier on inp, then on inn). Its parts are those of that
entry, with the pair and switch parts signed as they add to the shift and the pseudo-resistor's
part as a magnitude. The transistor runs used the netlists of revision 39baea4, and the model line
comes from the model bench in the ``.ci/run`` run of revision 0e0084d.

The shift stays within 0.56 to 0.80 mV from 10 to 300 MHz and falls to 0.21 mV at 1 GHz. Near the 8 MHz corner of the RC ahead
of each pseudo-resistor string, the string's own part grows (0.067 mV at 10 MHz). At 300 MHz the
electrode switch takes 0.113 mV off the pair's part. The model gives 0.80, 0.85 and 0.24 mV at 10,
100 and 1000 MHz, with its largest shift (0.88 mV) near 40 MHz, and stays 9 to 15 % above the
transistor points. Its switch part grows above 100 MHz as the transistors' does, because the switch
gates follow the carrier through their drivers' output resistance. At 1000 MHz the transistors give 0.210 mV, with the switch taking 0.121 mV off the pair's 0.331 mV, from a run of that deck alone.

.. list-table:: Transistor points, tt, extracted core (``make review-rfi-band``)
   :header-rows: 1
   :stub-columns: 1

   * - Carrier
     - shift_mv
     - pair_mv
     - switch_mv
     - rps_mv
   * - 10 MHz
     - 0.694
     - 0.627
     - 0.0005
     - 0.067
   * - 30 MHz
     - 0.803
     - 0.793
     - -0.0008
     - 0.011
   * - 100 MHz
     - 0.766
     - 0.784
     - -0.018
     - 0.0010
   * - 300 MHz
     - 0.564
     - 0.677
     - -0.113
     - 0.0001
   * - 1000 MHz
     - 0.210
     - 0.331
     - -0.121
     - 0.000004

.. figure:: ishex_rfi_band.png

   Input-referred shift under an 80 mV carrier through 50 ohm on one input, at tt. The points are
   transistor runs of the extracted core and the line is the model.

Test mode
---------

Reset enters the shorted-input state. With test_en high the sequencer then makes a positive and a
negative step, and without it goes straight to normal operation. A rising test_en in normal
operation starts the test sequence again. During the steps the electrodes are isolated, and a
100 mV step from vtest drives a unit capacitor Cu_t matched to Cf. It injects the charge of a 1 mV
step on Cin, so each step moves the differential output by the gain times 1 mV (96 mV at tt).

.. list-table::
   :header-rows: 1

   * - state[1:0]
     - State
     - S_el
     - S_sh
     - t_p, t_n
     - S_fs
     - Length
   * - 0
     - shorted input
     - open
     - closed
     - vss, vss
     - closed for the first 32 cycles
     - 64 cycles
   * - 1
     - positive step
     - open
     - closed
     - vtest, vss
     - open
     - 32 cycles
   * - 2
     - negative step
     - open
     - closed
     - vss, vss
     - open
     - 32 cycles
   * - 3
     - normal
     - closed
     - open
     - vss, vss
     - open
     - until reset or test_en

Entering normal operation closes S_el and opens S_sh while S_fs is closed, and S_fs opens 16 cycles
later. The state pin keeps the previous code during those 16 cycles and reads 3 from the cycle on
which S_fs opens, so a reader of the pin never sees normal operation without gain.

.. figure:: ishex_test_mode.png

   Differential output and state pin from power-up at tt, extracted core (channel bench). The test
   request is up when reset is released, and a 1 mV electrode step follows the state pin's edge to
   3 by 2 us.

Behavioural model
-----------------

model/ishex_channel.va is a Verilog-A model of the whole channel for OpenVAF, with the channel's
pins. It is continuous in time, so it runs in ngspice's ac, noise and transient analyses alike, and
it is meant for records too long for the transistors: THD sweeps, the dynamic range and the shift
against carrier frequency. Its parameters are not fixed. The model bench fits them at each corner to
block runs on the transistors, as listed below, and the model's own figures are given in the mod
columns above.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Part
     - Model
     - Fitted to
   * - Input pair
     - EKV halves on their own tail node, fed by a constant tail current, with C_T to ground and
       each gate's C_gs to the tail; the wells' body term where they are not on the tail
     - the pair's current, g_m, dg_m/dI, C_gs and C_T from two operating points of the whole
       channel (the second at 2 % more iref)
   * - Electrode switch
     - each device's conductance against its channel voltage, its gate held by the driver's output
       resistance and coupled to the channel, junction capacitance at each end
     - dc sweeps of the two devices as drawn, and the gates' share of a 100 MHz carrier on the cell
   * - Pseudo-resistor
     - the input-side device in subthreshold with its well on the input side, averaged over the
       carrier, behind the 100 kohm and 200 fF feed; the rest of the string linear with its thermal
       noise
     - dc sweeps of the input-side device as drawn, at the gate bias and level of the operating
       point; the string's resistance from the high-pass corner
   * - OTA and gain network
     - the Cin, Cf and Cu_t ratios of the kit's capacitors, the input node's own capacitance,
       open-loop gain with its compression at the output swing, output capacitance, common-mode
       hold
     - the OTA in unity feedback with its outputs swept over +-0.4 V; the low-pass corner of the
       channel's ac run
   * - Noise, followers, supply
     - white and flicker input noise, shot noise of the junctions at each input node, follower gain
       and level shift, supply current
     - the channel's .noise from 0.5 Hz to 5 kHz with the noise bench's added sources, the
       junction densities those sources take at the operating point, its ac run and operating point

The model_check bench runs the model and the transistors at the same corner under a 20 mV, 100 MHz
carrier through 50 ohm on inp, and prints the magnitude of their difference over the transistor
figure. In the ``.ci/run`` run of revision e2df4df it gives 12.8, 15.9 and 14.9 % at tt, ss_cold
and ff_hot (16.2, 21.1 and 15.0 % on the schematic of revision 843d85f).
The transistor run starts from the operating point found at the rfi bench's tolerances and runs its
transient at reltol 1e-6 and vntol 1e-4, where its figure is converged to 0.9 % (``make
review-model-convergence``).

Sequencer
---------

The sequencer (rtl/ishex_seq.sv) has the channel's digital pins and drives el, sh, fs and tp of the
two sides. Every one of these controls and both state bits come from a flip-flop of their own, so
that no decode glitch can close S_fs for a moment between the test steps. flow/run.sh takes it
through the kit's stock OpenROAD flow (sky130hd) to a routed block, timed at the kit's slow (ss,
1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate on the 10 us clock.

.. list-table:: Stock flow and gate-level benches (``.ci/run``, revision e2df4df)
   :header-rows: 1

   * - Figure (flow bench)
     - Value
     - Limit
   * - Routing and DRC violations (route_violations)
     - 0
     - 0
   * - Worst setup slack over both corners, ns (setup_slack_ns)
     - 9994.6
     - at least 0
   * - Worst hold slack over both corners, ns (hold_slack_ns)
     - 0.090
     - at least 0
   * - Control ports not driven by their own flip-flop, synthesised and routed
     - 0 and 0
     - 0
   * - Sequencer bench failures on the synthesised and routed netlists
     - 0 and 0
     - 0
   * - Outputs unknown after reset on the synthesised and routed netlists
     - 0 and 0
     - 0

Layout
------

.. figure:: ishex_core_layout.png

   The core (OTA and CMFB) as drawn in Magic.

The core measures 41,700 um2. Its layout passes the kit's KLayout DRC deck and Magic's full rules
with no error, and LVS matches the schematic (``signoff run signoff/ishex_core.toml``).
