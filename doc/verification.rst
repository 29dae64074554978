Verification outside CI
=======================

CI judges the channel at three corners: tt, ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot
(ff, 1.98 V, 70 C, passives low). The runs described here complete that coverage outside CI. Each
block's benches run at the other crossings of the supply and temperature ranges, and the design
review's extra runs (DR-2, DR-5, DR-6, DR-7 and R3-4) are made. Every figure comes from
``signoff sim``. The core (OTA and CMFB) is simulated from its Magic extraction and the other cells
from their schematics, with junction areas and estimated wire loads, as in CI. The headroom bench
reads the core's devices by name, so it runs on the core's schematic (its LVS netlist). The
[spice] options are those of signoff/ishex.toml (gmin = 1e-16) unless a table says otherwise. The
tables hold runs of revision 7ac732e, which gave the vbp reference four times its fingers and
current and the vbnc diode 1.5 times its width, except "RFI over mismatch", which holds runs of
revision 37ef26e, before that change, and was not run again.

Running
-------

``make outside-ci`` runs every target below except review-rfi-band and then prints all the tables. Each target also runs
alone and prints its own table, and ``make outside-ci-summary`` prints the tables again from
build/crossings. ``JOBS`` sets the number of ngspice runs in parallel (2 by default), and every
ngspice run uses one thread. A missed row does not stop a target, because its verdict is printed
under the table. A run that gives no figure makes the target fail.

The runs use crossings/ishex_crossings.toml. It includes signoff/ishex.toml, so it has the same
benches, cells, [spice] options and rows, and signoff judges every row at the added corners. It adds
the corners below, the headroom bench, two copies of the rfi deck with the electrode dc moved, and
a row for each copy with the specification's 2 mV limit, four copies with the carrier at other
frequencies, and the model bench's converge mode.

.. list-table:: Added corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 70 C
     - low
   * - tt_cold
     - tt
     - 1.8 V
     - 0 C
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 70 C
     - typical
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low

On revision 7ac732e, crossings-blocks, review-thd and review-headroom were run one at a time with
``JOBS=6``, then crossings-rfi beside review-electrode, review-gmin and review-leak with ``JOBS=4``
each. review-rfi-mismatch was run on 37ef26e with ``JOBS=3``. CPU minutes are user and system time over all
processes, as each target writes them to build/crossings/cpu.

.. list-table:: Targets
   :header-rows: 1
   :widths: 18 50 10 10 12

   * - Target
     - What it runs
     - ngspice runs
     - CPU minutes
     - Outcome
   * - crossings-blocks
     - ac, noise, cmrr (30 samples), stab, startup, rps, thd and channel at the six added corners
     - 222
     - 19.5
     - rps_pump missed at tt_hot
   * - crossings-rfi
     - rfi at the six added corners
     - 6
     - 86.4
     - every row met
   * - review-thd
     - thd at ss_cold, nominal and 30 mismatch samples (DR-6)
     - 31
     - 12.5
     - every sample at least 11.5 mVpp
   * - review-gmin
     - ac at tt, ss_cold and ff_hot with gmin = 1e-16 and 1e-17 (DR-2)
     - 6
     - 0.3
     - f_hp_hz moves 1.40 % at ss_cold
   * - review-electrode
     - rfi with the electrode dc 0.3 V above and below vref_e, at tt, ss_cold and ff_hot (DR-7).
       ``ELECTRODE_CORNERS`` changes the corners.
     - 6
     - 81.9
     - every row met
   * - review-rfi-mismatch
     - rfi at tt, nominal and 10 mismatch samples
     - 11
     - 143
     - every row met
   * - review-leak
     - ac at ff_hot in three copies of the tree, with the junctions of the reset switch's x-side
       device (Mreset_x) at 0.5, 1 and 2 times their drawn size (R3-4)
     - 3
     - 0.4
     - every row met
   * - review-headroom
     - the headroom bench at the nine corners (DR-5)
     - 9
     - 0.1
     - no row, every device saturated

``crossings`` runs crossings-blocks and crossings-rfi. An rfi run holds two 40 us entries, the
carrier on inp and then on inn, and takes 12 to 13 CPU minutes.

Block benches at the crossings
------------------------------

Target crossings-blocks. The cmrr entry is the least and the greatest of 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - tt_cold
     - tt_hot
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - Gain, dB (ac)
     - 39.68
     - 39.64
     - 39.66
     - 39.68
     - 39.67
     - 39.66
   * - High-pass corner, Hz (ac)
     - 0.062
     - 0.384
     - 0.168
     - 0.170
     - 0.509
     - 0.041
   * - Low-pass corner, kHz (ac)
     - 75.8
     - 77.9
     - 81.6
     - 72.2
     - 65.2
     - 90.4
   * - Input common mode against VCM, mV (ac)
     - 8.4
     - -0.0
     - 2.8
     - 0.6
     - 6.5
     - -13.7
   * - Output common mode against VCM, mV (ac)
     - 8.6
     - -0.0
     - 2.6
     - 5.5
     - 23.4
     - -13.6
   * - Input noise, uVrms (noise)
     - 3.97
     - 4.75
     - 4.04
     - 4.64
     - 4.63
     - 4.06
   * - CMRR at 50 Hz, dB (cmrr)
     - 75.3 to 81.8
     - 72.9 to 79.6
     - 73.0 to 80.3
     - 75.3 to 79.9
     - 74.6 to 82.3
     - 74.0 to 78.2
   * - Differential phase margin, deg (stab)
     - 81.3
     - 78.0
     - 80.0
     - 79.7
     - 80.7
     - 80.6
   * - Common-mode phase margin, deg (stab)
     - 68.8
     - 57.3
     - 64.4
     - 62.9
     - 68.9
     - 57.2
   * - Open-loop gain, dB (stab)
     - 75.7
     - 74.3
     - 74.7
     - 75.5
     - 74.9
     - 75.2
   * - Start-up to settled, ms (startup)
     - 0.036
     - 0.695
     - 0.695
     - 0.695
     - 0.695
     - 0.025
   * - Pseudo-resistor pump, mV (rps)
     - -14.6
     - -12.1
     - 19.4
     - **-30.6**
     - -9.8
     - -14.9
   * - Input range at 1 % THD, mVpp (thd)
     - 15.9
     - 14.4
     - 13.6
     - 16.8
     - 16.1
     - 13.8
   * - Output common-mode peak, mV (thd)
     - 1.0
     - 10.1
     - 1.4
     - 0.9
     - 5.9
     - 1.2
   * - Gain through the sequencer, dB (channel)
     - 39.69
     - 39.64
     - 39.66
     - 39.68
     - 39.66
     - 39.66
   * - Test-mode gain error, % (channel)
     - 0.004
     - 0.056
     - 0.005
     - 0.002
     - 0.096
     - 0.000
   * - Power, uW (channel)
     - 87.1
     - 69.8
     - 78.2
     - 78.5
     - 88.3
     - 68.8

Every row holds at the six corners except rps_pump, which is missed at tt_hot. There the
pseudo-resistor string alone under 0.50 +- 0.25 V nulls its mean current 30.6 mV below VCM, against
the project's limit of 20 mV (design notes, "The pump over temperature"). Noise keeps the least
margin, 4.75 uVrms against 5 uVrms at ff_hot_1v62. The input common mode stays within 13.7 mV of
VCM. The power row binds at tt only and is printed for reference; at the two crossings with the
high supply it reaches 87.1 and 88.3 uW. The output common mode against VCM has no row. The crossing
ff/70 C/1.62 V that DR-5 names keeps 14.4 mVpp of input range. The open-loop gain is 74.3 to 75.7 dB
(1 to 1.3 dB less than before the vbnc diode was widened) against the review's 80 dB budget, and the
gain rows hold.

RFI at the crossings
--------------------

Target crossings-rfi. The shift is the worse of the two entries, and its parts are those of that
entry.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (rfi)
     - ss_cold_1v98
     - ff_hot_1v62
     - tt_cold
     - tt_hot
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - Shift, mV
     - 0.713
     - 0.697
     - 0.796
     - 0.687
     - 0.564
     - 0.753
   * - Carrier on inp, mV
     - 0.712
     - 0.697
     - 0.795
     - 0.686
     - 0.564
     - 0.752
   * - Carrier on inn, mV
     - 0.713
     - 0.697
     - 0.796
     - 0.687
     - 0.564
     - 0.753
   * - Pair, mV
     - 0.730
     - 0.713
     - 0.818
     - 0.698
     - 0.567
     - 0.909
   * - Electrode switch, mV
     - -0.018
     - -0.017
     - -0.024
     - -0.012
     - -0.003
     - -0.158
   * - Pseudo-resistor, mV
     - 0.0007
     - 0.0011
     - 0.0012
     - 0.0004
     - 0.0004
     - 0.0021

The rfi_shift row is met at the six corners, the worst being 0.796 mV at tt_cold against 2 mV. The
two entries agree within 0.003 mV at every corner. The electrode switch gives its largest part at
ss_cold_rc_low (-0.158 mV), where it offsets part of the pair's 0.909 mV.

Input range over mismatch at ss_cold
------------------------------------

Target review-thd, 30 mismatch samples with fixed seeds, extracted core, run on the design with the
larger vbp reference and the wider vbnc diode (design notes, "Output common mode over mismatch").

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (thd)
     - Nominal
     - Worst sample
     - Other end of the samples
     - Before the bias change
   * - Input range at 1 % THD, mVpp
     - 13.61
     - **11.52** (sample 17)
     - 16.36 (sample 13)
     - 8.47 to 16.22
   * - Output common-mode peak at 10 and 14 mVpp, mV
     - 1.18
     - 4.15 (sample 9)
     - 0.51
     - 0.90 to 5.92
   * - Input common mode against VCM, mV
     - -17.1
     - -56.3 (sample 9)
     - 44.6 (sample 13)
     - -65.5 to 104.2

Every sample meets the specification's input range of 10 mVpp; the worst keeps 1.5 mVpp. THD at
10 mVpp is at most 0.38 %. The range still follows the input common mode: the three samples whose
input node sits more than 50 mV below VCM give 11.5 to 12.3 mVpp, and every sample above VCM gives
at least 14.5 mVpp. The input common mode leaves the project's 20 mV window in 16 of the 30 samples
(11 below and 5 above). The input_range and input_cm rows are judged at the nominal point only, so
signoff shows neither spread.

Lower gmin
----------

Target review-gmin, ac bench. The make rule writes build/crossings/ishex_gmin.toml as a copy of
signoff/ishex.toml with gmin = 1e-17, because an including file cannot set [spice] options again and
the deck's own .option line overrides a .spiceinit line.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Gain change
     - High-pass corner change
     - Input common mode, mV, at 1e-16 and 1e-17
   * - tt
     - 0.000 %
     - +0.01 % (0.1647 to 0.1647 Hz)
     - 3.2 and 3.3
   * - ss_cold
     - 0.000 %
     - **+1.40 %** (0.02871 to 0.02911 Hz)
     - -17.1 and -18.0
   * - ff_hot
     - 0.000 %
     - 0.00 % (0.5866 to 0.5866 Hz)
     - 4.8 and 4.8

The gain does not move. The high-pass corner moves by 1.4 % at ss_cold, against the 1 % that DR-2
asks for, and the input common mode by 0.9 mV, so gmin does not set the input node. The gain,
hp_corner and input_cm rows are met at both values. A one-off rfi run at ss_cold with the whole
configuration at gmin = 1e-17 (schematic core) converged and gave 0.524 mV against 0.525 mV at
1e-16, so the configuration could move to 1e-17 with this check at 1e-18.

That step was run with the ac bench alone (signoff sim on two copies of signoff/ishex.toml with gmin
= 1e-17 and 1e-18, extracted core, revision d82cd61, not kept as a make target). The gain did not
move. The high-pass corner moved by 0.01 % at tt, 0.00 % at ff_hot and **-2.65 %** at ss_cold
(0.02911 to 0.02834 Hz), and the input common mode at ss_cold by 2.0 mV (-18.0 and -15.9 mV). The
change at ss_cold grows as gmin falls, so it is not gmin shunting the pseudo-resistor, whose
conductance there is about 4e-14 S. The configuration stays at 1e-16.

With the pseudo-resistor gates precharged at each entry, the degenerated OTA and the final reset
switch (revision 843d85f, make review-gmin) the gain does not move, the high-pass corner moves by
-0.04 % at tt, +1.60 % at ss_cold (0.03779 to 0.0384 Hz) and 0.00 % at ff_hot, and the input common
mode by at most 0.73 mV. The precharge sets the gates at each entry, but in the operating point of
normal operation the gate and its leak chain are still held only by the L = 16 um diodes, which the
gate's bootstrap at the high-pass corner needs, so the ss_cold figure stays over the 1 % of DR-2.

RFI with the electrode dc at the ends of its range
--------------------------------------------------

Target review-electrode. The rfi deck is copied to build/crossings/decks with its electrode source
at vdd/2 + 0.3 V (high) and vdd/2 - 0.3 V (low), while vref_e stays at vdd/2. The make rule fails if
the deck no longer holds exactly one such source. The shift is the worse of the two entries, and
its parts are those of that entry.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (rfi)
     - tt
     - ss_cold
     - ff_hot
   * - High: shift, mV
     - 0.758
     - 0.786
     - 0.696
   * - High: pair, mV
     - 0.727
     - 0.710
     - 0.692
   * - High: electrode switch, mV
     - 0.030
     - 0.076
     - 0.003
   * - High: pseudo-resistor, mV
     - 0.0010
     - 0.0007
     - 0.0011
   * - Low: shift, mV
     - 0.723
     - 0.737
     - 0.640
   * - Low: pair, mV
     - 0.731
     - 0.761
     - 0.640
   * - Low: electrode switch, mV
     - -0.009
     - -0.024
     - -0.002
   * - Low: pseudo-resistor, mV
     - 0.0010
     - 0.0008
     - 0.0011

Both rows are met at the three corners, the worst being 0.786 mV (high, ss_cold) against 2 mV. The
electrode switch gives at most 0.076 mV, with the electrode 0.3 V above vref_e at ss_cold.

RFI over mismatch
-----------------

Target review-rfi-mismatch, nominal and 10 mismatch samples at tt with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least to greatest of 10 samples
   * - shift_mv
     - 0.766
     - 0.756 to 0.778
   * - pair_mv
     - 0.783
     - -0.794 to 0.793
   * - switch_mv
     - -0.018
     - -0.019 to 0.020
   * - rps_mv
     - 0.0010
     - -0.0015 to 0.0015
   * - xcm_mv
     - 3.2
     - -34.6 to 67.2

The shift stays within 2 % of the nominal over the samples. The input common mode spreads as in
review-thd, for the reason given under it.

Junction leakage of the reset switch
------------------------------------

Target review-leak, ac bench at ff_hot. The reset switch's x-side device (Mreset_x) has its body on
the switch's middle node, which is held at VCM while the switch is open. Each case runs in its own
copy of the tree under build/crossings/copies. crossings/scale_junction.py writes a patch that
scales the junction areas of Mreset_x in xschem/ishex_insw.sch, and their perimeters less the gate
edge, by 0.5, 1 or 2. The patch is applied to the copy, and the copy is built with ``make all``
before the run. The case at 1 gives the figures of the tree as it stands.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure at ff_hot (ac)
     - Junctions halved
     - As drawn
     - Doubled
   * - Input common mode against VCM, mV
     - 7.9
     - 4.8
     - 2.6
   * - Gain, dB
     - 39.66
     - 39.66
     - 39.66
   * - High-pass corner, Hz
     - 0.586
     - 0.587
     - 0.587

The input_cm row is met in all three cases. A factor of 4 in junction size moves the input node by
5.3 mV. These runs hold the switch as an NMOS with its body on the middle node. It is now a
pfet_01v8_lvt with its n-well there, whose junction has about a sixth of the conductance, and
the input common mode at ff_hot is 12.1 mV (design notes, "Junction noise of the reset switch").
crossings/scale_junction.py still writes its patch for the PMOS, but the target was not run again.

Noise that .noise leaves out
----------------------------

The noise bench adds the junction shot noise and the pseudo-resistors' channel noise that .noise
omits (design notes, "Noise that .noise leaves out"). tests/test_noise.py runs the method in
ngspice on bare devices at ff and 70 C, with gmin = 1e-16. Each case holds the device's terminals
with voltage sources and reads the noise current at 1 kHz through the drain's source. The expected
density comes from the operating point that the same run prints, and the test compares it with the
density the added sources make (the total less what .noise gives alone).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Case
     - Expected, A^2/Hz
     - Added sources
     - .noise alone
   * - nfet_01v8, W = 0.42 um, drain and source junctions at zero bias
     - 4kT (g_bd + g_bs) = 7.05e-32
     - 7.05e-32
     - 3.8e-35
   * - the same at 0.5 V reverse bias
     - 2q \|I_bd + I_bs\| = 4.56e-32
     - 4.56e-32
     - 3.8e-35
   * - pfet_01v8_lvt, W = 0.42 um, L = 2 um, body on the drain, Vds = 0, Vgs = +0.3 V
     - 4kT (g_ds + g_bs) = 1.416e-31
     - 1.415e-31
     - 9.0e-34

The test asks for agreement within 2 %. It also asks that .noise alone stay below 1e-3 of the
junctions' density and below 5 % of the string device's, which records the gap itself. Two more
tests check the netlists. One fails when benches/noise_sources.spice differs from what
``python3 -m ishex.noise`` writes from them. The other fails when a junction of a device on xp, xn,
xpq, xnq, a string node or the reset switch's middle node has no source, and a device added on xp in
a copy of the frame gets one.

Well junctions that no netlist carries
--------------------------------------

Each string PMOS sits in an n-well tied to its body node, so every well-to-substrate junction is
reverse biased by about VCM and sits on a string node. No netlist carries these junctions, so their
noise is estimated by hand. The wells are XM1A's on xpq (xnq), two on each of n1, n2 and n3, and
the others on the OTA output, vgrps, kc and gb. The reset switch's n-well sits on its middle node,
which Mreset_mid holds at VCM, so that junction adds no noise at the input. The former NMOS's
p-well over deep n-well also sat on the middle node.

The estimate takes a minimum n-well around one device and its butted tap. The p+ diffusion is 0.42
by 2.58 um and the tap 0.42 um long, the n-well encloses p+ diffusion by 0.18 um and is at least
0.84 um wide, which gives 2.8 um^2 and 8.4 um of perimeter. The kit's n-well diode model
(sky130_fd_pr__model__parasitic__diode_ps2nw, from the kit's ngspice parasitics) gives at 0.55 V
reverse 17 fA at ff and 70 C, 0.03 fA at tt and 27 C, and under 0.001 fA at ss and 0 C. The shot
noise at ff_hot is 2qI = 5.6e-33 A^2/Hz for each well. The transfer to the input comes from the
bench's own sources at ff_hot (run a-pres-noise-ff_hot). A current at the input node gives 1.46e20
V^2 of input noise power per A^2/Hz of density, and a current between two string nodes gives 2.1e18
to 3.8e18.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Wells at ff_hot
     - Density, A^2/Hz
     - Both sides, uVrms
   * - XM1A on xpq and xnq
     - 5.6e-33 each
     - 1.3
   * - two on each of n1, n2, n3
     - 1.1e-32 each node
     - 0.4
   * - kc, gb, vgrps, OTA output
     - 5.6e-33 each
     - under 0.01

The wells would add about 1.3 uVrms in quadrature at ff_hot and take the bench's 5.32 uVrms to about
5.5 uVrms. At tt and ss_cold they add under 0.05 uVrms. Their dc part matters too. The 17 fA that
each xpq well draws at ff_hot reaches the input node through the filter resistor, where the string
and the reset junction hold it with about 0.85 pS, so the input common mode at ff_hot would move
about -20 mV, from 12.1 mV to about -8 mV. The well diode model is one of the kit's older parasitic
models, not part of its corner set, so these figures are estimates of their order only.

The degenerated sinks of the 80 dB OTA took that margin away (worst sample 6.28 mVpp), and the
CMFB's degeneration was halved to narrow the output common mode over mismatch (design notes,
"Input range over mismatch with the degenerated sinks"). On that design (revision 1c53dc6, thd over
30 samples at ss_cold, extracted core, run d-final-thd) the worst sample gives **10.47 mVpp**
(sample 21) against 12.83 mVpp at the nominal point, and the input common mode spans -41 to +25 mV.
The followers at L = 4 um and the two-finger reset switch came after that run, and review-thd was
not run again on them.

OTA headroom at the output peaks
--------------------------------

Target review-headroom, core schematic. benches/headroom.sp closes the bias block, the core and the
followers with their 2 pF loads in a dc loop. A source between each output and its input stands in
for the charge on Cf, so the OTA's own loop holds each output 0.25 V above or below its operating
point, as a 10 mVpp input does. Each entry is the smallest over both devices of the pair and both
peaks. The margin is Vds minus the model's Vdsat, and U_T is kT/q at the corner's temperature.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Device (headroom)
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_1v98
     - ff_hot_1v62
     - tt_cold
     - tt_hot
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - Sink MS1, MS2: margin, mV
     - 91
     - 95
     - 87
     - 99
     - 84
     - 90
     - 93
     - 87
     - 95
   * - Sink: Vds, U_T
     - 5.5
     - 6.0
     - 4.9
     - 6.1
     - 4.8
     - 5.8
     - 5.1
     - 4.9
     - 6.0
   * - Cascode MC1, MC2: margin, mV
     - 95
     - 75
     - 120
     - 109
     - 92
     - 71
     - 131
     - 124
     - 78
   * - Cascode: Vds, U_T
     - 5.6
     - 5.2
     - 6.0
     - 6.6
     - 5.1
     - 5.0
     - 6.4
     - 6.1
     - 5.3
   * - Load ML1, ML2: margin, mV
     - 125
     - 114
     - 139
     - 126
     - 128
     - 116
     - 138
     - 139
     - 114
   * - Load: Vds, U_T
     - 10.7
     - 10.9
     - 10.2
     - 11.5
     - 9.8
     - 11.0
     - 10.2
     - 10.2
     - 10.9
   * - Load cascode MLC1, MLC2: margin, mV
     - 638
     - 507
     - 747
     - 815
     - 432
     - 694
     - 552
     - 744
     - 504
   * - Load cascode: Vds, U_T
     - 28.5
     - 25.5
     - 28.9
     - 38.6
     - 18.2
     - 33.4
     - 22.3
     - 28.8
     - 25.4

Every device stays above its Vdsat at both peaks and all nine corners. The tightest is the NMOS
cascode at 0 C and 1.62 or 1.8 V (71 to 78 mV, 5.0 to 5.3 U_T; 52 to 61 mV before the vbnc diode was
widened, see the design notes under "Output common mode over mismatch"). At 70 C the sink and its
cascode on the side of the low peak together keep 9.8 to 11.5 U_T, against the 8 U_T that DR-5 asks
for.

Headroom of the 80 dB OTA and its followers
-------------------------------------------

Target review-headroom on revision 843d85f (core schematic), which also prints the tail source, the
tail cascode and the followers, and repeats the run over 30 mismatch samples at ss_cold. The table
gives the smallest margin (Vds minus Vdsat) over both devices and both output peaks.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Margin, mV (headroom)
     - tt
     - ss_cold
     - ff_hot
     - Worst of the nine corners
     - ss_cold, 30 samples
   * - Sinks MS1, MS2
     - 95
     - 88
     - 104
     - 88 (ff_hot_rc_high)
     - 80 to 99
   * - NMOS cascodes MC1, MC2
     - 51
     - 46
     - 56
     - 40 (ff_hot_1v62)
     - **1.7** to 84
   * - PMOS loads ML1, ML2
     - 124
     - 113
     - 135
     - 112 (ss_cold_rc_low)
     - 102 to 124
   * - Tail source MT
     - 218
     - 193
     - 250
     - 193 (ss_cold)
     - 185 to 199
   * - Tail cascode MTC
     - 354
     - 92
     - 623
     - 92 (ss_cold)
     - 42 to 131
   * - Follower input devices MF
     - 705
     - 829
     - 556
     - 532 (ff_hot_1v62)
     - 786 to 877
   * - Follower current sources MS
     - 436
     - 147
     - 743
     - 147 (ss_cold)
     - 93 to 188

Every device keeps its saturation at every corner and in every sample. The NMOS cascode carries the
mismatch spread of the output common mode and comes within 1.7 mV of the edge of saturation in the
worst sample at the low peak, which is the sample that sets the worst input range above.

RFI against carrier frequency
-----------------------------

Target review-rfi-band, rfi bench at tt with the carrier at 10, 30, 300 and 1000 MHz in copies of
the deck (build/crossings/decks/rfi_band_*.sp, each with 40 time steps a carrier period and whole
periods in every window), beside the deck itself at 100 MHz. No row binds these runs, and
``make outside-ci`` leaves the target out, because the 1000 MHz run alone costs about 140 CPU
minutes. Each figure is the worse of the two entries, signed as the post step prints it. The runs
were made on the working tree of revision bcd107e, whose netlists are those of 39baea4, with the
extracted core. The 1000 MHz point comes from a run of its deck alone (signoff sim crossings/ishex_crossings.toml rfi_band_1000 --corner tt, about 130 CPU minutes), because the target's own run of it was stopped before its end.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Carrier
     - shift_mv
     - pair_mv
     - switch_mv
     - rps_mv
   * - 10 MHz
     - 0.694
     - -0.627
     - -0.0005
     - -0.067
   * - 30 MHz
     - 0.803
     - -0.793
     - 0.0008
     - -0.011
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

The two entries agree within 0.6 % at every frequency, and the means over 25 to 30 us and 30 to
40 us agree within 0.5 uV, so the shift has settled. The pseudo-resistor's part grows towards the
8 MHz corner of the RC ahead of each string, and the electrode switch takes a growing share off the
pair's part above 100 MHz.

Convergence of the model check
------------------------------

Target review-model-convergence, model bench in its converge mode at tt (extracted core). It runs
the model check's transistor deck under the 20 mV, 100 MHz carrier on inp three times, each from the
operating point found at the rfi bench's tolerances: with the transient at those tolerances, at the
check's own (reltol 1e-6, vntol 1e-4, abstol 1e-11), and ten times tighter again with a 0.1 ns step.

.. list-table:: Transistor shift under 20 mV at 100 MHz, tt, revision 0e0084d
   :header-rows: 1
   :stub-columns: 1

   * - Transient tolerances
     - Channel, mV
     - Shift, mV
     - Against the tightest
   * - rfi bench (reltol 1e-5, vntol 1e-3, abstol 1e-10, 0.25 ns)
     - -0.05561
     - 0.05567
     - +17.9 %
   * - model check (reltol 1e-6, vntol 1e-4, abstol 1e-11, 0.25 ns)
     - -0.04671
     - 0.04677
     - -0.94 %
   * - tightest (reltol 1e-7, vntol 1e-5, abstol 1e-12, 0.1 ns)
     - -0.04715
     - 0.04721
     -

At the rfi bench's tolerances the small shift under the check carrier is 18 % high, which would
have read as agreement with the model (0.0537 mV at tt). The check's own tolerances are within 1 %
of the tightest run, so model_check compares the model with a converged figure. The design notes
("The model check's carrier is too small for the rfi tolerances") record the trials between.

Convergence of the rfi bench
----------------------------

Target review-rfi-convergence runs the rfi bench at its own tolerances (reltol 1e-5, vntol 1e-3,
abstol 1e-10) and a copy of it with each tolerance ten times tighter, at the three corners of the
rows, on the extracted core with the time step unchanged (revision 424f644, whose circuit is that of
revision 8aee7e1; 165 CPU minutes).

.. list-table:: rfi shift under 80 mV at 100 MHz against ten times tighter tolerances
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Own tolerances, mV
     - Ten times tighter, mV
     - Own against tighter
   * - tt
     - 0.766
     - 0.751
     - +2.1 %
   * - ss_cold
     - 0.636
     - 0.677
     - -6.1 %
   * - ff_hot
     - 0.675
     - 0.704
     - -4.1 %

The pair's part moves alike (0.795 against 0.836 mV at ss_cold) and the switch and pseudo-resistor
parts by under 1 %. The bench is within 6.1 % of the tighter run at every corner, against a row
figure at a third of its 2 mV limit, so the row's verdict does not depend on the tolerances, and the
bench keeps its own.

Open results
------------

- rps_pump is missed at tt_hot: -35.8 mV against +-20 mV with the gate precharge, and +18.7 mV at
  tt_cold; the attempts are recorded in the design notes.
- The run at ten times lower gmin (review-gmin) moves the high-pass corner by 1.60 % at ss_cold,
  against the 1 % of DR-2.
- The start-up row is missed at every corner, because vgrps settles in milliseconds (design notes,
  "Start-up of the pseudo-resistor gate bias").
- The n-wells on the strings' floating nodes are in no netlist, and their estimated leakage moves
  the pump by over 100 mV with one of the kit's diode models (design notes, "Well junctions on the
  string's floating nodes").
