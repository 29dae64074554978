Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. Every
figure comes from a schematic simulation, at the corner named, with the run named.

The pseudo-resistor replica
---------------------------

A diode-connected replica cannot set the pseudo-resistor. One pfet_01v8_lvt finger (W = 0.42 um,
L = 2 um) already carries about 1 pA at zero gate-source voltage at tt and 220 pA at ff_hot, while
the 1e12 to 2e13 ohm window needs about 50 fA, so the gate must sit 0.11 V (tt) to 0.37 V (ff_hot)
above the source. A trial with pfet_01v8 fingers (L = 4 um) and a diode replica reached 3.4e12 ohm
at tt, but the operating point failed at ss_cold with the string hanging straight on a replica node
fed by 10 pA. The replica now sits in a loop: its drain current is mirrored back to vgrps and
compared there with a scaled copy of iref, with a 200 fF MIM as the dominant pole. The scratch runs
gave 5.0e12 ohm (tt), 1.3e13 ohm (ss_cold) and 2.3e12 ohm (ff_hot).

The output swing does not divide over the four elements
-------------------------------------------------------

The plan splits the 0.25 V output peak over four elements, about 63 mV each. An ac run of the
string alone at tt put 91 % of the output swing across the output-side device and under 0.3 % on
the next node. At 1 kHz the 5 fF node loads (about 30 Gohm) are far below the channel resistances
(about 5e11 ohm each), so the division is resistive only below about 0.1 Hz. With every gate on
vgrps that device conducts far more on one half-wave than the other, and the rps bench (the string
alone at 0.50 +- 0.25 V, 1 kHz) measured 855 fA of mean current at VCM, enough to pump the input
node by hundreds of millivolts.

The gate of the output-side device now rides on about 0.41 of the output through two MIMs (c4t,
200 fF, to the output; c4b, 278 fF, to vss), so it conducts alike in both half-waves. Its dc comes
from vgrps through two back-to-back diode-connected pairs of long pfet_01v8_lvt, about 1e12 ohm at
zero bias. The attempts, all in the rps bench:

- each gate bootstrapped to its own element's midpoint through 200 fF: the midpoints hardly move at
  1 kHz, and the gate nodes settle over minutes, far beyond any run; dropped;
- output-side gate and well on the divider (0.49 of the output): +84 mV at tt;
- the same on the input-side device as well: its well junction leaked into the input node
  (22 fA at ff_hot) and the pump grew; dropped;
- output-side gate alone on the divider, well on its outer terminal: -28.6 mV at tt at 0.49, +3.7 mV
  at tt, +157 mV at ss_cold and -17.7 mV at ff_hot at 0.41, with a standard-threshold leak pair;
- the standard-threshold leak pair left the divider node near 1e17 ohm at ss_cold, where the channel's
  operating point failed; long low-threshold pairs fixed it, and two of them in series gave
  +13.0 mV (tt), -14.7 mV (ss_cold) and -11.9 mV (ff_hot).

The pump over temperature
-------------------------

The rps bench at the crossings (`make crossings-blocks`) nulls the string's mean current 31.0 mV below
VCM at tt_hot, against the project's 20 mV, and 19.1 mV above it at tt_cold: a 50 mV swing over
temperature at one process corner. The recorded attempts, each at tt_hot, tt_cold, ss_cold and ff_hot
(rps bench, schematic, one-off copies outside the repository; the kept design gives -30.6, +19.4,
-14.6 and -11.6 mV there):

1. the divider's lower MIM c4b from 11.8 to 12.4 um (output share 0.42 to 0.39): -23.8, +31.5, -5.0
   and +5.5 mV;
2. c4b to 11.2 um (share 0.44): -42.3, +6.6, -22.6 and -26.6 mV;
3. the four leak diodes from L = 16 to 20 um (L = 32 um has no model bin): -31.2, +17.2, -14.6 and
   +0.9 mV.

The divider moves every corner the same way and leaves the 50 mV between tt_hot and tt_cold, so no
share holds both within 20 mV, and the leak path is not the cause. The pump is not mended; it stays
in the pending list. At the pump's worst the input node sits 31 mV below VCM only while the output
swings its full 0.5 Vpp, and the input range at tt_hot is 16.3 mVpp (crossings-blocks).

The pseudo-resistor gate's dc path
----------------------------------

The gate of the output-side device (gb) and the nodes of its leak chain (kb, kc, kd) are held only
by the four L = 16 um diodes, about 1.1e12 ohm each at tt and 3.6e13 ohm at ss_cold. After power-up
gb took seconds to reach vgrps. Each string now has minimum nfet_01v8 switches from vg to gb, kb, kc
and kd, driven by the channel's fs pin, so the gate and the chain start from vg at power-up and at
every entry. On opening, gb sits within 2 mV of vg and the chain nodes about 5 mV below it (a string
alone at VCM, tt and ss_cold, scratch decks).

The first switches had their p-well on vg. Under the rps bench's swing gb moves 205 mVpp against vg,
so the switch's drain junction conducted on one half-wave only and lifted gb's mean by about 10 mV:
the pump went from -30.6 to -44.6 mV at tt_hot and from +19.4 to +22.6 mV at tt_cold
(build/runs/b-rps-pre). gb now has a second switch whose p-well sits on gb, so the two junctions are
back to back and leak alike in both half-waves. The same pair on the chain nodes left the ac bench's
operating point without a solution at ss_cold with gmin = 1e-17 (source stepping failed, and the run
went on to report 39.67 dB as -9.7 dB), so the chain nodes, whose swing is smaller, keep one switch
each with its p-well on vg.

The switches act in time, not in an operating point. With fs open the operating point of normal
operation still leaves gb and the chain to the solver, so the ac bench's high-pass corner at ss_cold
still moves with gmin (see "Lower gmin" in the verification record and the figures below).
Tightening reltol to 1e-4 or below made that operating point fail altogether at ss_cold.

The pump with the precharge, rps bench at tt_hot and tt_cold (scratch decks except where a run is
named):

- gate pair and a pair on every chain node: -33.5 and +23.6 mV (build/runs/b-rps-pair);
- gate pair alone, no chain switches: -34.9 mV at tt_hot;
- gate pair, chain nodes on one switch each (kept): -35.8 and +18.7 mV (build/runs/b-rps-c3);
- gb on one switch with its p-well on gb, W = 0.42 um, chain pairs: -24.0 and +19.1 mV;
- the same with W = 2 um: -15.6 and +8.8 mV;
- that W = 2 um switch alone on gb, chain nodes on one switch each: -16.6 and +7.1 mV, and the ac
  bench's high-pass corner at ss_cold moves by +1.15 % from gmin = 1e-16 to 1e-17. The other corners
  give +13.8 (tt), -17.4 (ss_cold), -5.5 (ff_hot), -17.2 (ss_cold_1v98), -6.2 (ff_hot_1v62), -4.1
  (ff_hot_rc_high) and -17.1 mV (ss_cold_rc_low).

With the kept switches the other crossings give -14.6 (ss_cold_1v98), -12.4 (ff_hot_1v62), -10.8
(ff_hot_rc_high) and -15.1 mV (ss_cold_rc_low) (build/runs/b-rps-c3-rest), and the main corners
+12.9 (tt), -15.0 (ss_cold) and -11.9 mV (ff_hot) (build/runs/b-rps-c3-main).

The last three attempts pull the gate down through a junction on gb that conducts on its high
half-waves, and the wider ones hold both ends of the temperature range within 20 mV. That balance
rests on the
kit's junction model against the channel's subthreshold current, the trade that was given up for the
reset switch (see "S_fs junction leakage"), so it was not kept. At tt_cold the bench's two readings
still differ (+24.0 mV at 1.4 to 1.6 s and +18.7 mV at 1.8 to 2 s with the kept switches), because
the chain settles over seconds there.

Well junctions on the string's floating nodes
---------------------------------------------

The kit's transistor models carry no well-to-substrate junction, so no run shows the leak of the
n-wells that sit on floating nodes: the inner elements' wells on n1 to n3, the leak diodes' wells on
kc and the gate-side diode's well on gb. In scratch rps runs at tt_hot with these wells estimated
by the deep n-well diode model (as the OTA's tail well is), 25 um2 on gb, 50 um2 on kc and 9 um2 on
each of n1 to n3, the pump went from -35.8 mV to +110 mV, with +107 mV at tt_cold. The wells on gb
and kc alone gave +127 mV, with gb 139 mV below vgrps and vgrps itself pulled from 0.837 to 0.706 V
by the seven strings' leak current; the wells on n1 to n3 alone left every copy carrying current one
way (null below -100 mV). That model leaks 0.27 fA, 20 fA and 6.5 pA from 25 um2 at 0.6 V at 0, 27
and 70 C. The p-well of the gate-side precharge switch, over deep n-well on the supply, adds about
26 fA into gb at 70 C by the same kind of estimate. None of this is in the channel's figures.

Start-up with a signal
----------------------

The startup bench used to apply no signal and read each waveform against its own last sample, so a
channel held in its shorted state passed, and its 0.695 ms at tt was the closing transient of the
electrode switch. It now drives a 1 mV peak, 20 kHz differential tone from power-up and times the
state pin's entry into normal operation, the tone's phasor on the output within 1 % of its final
value, and the common modes, vcm, vgrps and both pseudo-resistor gates within 10 mV of theirs. The
tone crosses zero at the clock edge that opens fs, because a tone caught at its peak leaves the output
an offset of up to 50 mV per side, and the gate 0.41 of it, for the length of the high-pass.

The final bias values come from a copy of the bias block on a steady supply, read at the run's
operating point. An op command ahead of the transient is no way to get them: d_cosim runs its
simulation once per session, and the transient after it then reports mismatched port counts.

The channel misses the 1 ms (build/runs/b-startup-c3, tt and ss_cold). The state pin reads normal at
0.855 ms and the tone is at its final gain from 0.907 ms, but vgrps settles within 10 mV of its
operating point only at 3.8 ms (tt) and 5.9 ms (ss_cold), and each gate is precharged at the entry to
the vgrps of that moment, then held 90 mV (tt) and 104 mV (ss_cold) below the final value to the end
of the 8 ms run. At ff_hot (build/runs/b-startup-c3-ff) vgrps is still 13.7 mV short at 8 ms, and the
gates, which the faster leak chain drags along, 24.7 mV. The replica loop that sets vgrps runs on a few picoamperes into the gate of its
96-finger replica and the 200 fF MIM. In a scratch run of the bias block alone at tt, vgrps was 36 mV
short at 0.85 ms; with the MIM shrunk to 8 fF it was 13 mV short, and at ss_cold it then overshot to
0.52 V against 0.47 V and was still 11 mV off at 4 ms. The bias block is not changed here.

The input-side device rectifies the carrier
-------------------------------------------

At 100 MHz the input-side device of the string takes the whole carrier of the input node, because
its inner node is held by its wire load. Run alone with 77 mV at tt, its inner node charged 84 mV
above the input node within 300 us, at default tolerances, which later proved too loose for such a
run. That dc reaches the output over Rps Cf, long after the rfi run ends. Bootstrapping that device
too cut the charge to 16 mV but put a well junction on the input node (see above), so it was not
kept. The quasi-static reading and the carrier filter that replaced this are described under "The
pseudo-resistor's rectified carrier".

Output common mode at the signal peaks
--------------------------------------

At 10 mVpp the output common mode dropped about 115 mV at every output peak (thd, tt). The CMFB pairs
were degenerated by triode PMOS devices, whose resistance roughly doubled on the low-output side as
their channels neared cut-off, so the two pairs became unequal and the loop pulled the common mode
down. They are now degenerated by 800 kohm res_high_po resistors. The longer loads and cmc diode
that followed for noise put about 3.5 pF on cmc and left the common-mode loop with 5 to 14 degrees of
margin; 1.3 pF MIMs on the outputs brought it back above 54 degrees.

Output common-mode offset over the corners
------------------------------------------

The degenerated CMFB has a loop transconductance of about 10 uA/V, so every 0.1 uA of imbalance
between the loads and the sinks moves the output common mode about 10 mV. The first cut sat 235 mV
off, from the narrow-width threshold shift between 5 um and 10 um pfet_01v8 fingers and from mirror
drain voltages. One finger width for every PMOS unit, cascoded references, the sense diode and its
mirror at L = 8 um and a 1 % wider cmc diode brought it to -10 mV (ss_cold) to +13 mV (ff_hot).

Flicker noise of the loads
--------------------------

The input noise was 5.6 uVrms at tt, 30 % of the power from each PMOS load (pfet_01v8, W = 30 um,
L = 2 um), almost all flicker. At equal W/L the current noise of a load in strong inversion falls with
1/L squared, so the loads went to L = 8 um (1.2 uVrms each); the noise is now 3.6 to 4.3 uVrms.

VCM reference
-------------

A single gate-source voltage or an I R product spread about +-45 mV over the corners and fell at
ff_hot, where the sinks need it high. VCM is now the difference of a strong-inversion and a
weak-inversion NMOS, which cancels the threshold. It measures 0.53 to 0.56 V, above the planned
0.50 V.

Bias start-up
-------------

Cascoding the vbp reference with vbnc while the vbnc branch was fed from vbp could leave the bias
dead. The vbnc diode is fed from a copy of the vbpc diode, which is always on through vbn.

S_fs junction leakage
---------------------

A minimum NMOS at the input node leaked 71 fA at ff_hot through its drain junction, over 0.28 V across
Rps. The first fix widened it to W = 1 um and added a minimum pfet_01v8 on the input node whose
junctions fed back the same current. That balance rests on the NMOS and PMOS junction models
tracking each other, and halving or doubling the compensating junction moved the input common mode at
ff_hot to -357 mV and +89 mV (`make review-leak`, extracted core).

The x-side switch now has its body on the switch's middle node, which an NMOS driven from a third
inverter stage holds at VCM while the switch is open. Its junctions see only the few millivolts
between the input node and VCM, so the compensating device is gone and the switch is back to minimum
width. On silicon the body is an isolated p-well over deep n-well. Halving and doubling the switch's
junctions now gives 7.9 mV and 2.6 mV against 4.8 mV as drawn (same target, ff_hot, after the bias
change described under "Output common mode over mismatch"; 6.2, 2.0 and 3.7 mV before it).

At 70 C that zero-biased junction is a conductance of about 1.3e-12 S to VCM, three times the
pseudo-resistor's, so the input node sits close to VCM at hot corners whatever the output common mode
does. Its thermal noise, 4kTG, would add about 1.8 uVrms to the input noise at ff_hot by hand
estimate (current noise integrated through Cin from 0.5 Hz). BSIM4 junctions make no noise in ngspice,
so the noise bench could not show it. The reverse-biased junctions of the first fix had shot noise of the
same order, equally unsimulated. The noise bench now adds that noise, and the switch has become a
PMOS (see "Noise that .noise leaves out" and "Junction noise of the reset switch" below).

Core sinks and the cmc diode after drawing
------------------------------------------

The drawn sinks use 16 um fingers, because a 32 um finger puts its middle more than 15 um from the
substrate taps (LU.2). LVS merges the fingers, so the first extraction passed it, but the narrower
fingers sit in another model bin and carry a little more current. The output common mode rose by
10 mV at every corner and the input common mode reached 23.1 mV at ff_hot (ac, extracted). The
schematic now gives the sinks the drawn finger count (nf = 36), and the cmc diode is 3 % wide instead
of 1 %, which brought the input common mode back to -9.8 to +13.1 mV on the extraction (-12.8 to
+3.7 mV with the reset switch of the section above).

VCM and the headroom at the output extremes
-------------------------------------------

VCM stays at 0.53 to 0.56 V. The headroom bench (`make review-headroom`, schematic core) holds the
outputs at -0.25 V and +0.25 V around the operating point. Every sink, cascode and load stays above
its Vdsat at both extremes at all nine corners. The tightest is the NMOS cascode at 0 C and 1.62 or
1.8 V, with 52 to 61 mV (4.2 to 4.6 U_T) above Vdsat. At 70 C the sink and cascode together keep 9.7 to
11.5 U_T against the 8 U_T that the plan asks for. After the vbnc diode was widened (next section)
the same run gives the cascode 71 to 78 mV (5.0 to 5.3 U_T) at those corners, and 9.8 to 11.5 U_T
for the sink and cascode at 70 C.

Output common mode over mismatch
--------------------------------

The 30-sample thd run at ss_cold (`make review-thd`, extracted core) put the input range of its worst
sample at 8.47 mVpp. Over the same samples the output common mode spread by about +-70 mV, and the
input common mode followed it through Rps. Samples whose input node sat more than 50 mV below VCM
lost range, because the sink and its cascode run out of headroom at the output's low peak.

Trials on the schematic, each read over eight mismatch samples of the ac bench at ss_cold, narrowed
the cause down:

- A current of 100 nA into each output moves the output common mode by 18.7 mV, so the loop
  transconductance is 10.7 uA/V. For a degenerated pair it is close to the load current over the
  pair's linear range (3.3 uA over about 0.3 V), whatever the pair's own current and degeneration.
  Quadrupling the CMFB tails with a quarter of the degeneration, or tripling the mirror into the cmc
  diode with a three times wider diode, left both that figure and the spread unchanged.
- At the operating point (ss_cold) the vbp reference MP1 carried 1.1 uA at gm/Id = 17 and set the
  tail (13.4 uA) and, through the CMFB tails, the loads (3.3 uA each). An error of 1 % in MP1
  unbalances each sink by about 0.1 uA against the load and half the tail, which is 19 mV of output
  common mode. At L = 8 um the spread fell from about +-80 mV to +-29 mV, but the common mode moved
  by 250 mV, because MP1 then no longer has the tail source's length.

The recorded attempts on the input range of the worst sample (thd at ss_cold, 30 samples, schematic
core, one-off runs outside the repository):

1. MP1 with eight 5 um fingers instead of two, at 4.5 uA, with its NMOS feed MN1 and both cascodes
   scaled alike, so that it keeps the tail's length and current density. The ac spread over eight
   samples fell from 56 mV rms to 32 mV rms, the nominal common mode moved by -4.3 mV, and the worst
   of 30 samples rose from 8.47 to 9.92 mVpp (sample 13, input node 67 mV below VCM). Power rises by
   about 6 uW.
2. With that, the vbnc diode MN3 widened so that the NMOS cascode takes more of the headroom at the
   output's low peak. At 4 times its width the worst sample gave 12.43 mVpp, but the sinks then sat
   near the edge of saturation at rest and the gain at ss_cold fell from 39.70 to 39.39 dB, below the
   gain row; 2 and 1.5 times gave 39.64 and 39.68 dB.
3. 1.5 times (W = 0.9 um): 11.04 mVpp at the worst of 30 samples (sample 13), 13.81 mVpp nominal, gain
   39.68 dB at ss_cold and 39.67 dB at ff_hot on the schematic. This is kept. The sinks' lower Vds
   costs 1 to 1.3 dB of open-loop gain (stab.a0_db, 74.3 to 75.7 dB at the six crossings in
   `make crossings-blocks`, extracted core), and the extracted run of `make review-thd` puts the
   worst sample at 11.52 mVpp.

The input common mode of the worst samples still lies 50 to 67 mV below VCM. A CMFB that drives the
sinks, whose current is three times the loads', would cut the spread by about three, but it changes
the drawn core and its common-mode loop.

Open-loop gain and the folding sinks
------------------------------------

The OTA gave 74.9 to 75.2 dB of open-loop gain against the 80 dB of the gain budget (stab, extracted
core). An operating-point run of the open-loop copy at tt put the PMOS side at about 2.1 Gohm and
the NMOS side at about 50 Mohm, so the PMOS load cascode (L = 1 um) was not the limit. The folding
node was: the sinks, in weak inversion at Vds = 0.143 V, had gm/gds = 81, and the pair's drains add
0.55 uS. The sinks also gave 53 % of the input noise power at ff_hot (2.42 uVrms each, 70 % of it
thermal), because their gm is 2.3 times the pair's.

Each sink now has a 5 kohm res_high_po (W = 1.41 um, L = 21.7 um) in its source, 54 mV at 10.2 uA
(tt), so gm R is about 1.3. That multiplies the sink's output resistance by about 2.3 and divides
its flicker current noise by about 5. At ff_hot (noise, schematic core) each sink now gives 1.07
uVrms and its resistor 0.99 uVrms, against 2.42 uVrms for the sink alone before. The sinks' gate no
longer comes from the iref diode, because the vgrps generator, the vcm follower and the two
references also hang on that node. A copy of the tail source (MP5, four 5 um fingers at L = 4 um,
1.0 uA) feeds a cascoded diode MN7 of a tenth of a sink's width over R7, ten times RS1, and that
node is the vbn port. The old node is nref inside the bias block. Because MP5 copies the tail, the
sinks track the tail and the loads over the corners, and the output common mode moves by 27 mV over
the three corners, as it did before. The vbnc diode MN3 went from L = 1 um to 3.75 um, so that the
sinks keep their Vds over the resistor. The sinks are drawn in whole rows, MS1 in the outer two and
MS2 in the inner two, each row with its own source bar, and the resistors sit left of the vss spine.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (bench, core)
     - tt
     - ss_cold
     - ff_hot
   * - Open-loop gain, dB (stab, extracted)
     - 80.99
     - 80.65
     - 81.12
   * - Phase margin, differential / common mode, deg (stab, extracted)
     - 79.7 / 65.6
     - 82.1 / 71.1
     - 79.2 / 58.7
   * - Gain, dB (ac, extracted)
     - 39.76
     - 39.75
     - 39.76
   * - Input common mode against VCM, mV (ac, extracted)
     - 9.6
     - -12.8
     - 3.5
   * - Input noise, uVrms (noise, extracted)
     - 3.42
     - not run
     - 3.81
   * - Input range, mVpp (thd, extracted)
     - not run
     - 12.26
     - not run
   * - NMOS cascode over Vdsat at the low peak, mV (headroom, schematic)
     - 37
     - 28
     - 40
   * - Sink and cascode Vds at the low peak, U_T (headroom, schematic)
     - 9.3
     - 9.1
     - 9.0

Before the change the same benches gave 75.05, 75.20 and 74.86 dB (stab), 4.72 uVrms at ff_hot
(noise) and 13.61 mVpp (thd at ss_cold). The channel bench at tt gives 79.95 uW against 78.3 uW (MP5
adds 1.8 uW) and a test-mode gain error of 0.0016 %. The output common mode peak at ss_cold is 2.2
mV.

The closed-loop gain stays 0.25 dB below 40 dB, outside the review's 40 +- 0.2 dB. The OTA's outputs
sit 0.09 dB low (1/(A beta) with beta about 1/120), and the followers with their 2 pF loads take
another 0.15 dB, a gain of 0.983 against the 0.995 of the budget (ac deck with a probe on op and on,
extracted, 39.91 dB at the OTA outputs at all three corners). Reaching 39.8 dB through the OTA alone
would take at least 86 dB.

The degeneration takes its 54 mV from the NMOS cascode's margin at the output's low peak (37 mV
left at tt, against 95 mV before), so a die whose output common mode sits low loses range. Over the
30 mismatch samples of the thd bench at ss_cold (extracted core, the run of `make review-thd`) the
input common mode spreads from -63 to +37 mV, and three samples fall below 10 mVpp: 6.28 mVpp
(sample 21, -63 mV), 8.57 mVpp (sample 10, -52 mV) and 9.15 mVpp (sample 26, -61 mV). The worst
sample gave 11.52 mVpp before, and the output common mode peak stays within 8.4 mV. The 80 dB of
the gain budget and the input range over mismatch therefore compete for the same 35 to 55 mV at the
low peak. A CMFB that narrows the common-mode spread (see the section on the output common mode
over mismatch) would let both hold.

The attempts, in scratch decks of the open-loop copy and in the benches named:

1. The resistors with vbnc unchanged left the sinks at Vds = 0.089 V, and the gain fell to 72.5 dB
   (tt). Below about 6 U_T the sinks' gds still follows exp(-Vds/U_T).
2. Longer NMOS cascodes (L = 8 and 16 um at W = 96 um) raised their gm/gds from 160 to 178 and 196
   only. The gain rose by 0.04 dB at L = 8 um and fell by 0.8 dB at L = 16 um, because the sinks' Vds
   fell by the larger Vgs. At equal current density L = 8 um gave gm/gds 171 against 168. Kept at
   L = 4 um.
3. MN3 at L = 5 um gave 81.66 to 81.83 dB (stab, extracted) and 3.81 uVrms (noise, ff_hot), but the
   headroom bench left the NMOS cascode 7 to 13 mV (2.3 to 2.6 U_T) above Vdsat at the low peak, and
   the input range fell to 11.85 mVpp (thd, ss_cold). At L = 3.5 um: 80.47 to 80.75 dB and 12.73
   mVpp.
4. A sweep of the resistor (1.8 to 5 kohm) against MN3 gave about the same gain, 80.5 to 80.9 dB,
   wherever the cascode keeps 40 to 50 mV at the low peak. At ff_hot 2.8 kohm cost 0.19 uVrms of
   noise and 1.8 kohm 0.31 uVrms. The 5 kohm resistor is kept for its noise.
5. MP5 as a single 5 um finger at L = 2 um (0.57 uA) tracked the tail within 6 mV of output common
   mode over the corners, but its own mismatch spread the input common mode of 30 samples (thd,
   ss_cold, extracted) from -77 to +96 mV, and the worst sample kept 4.0 mVpp of input range. Two
   fingers at L = 2 um gave -74 to +69 mV and 5.3 mVpp.
6. The sinks' gate taken from the iref side of a resistor in series with the iref diode (nine RS1)
   needs no extra branch and spread the input common mode over 30 samples only from -78 to +14 mV
   (ac, ss_cold), but MN0's 32 um fingers and the sinks' 16 um fingers sit in different model bins,
   the resistor ratio had to be 11.6 instead of 9, and the output common mode then moved 36 mV over
   the corners (-26.5 mV at ss_cold in the open-loop copy). Dropped.
7. MP5 at L = 8 um (four 5 um fingers) and 6 um (three) carried 13 to 22 % less than the tail
   fingers' share, and that ratio moved by 5 to 7 % between corners. At L = 4 um it moves by 0.5 %.
8. MP2 and MP3 1.5 times wide raise vbpc, which gives the tail cascode 53 mV more at ss_cold, but the
   loads lose 45 mV of Vds, their gds rises 2.7 times and the gain fell by 0.86 dB. The tail cascode
   is therefore unchanged (about 0.1 V over Vdsat at ss_cold in the open-loop copy).

Input range over mismatch with the degenerated sinks
----------------------------------------------------

The headroom bench over the 30 mismatch samples at ss_cold (schematic core, run d-base-headroom)
showed that the NMOS cascode's margin at the output's low peak and the tail cascode's margin add up
to a nearly fixed 115 to 135 mV on every sample. The spread of the output common mode over mismatch
only moves that sum from one side to the other (cascode -16 to +128 mV, tail cascode 3 to 148 mV),
so the spread had to be narrowed rather than the common mode moved.

Gate offsets on each device of a scratch copy of that bench (ss_cold, schematic core, outputs at
rest), weighted by the threshold spread of 12 mismatch draws, ranked the contributors to the output
common mode against VCM (28 mV rms over 30 draws) as follows.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Device
     - Output common mode per mV of gate offset, mV
     - Share, mV rms
   * - MP5 (sink reference)
     - 33
     - 21
   * - MD1 (CMFB sense diode)
     - -11
     - 8
   * - MT1, MT3 (CMFB tails)
     - -4.8
     - 8 and 6
   * - MT (OTA tail)
     - -22
     - 7
   * - MN7 (sink reference diode)
     - 18
     - 7
   * - MP4 (VCM reference)
     - -3.6
     - 6
   * - MM (CMFB mirror)
     - 11
     - 5

Every current error at the outputs is divided by the CMFB's loop transconductance, which is the load
current over the pairs' linear range. Halving the CMFB degeneration (RA and RB at L = 430 um, 400
kohm) doubles that transconductance and cut the spread of the scratch copy to 17.5 mV rms (20.7 mV
at L = 560 um). The linear range of about +-0.2 V is now a little below the 0.25 V swing of each
output at 10 mVpp, but the output common mode peak of the thd bench stays at 1.8 mV. The higher loop
gain cost the common-mode loop 17 degrees at ff_hot, so the output MIMs went from 25.5 um to 31.6 um
(1.3 to 2.0 pF). MD1 and MM at L = 16 um and twice the width gained only 1 mV rms and were not kept.
MP5 with eight fingers at 2 uA gained 2.4 mV rms, moved the common mode by -9 mV and would exceed
the 81 uW power budget, so it was not kept either.

The stab bench (extracted core) shows that the larger MIMs lower the phase margin of the fast-settle
loop (S_fs closed). Its crossover near 300 kHz at ss_cold sits between the pole and the zero that
the reset switch's on-resistance makes with Cin and Cf, where the feedback factor lags most. That
loop had 41.0 degrees at ss_cold before this change (run d-base-stab-ss_cold), below the 45 degrees
of the pm_dm row, because the PMOS reset switch has a higher on-resistance than the NMOS of the
figures in the section above. The trade between the two loops, at ss_cold for the fast-settle loop
and at ff_hot for the common-mode loop (stab, extracted core):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - RA, RB length / MIM side, um
     - Fast-settle loop at ss_cold, deg
     - Common-mode loop at ff_hot, deg
     - Runs
   * - 860 / 25.5 (before)
     - 41.0
     - 58.7
     - d-base-stab-ss_cold (ff_hot from the section above)
   * - 600 / 25.5
     - 41.3
     - 49.5
     - d-r600-c25.5-stab-*
   * - 516 / 27.5
     - 39.6
     - 49.2
     - d-r516-c27.5-stab-*
   * - 430 / 25.5
     - 41.5
     - 41.4
     - d-r430-c25.5-stab-*
   * - 430 / 28.5
     - 38.8
     - 46.7
     - d-r430-c28.5-stab-*
   * - 430 / 31.6 (kept)
     - 36.4
     - 51.7
     - d-r430-stab-ss_cold, d-r430-c31.6-stab-ff_hot

In the layout only the snake segments and the MIM side follow the new values, and the resistor end
contacts are placed from the segment length.

The attempts, each over the 30 samples of the thd bench at ss_cold (extracted core):

1. CMFB resistors at 430 um with 2 pF MIMs (run d-r430-c31-thd): the worst sample rose from 6.28 to
   8.96 mVpp (sample 21), the others kept at least 10.41 mVpp, and the input common mode spread from
   -41 to +25 mV instead of -63 to +37 mV. Nominal 12.15 mVpp.
2. With that, MN3 at L = 3.5 um (run d-r430-c31-mn3-thd): sample 21 gave 9.54 mVpp and the others at
   least 10.59 mVpp, nominal 12.33 mVpp. The headroom bench gave the NMOS cascode 4.4 mV more at the
   low peak (run d-r600-mn3-headroom against d-r600-headroom) for 0.3 dB of open-loop gain (80.37 dB
   at ss_cold, run d-r600-mn3-stab-ss_cold).
3. Sample 21 sits no lower against VCM than sample 26 (-40 and -41 mV), which passes, but its VCM is
   28 mV lower (0.509 V against 0.537 V, operating point of the sample's deck), so its outputs rest
   28 mV lower. VCM spread 7.0 mV rms over the scratch copy's draws, most of it from MP4, a single 5
   um finger at L = 2 um. MP4 is now two 5 um fingers at L = 3.5 um, which keeps its 0.5 uA, cuts
   the VCM spread to 4.8 mV rms and raises VCM by 12 mV at ss_cold (4.3 mV rms and -21 mV at L = 4
   um). With all three changes every one of the 30 samples keeps at least 10.47 mVpp (sample 21).

The figures of the kept design against those before it (extracted core unless noted):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (bench, corner)
     - Before
     - Now
     - Run
   * - Input range, worst of 30 samples, mVpp (thd, ss_cold)
     - 6.28
     - 10.47
     - d-final-thd
   * - Input range, nominal, mVpp (thd, ss_cold)
     - 12.26
     - 12.83
     - d-final-thd
   * - Input common mode over 30 samples, mV (thd, ss_cold)
     - -63 to +37
     - -41 to +25
     - d-final-thd
   * - Output common mode peak, mV (thd, ss_cold)
     - 2.2
     - 2.0
     - d-final-thd
   * - Open-loop gain, dB (stab, tt / ss_cold / ff_hot)
     - 80.99 / 80.65 / 81.12
     - 80.73 / 80.44 / 80.86
     - d-final-stab-*
   * - Common-mode loop margin, deg (stab, tt / ss_cold / ff_hot)
     - 65.6 / 71.1 / 58.7
     - 58.2 / 63.8 / 51.7
     - d-final-stab-*
   * - Fast-settle loop margin, deg (stab, tt / ss_cold / ff_hot)
     - not recorded / 41.0 / not recorded
     - 51.4 / 37.2 / 61.2
     - d-base-stab-ss_cold, d-final-stab-*
   * - Input noise, uVrms (noise, tt / ff_hot)
     - 3.61 / 4.48
     - 3.59 / 4.44
     - d-base-noise-*, d-final-noise-*
   * - Input common mode against VCM, mV (ac, tt / ss_cold / ff_hot)
     - 9.6 / -12.8 / 3.5
     - 6.5 / -7.9 / 5.6
     - d-final-ac-*
   * - Power, uW (channel, tt)
     - 79.95
     - 80.00
     - d-final-channel-tt
   * - Start-up to settled, ms (startup, ss_cold / ff_hot)
     - 0.055 / 0.695
     - 0.058 / 0.695
     - d-base-startup-ff_hot, d-final-startup-*
   * - NMOS cascode margin at the low peak, worst of 30 samples, mV (headroom, ss_cold, schematic)
     - -15.6
     - 13.6
     - d-base-headroom, d-final-headroom
   * - Tail cascode margin, worst of 30 samples, mV (headroom, ss_cold, schematic)
     - 2.8
     - 18.9
     - d-base-headroom, d-final-headroom

The noise figures of both columns come from the present noise bench, which adds the junction and
pseudo-resistor noise that .noise leaves out, so they are higher than the .noise figures of the
section above. The fast-settle loop stays below the 45 degrees of the pm_dm row at ss_cold, and the
change costs it another 3.8 degrees. Raising that margin needs the crossover moved away from the
reset switch's pole and zero, for example through a lower on-resistance of the switch or a zero in
series with the output MIMs, which was not tried.

Cosimulation bridge
-------------------

With in_low below in_high the adc_bridge passes X on every clock edge, which Verilog counts as an
edge both ways, and the sequencer ran 26-cycle steps instead of 32. Both thresholds are now vdd/2.

Carrier shift at the default tolerances
---------------------------------------

At ngspice's default tolerances the rfi deck of the first channel gave -1.59 mV with the carrier on
inp and +2.78 mV with it on inn, although the circuit is mirror-symmetric. Rectification is a
difference of large terms, and reltol = 1e-3 leaves it to the time-step control and to current
convergence of a few nanoamperes in the pair. The rfi bench now runs at reltol = 1e-5 with the
carrier on each input in turn.

Under reltol = 1e-5 with the default vntol and abstol the operating point failed at ss_cold. Gmin and
source stepping both failed, and the transient operating point that followed put VCM at 16 mV and the
input nodes at 0.78 V. The culprits are the gate-divider nodes of the pseudo-resistor strings, which
sit near 1e17 ohm at ss_cold, so their voltage cannot settle to a few microvolts. Nodesets on every
node did not help, and ngspice applies an `option` given during a stopped transient only to the next
analysis. The deck therefore keeps reltol = 1e-5 and loosens vntol to 1 mV and abstol to 100 pA. The
pair shift with the carrier on inp at tt, from one-off decks built on the rfi deck (schematic):

.. list-table::
   :header-rows: 1

   * - Tolerances
     - Pair and switch shift at tt (mV)
   * - reltol 1e-3, vntol 1e-6, abstol 1e-12 (defaults)
     - -0.5675
   * - defaults with trtol 0.07
     - -0.6338
   * - reltol 1e-5, vntol 1e-8, abstol 1e-12
     - -0.5911
   * - reltol 1e-5, vntol 1e-3, abstol 1e-10 (the bench)
     - -0.5912
   * - reltol 1e-6, vntol 1e-9
     - no result (the operating point failed at tt too)

The two reltol = 1e-5 settings agree within 0.01 %, and the bench's setting also converges at
ss_cold.

The pseudo-resistor's rectified carrier
---------------------------------------

The input-side device of each Rps string took the whole carrier of the input node (71 mV at tt),
while its inner node is held by its own capacitance. Its mean current over a carrier period is zero
only with the inner node above the input node, and that offset reaches the output unamplified once
Rps Cf has settled, seconds after any transient run ends. The rfi bench therefore finds it
quasi-statically. Copies of that device, with their gates at the operating point's bias, are held at
13 inner voltages around the string's input level, while their outer terminals carry a 10 Hz sine of
the amplitude that the transient finds on the string's input node. The mean current over one period
is read at each inner voltage, and the offset is where it crosses zero. At 10 Hz the device follows
the carrier without delay, and its charging current averages out over the period. A first version
swept the device in a two-way dc analysis instead, but with the whole channel in the deck every
sweep point needed gmin stepping at ss_cold, and the bench overran its 20 minutes in CI. The null
finding is tested against an exponential device, whose offset is U_T ln I0(A/U_T). The first
version's sweep at tt put the offset at 71 mV of carrier at 17.9 mV (about 0.18 mV at the input), as
large as the whole margin that the drawing was expected to take.

A 100 kohm res_high_po and a 200 fF MIM to vss now sit ahead of each string (an 8 MHz low-pass at
the channel level). The carrier on the string's input node falls to 4.8 mV at tt, the offset to
0.117 mV, and its input-referred part to 0.001 mV. At 1 kHz the filter adds about 0.2 pF to the
input node through 100 kohm, and its resistor's noise reaches the input divided by the ratio of Cin
to the MIM.

C_T and the gate-to-tail capacitors
-----------------------------------

The rfi post step splits C_T by what puts it on the tail. At tt on the schematic, with 1181 fF of
gate coupling on each side, C_T was 232 fF:

.. list-table::
   :header-rows: 1

   * - Part
     - C_T at tt (fF)
   * - pair drains, junctions to the well on the tail
     - 86.7
   * - tail cascode drain
     - 8.5
   * - pair n-well to substrate (1000 um2 estimate)
     - 131.6
   * - wiring estimate
     - 5.0

That is 8.9 % of the total tail capacitance and a pair shift of 1.63 mV. Since Re(Y) is close to
2 g_m C_T over the tail's whole capacitance, the shift scales with that share, and the 1.0 mV target
needs it below about 5 %. The candidates were compared with the predictor on the operating point,
with the gate carriers taken from a 100 MHz ac run instead of the transient (predicted pair shift at
tt and ss_cold):

- well on vdd: the gate-to-bulk share of C_gs leaves the tail and only 298 fF of coupling remains,
  -2.03 and -2.51 mV;
- L = 4 um: -0.97 and -1.21 mV, because the larger well eats most of the larger C_gs;
- W = 240 um: -1.33 and -1.58 mV, for the same reason;
- a 1 pF MIM from each gate to the tail: -0.70 and -0.80 mV;
- a 2 pF MIM from each gate to the tail: -0.46 and -0.50 mV.

The pair keeps W = 180 um, L = 3 um and its well on the tail, and each gate has a 2 pF MIM to the
tail (top plate on the tail, so the bottom plate's parasitic goes to the input node). The MIMs
behave as matched C_gs that does not depend on the inversion level. In differential operation the
tail is a virtual ground, so they add 2 pF to each input node: the noise at ff_hot rises from 4.29
to 4.72 uVrms and the midband gain falls by 0.01 dB. The predictor reads the MIMs as gate coupling
and gives -0.46 mV at tt against -0.61 mV simulated for the pair (75 %, where it gave 77 to 84 %
before). Its Y network has no element for the finite impedance of the folding nodes behind the
drain junctions, which is a larger share of the now smaller shift.

On the drawn core the same split reads 86.8 fF of pair drains, 8.5 fF of tail cascode and 213.8 fF of
extracted capacitance at tt. Magic puts the pair's n-well on the tail as 179 fF to vss (about
1500 um2 at 120 aF/um2, against the 1000 um2 estimate), and the rest is wiring, so C_T grows from
232 to 309 fF. The pair shift rises from 0.61 to 0.78 mV at tt (rfi, schematic and extracted). An
extracted device whose drain and source are listed the other way round runs in reverse mode, where
ngspice gives its intrinsic capacitances by its own source and drain. The predictor swaps them for
such devices, since it otherwise counted their gate coupling as C_T. It gives 74 % of the simulated
pair shift on the extraction and 74 to 81 % on the schematic.

Sense ports of the core
-----------------------

Once the core is drawn, a bench can no longer open a loop inside it. The CMFB inputs are therefore
ports of the core (sp, sn) that the channel joins to op and on. The stab bench opens both loops
between the core's outputs and the rest of the channel, with the extracted core in place, and the
channel splits into ishex_core and ishex_frame for it.

The model's first operating point
---------------------------------

The first build of model/ishex_channel.va gave no operating point: every node went to nan within
the first Newton step. Two expressions had an infinite or undefined derivative at the starting
point. The output stage raised a negative deviation to a real power (pow of a negative base is nan
in OpenVAF), and the carrier amplitude at the pseudo-resistor was the square root of a mean square
that starts at zero. The compression term now squares the deviation before raising it to the knee
order, and the mean square gets 1e-18 V2 under the root, which is far below any carrier it reads.

The model's switch and pseudo-resistor parts
--------------------------------------------

The first band runs printed exactly zero for the electrode switch and the pseudo-resistor parts.
The model reports them as operating-point variables (switch_drop_p, rps_battery_p), and ngspice keeps
such a variable in a transient only when the deck saves it, so each measure read one stale value.
The carrier deck now saves them. At tt the model gives -0.012 mV for the switch under the 80 mV
carrier at 100 MHz, where the rfi bench gives +0.017 mV, and 0.106 mV of battery at 5.0 mV of
carrier on each string, where the rfi bench's probes give 0.099 mV at 4.8 mV.

A slip that the band figure does not catch
------------------------------------------

The first candidate for the circuit fault aimed at rfi_band tied the pair's wells to vdd, in the
schematic and in the layout. The block runs then give C_T = 545 fF and gmbs/gm = 0.19, and the
model's shift rises from 0.89 to 1.48 mV at tt with its sign reversed, because the body term
(gmbs times the two C_gs) outweighs g_m C_T. That stays within the 2 mV row, so rfi_band alone does
not catch this slip at tt. The other corners were not run with it. The planted fault is instead the
xp gate capacitor wired to xn, which leaves the two C_gs at 1.21 and 5.42 pF and gives 9.1 mV at tt
(model bench on a patched copy).

Noise at ff_hot on the model
----------------------------

The model gives 5.06 uVrms from 0.5 Hz to 5 kHz at ff_hot, against 4.72 uVrms from .noise on the
transistors, and agrees within 1.5 % at tt and ss_cold. The difference lies at the lowest
frequencies, where the model's density is 1.9 times that of the transistors at 0.5 Hz and 7 % higher
at 10 Hz. The model gives thermal noise to the whole conductance that sets the high-pass corner, while ngspice's BSIM4
junctions make no noise, and at ff_hot the reset switch's junction at the input node carries a
large share of that conductance. The hand estimate of that junction's noise (1.8 uVrms) added in
quadrature to 4.72 uVrms gives 5.05 uVrms, so the model supports the estimate. The noise row is
judged on .noise and stays listed as not covering the junction.

That explanation was wrong. The reset junction goes to the switch's middle node, which is ac ground,
so it adds noise but does not set the high-pass corner. Its high-pass corner stayed at 0.586 Hz when
the junction shrank sixfold (ac, ff_hot, runs a-pres-ac-ff_hot against the review-leak table). What
the model had and the transistors lacked was the strings' channel noise, which the model gives as the
thermal noise of the string's whole conductance. With the noise bench's added sources the
transistors give 5.10 uVrms without the reset junction (OTA 4.72, strings' channel 1.86, string
junctions 0.48 uVrms, run a-src2-ff_hot), against the model's 5.06 uVrms.

The model now carries the junction noise at each input node as a white noise current to ground
(noise_junction), set to the density that the noise bench's sources take there at the block run's
operating point. The block run itself includes those sources, so the fit's targets are the full
figures. With the PMOS reset switch the model and the transistors give the figures below (runs
a-model-tt, a-model-ss_cold, a-model-ff_hot).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistors with the added sources, uVrms
     - 4.43
     - 4.02
     - 5.32
   * - Model, uVrms
     - 4.37
     - 3.97
     - 5.29
   * - noise_junction, A^2/Hz
     - 5.0e-35
     - 9.5e-37
     - 6.7e-33
   * - Dynamic range on the model, dB
     - 61.3
     - 61.5
     - 59.97

The dyn_range row (a stretch row, at least 60 dB) is now missed at ff_hot by 0.03 dB, because the
noise it divides by has grown from 5.06 to 5.29 uVrms.

The model check's carrier is too small for the rfi tolerances
-------------------------------------------------------------

Under the 20 mV check carrier the shift is about a sixteenth of that under 80 mV, 0.047 mV at tt.
At the rfi bench's tolerances (reltol 1e-5, vntol 1e-3, abstol 1e-10) the transistors gave
0.0557 mV, 18 % above the figure at reltol 1e-6 and vntol 1e-4, which moved by under 1 % at reltol
1e-7 with half the time step (make review-model-convergence). reltol 1e-6 with the loose absolute
tolerances gave 0.0432 mV, so vntol matters as much. Under the tighter set the operating point no
longer converges at ss_cold, where the pseudo-resistor gate nodes sit near 1e17 ohm, and ngspice
falls back to a pseudo-transient that gave the shift with its sign reversed. The check now finds the
operating point in a deck of its own at the rfi bench's tolerances, writes its node voltages
(wrnodev), and starts the carrier transient under the tighter set from them as initial conditions.
At tt that gives the same shift as the tighter set alone (0.04677 against 0.04679 mV).

The model bench's own start-up file
-----------------------------------

For a while the model bench wrote a start-up file of its own into its run folder, to hold ngspice
to one thread. ngspice then read it in place of signoff's, which also sets the compatibility mode
for the kit's models (ngbehavior=hsa). On the schematic core the block runs then found another
operating point (pseudo-resistor gate 0.581 V against 0.645 V, input common mode 20 mV above VCM),
and the high-pass corner of the fit came out twelve times too high. The file is gone, the bench
refuses to run without signoff's SPICE_USERINIT_DIR, and ngspice gets OMP_NUM_THREADS=1 from the
environment.

Noise that .noise leaves out
----------------------------

ngspice's .noise gives the kit's BSIM4 junction leakage no noise. A pseudo-resistor device (weak
inversion, Vds near zero) gets about 1/280 of its equilibrium noise 4kT g_ds. Both sit on the OTA
inputs, where a noise current is integrated on Cf, so the noise row was judged on a figure that
left them out.

The noise bench now adds every such source as the noise current of a resistor R = 4kT/S, in a loop
with a zero-volt source and copied onto the device's terminals by a current-controlled current
source, so that the dc is not loaded. After the operating point the bench reads each device's ibd,
ibs, gbd, gbs and g_ds and sets the resistors with alter, at the circuit temperature. A junction
gets S = 2q I coth(qV/2kT), with the model's gmin taken out of I and g. That is 4kT g at zero bias
and 2q |I| in reverse bias. Every string device also gets 4kT g_ds across its channel. The sources
cover every junction on xp, xn, xpq, xnq, the strings' nodes and the reset switch's middle node.
``python3 -m ishex.noise`` writes them from the netlists into benches/noise_sources.spice, and
tests/test_noise.py fails when a junction on those nodes has no source or the file is out of date.
The same tests show the method on a bare junction and on a bare string device (verification,
"Noise that .noise leaves out").

With the reset switch as it was (nfet_01v8, revision a4e9ce0), the bench gave the figures below
(runs a-src2-tt, a-src2-ss_cold, a-src2-ff_hot). Each group is the rms of its sources alone,
referred to the input.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - uVrms, 0.5 Hz to 5 kHz
     - tt
     - ss_cold
     - ff_hot
   * - Total (noise.vn_uvrms)
     - 4.43
     - 4.02
     - 5.97
   * - OTA
     - 4.29
     - 3.98
     - 4.72
   * - Reset switch junctions
     - 0.27
     - 0.05
     - 3.12
   * - String junctions
     - 0.04
     - 0.01
     - 0.48
   * - Strings' channel
     - 1.07
     - 0.53
     - 1.86
   * - Other
     - 0.16
     - 0.16
     - 0.20

.noise alone had given 4.72 uVrms at ff_hot (run a-base-ff_hot). At ff_hot 98 % of the reset
group's power comes from the x-side drain junction of Mreset_x on each input, 1.6 pS at -4.8 mV.

Junction noise of the reset switch
----------------------------------

The x-side reset switch (nfet_01v8, W = 0.42 um, L = 0.15 um, body on the middle node) put 3.12
uVrms on the input at ff_hot through its drain junction (run a-src2-ff_hot). The junctions were
compared on bare devices at ff and 70 C, each W = 0.42 um with minimal diffusion, and the on
resistance at ss and 0 C with the source at VCM (0.53 V) and the gate at the rail. These were
scratch decks on the kit sections that signoff writes for those corners, not kept in the tree.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Reset device
     - Junction at 5 mV reverse, ff, 70 C
     - On resistance at ss, 0 C
     - Result
   * - nfet_01v8, L = 0.15 um, body on the middle node (as it was)
     - 8.7 fA, 1.6 pS
     - 12 kohm
     - 3.12 uVrms at ff_hot
   * - nfet_g5v0d10v5, L = 0.5 um
     - 2.4 fA, 0.44 pS
     - 92 kohm
     - rejected, more junction than the lvt PMOS
   * - pfet_01v8_lvt, L = 0.35 um, n-well on vdd (reverse bias)
     - 12 fA at 1.45 V reverse, gate at vdd
     - 9.3 Mohm (body effect)
     - rejected, see below
   * - pfet_01v8_lvt, L = 0.35 um, n-well on the middle node
     - 1.4 fA, 0.26 pS
     - 350 kohm
     - adopted

An ideal junction in reverse bias makes half the noise power that it makes at zero bias. At 1.45 V
reverse with its gate high, the lvt PMOS's drain junction carried 12 fA, 1.3 times its saturation
current at zero bias (9 fA), so the noise power would only fall to 0.65 of the zero-bias figure.
The 12 fA would also flow into the input node as dc, and the body effect would raise the on
resistance to 9.3 Mohm at ss_cold, so the n-well stays on the middle node at zero bias. A milder
reverse bias from vref_e (0.3 to 0.4 V above the input node) was not simulated. By estimate its
saturation current of about 9 fA at ff_hot would flow into each input node, where only the string
(about 0.6 pS) would hold it, and lift the input common mode some 15 mV above the output common
mode of 18.6 mV, past the input_cm limit.

The PMOS is driven from fs_bar, so it opens one inverter delay before Mreset_out, and Mreset_mid
still closes last. Its 350 kohm on Cin (about 20 pF) is a 7 us time constant against the 320 us for
which fs is closed (32 cycles at 100 kHz). The p-well over deep n-well of the former NMOS is no
longer needed.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - nfet_01v8 (before)
     - pfet_01v8_lvt
     - Runs
   * - Noise at ff_hot, uVrms (reset group)
     - 5.97 (3.12)
     - 5.32 (1.40)
     - a-src2-ff_hot, a-pres-noise-ff_hot
   * - Noise at tt, uVrms (reset group)
     - 4.43 (0.27)
     - 4.43 (0.11)
     - a-src2-tt, a-pres-noise-tt
   * - Noise at ss_cold, uVrms
     - 4.02
     - 4.02
     - a-src2-ss_cold, a-pres-noise-ss_cold
   * - Input common mode at ff_hot, mV (noise bench)
     - 4.8
     - 12.1
     - a-src2-ff_hot, a-pres-noise-ff_hot
   * - Input common mode at ss_cold, mV (noise bench)
     - -17.0
     - -17.1
     - a-src2-ss_cold, a-pres-noise-ss_cold
   * - Input common mode at ss_cold and ff_hot, mV (ac)
     - -
     - -17.2, 12.1
     - a-pres-ac-ss_cold, a-pres-ac-ff_hot
   * - Gain at ss_cold and ff_hot, dB (ac)
     - -
     - 39.67, 39.66
     - a-pres-ac-ss_cold, a-pres-ac-ff_hot
   * - High-pass corner at ss_cold and ff_hot, Hz (ac)
     - -
     - 0.029, 0.586
     - a-pres-ac-ss_cold, a-pres-ac-ff_hot
   * - Start-up to settled at ss_cold, ms
     - 0.031
     - 0.055
     - a-base-startup-ss_cold, a-pres-startup-ss_cold
   * - Channel gain and test-mode error at ss_cold
     - -
     - 39.67 dB, 0.00015 %
     - a-pres-channel-ss_cold
   * - RFI shift at tt and ff_hot, mV
     - 0.766, 0.675 (datasheet, extracted)
     - 0.766, 0.676
     - a-pres-rfi-tt, a-pres-rfi-ff_hot

The input common mode at ff_hot rose because the smaller junction holds the input node less firmly
to VCM. The node now follows the output common mode (18.6 mV at ff_hot) through the string, in the
ratio of the string's conductance to the sum of the string's and the junction's. signoff reported
the start-up run of the NMOS as not measured, because 0.031 ms looked to it like a figure in another
unit. The figure is in ms and is the same as the datasheet's.


The PMOS reset switch and the fast-settle loop
----------------------------------------------

With the reset switch on x turned into a minimum pfet_01v8_lvt (W = 0.42 um, L = 0.35 um), the
differential loop with S_fs closed kept only 41.0 deg of phase margin at ss_cold against 82.1 deg
with the NMOS (stab, run me-stab0). In that state the switch closes the loop from the OTA output
to x, whose 20 pF of Cin it charges, and at ss_cold the PMOS sees only about 0.53 V of gate drive,
so its resistance puts a pole near the loop's 320 kHz crossover. Two 1 um fingers round one shared
drain on x give 61.5 deg, four give 71.8 deg and eight 77.9 deg (runs me-stab-a, -b, -c), while one
finger of 1 um or 1.4 um in a pair gives 50.0 and 55.1 deg (me-stab-d, -e). The two-finger switch
was kept, because its single drain keeps the junction on x small: the noise bench gives 4.41 uVrms at
ff_hot with it (reset part 1.09 uVrms, run me-noise-a) and 4.52 uVrms with four fingers (reset part
1.51 uVrms, run me-noise-b).

The followers' gain
-------------------

After the OTA reached 80 dB the channel's gain stayed at 39.76 dB, because the output followers
gave 0.983. Their input device at L = 1 um had g_ds at 1/62 of g_m (1.14 against 70.8 uS at tt).
At L = 4 um with four times the width, and the current source at L = 4 um with twice the width, the
follower gives 0.9951 to 0.9958 over the three corners and keeps 153 mV over V_dsat at the source at
a 0.78 V input at ss_cold (run me-sf), and the gain rises to 39.86 to 39.87 dB (ac, run me-ac1).

Start-up of the pseudo-resistor gate bias
-----------------------------------------

The replica loop that sets vgrps settles with a time constant of C nU_T / I, where C is the gate
capacitance on vgrps and I the replica's current. Every replica finger carries the current of one
string finger (about 55 fA at tt), so the loop cannot be faster than the gate capacitance of one
finger over its own transconductance, about 1.5 ms for the W = 0.42 um, L = 2 um finger, and with
CG and the strings' gates on the node it is slower again. On the bias cell alone after a 10 us supply
ramp, vgrps comes within 10 mV of its operating point at 2.54 ms at tt and 1.69 ms at ff_hot, and
not within 3 ms at ss_cold (run me-vgs, base). Two attempts did not help. Four and ten times the
loop's output stage (MG5 and MQ4 in parallel copies) overshoot to 0.85 V and 1.69 V at tt, because
the nodes inside the loop (rd, q) then lag the faster vgrps, and the only pull-down is MG5's few
picoamperes, so vgrps is not within 10 mV of its operating point by 3 ms. Four copies without CG
settle in 1.68, 2.20 and 1.69 ms at tt, ss_cold and ff_hot (run me-vgs, k4c0), still over 1 ms
before the strings' gates load the node. A faster replica needs more current per finger, which
means a shorter finger or more fingers in each string for the same conductance, and so a new
pseudo-resistor.

Common-mode phase margin at ff_hot
----------------------------------

Halving the CMFB's degeneration for the input range over mismatch left the common-mode loop 48.3 deg
at ff_hot with 2 pF output MIMs (stab, run me-f-stab), which meets the 45 deg row with 7 % to
spare, short of the 10 % kept on the other binding rows. With the MIMs at 36 um a side the schematic
gives 54.4 deg at ff_hot and 56.9 deg for the fast-settle loop at ss_cold (run me-f-stab36s), but
the larger plates overlap the supply rails in the core's layout (its extraction shorts on to vss), so
the 31.6 um plates stay until the core is redrawn.

Operating points of mismatch samples at ss_cold
-----------------------------------------------

With the precharge switches in the strings, 3 of the 30 cmrr samples at ss_cold found no operating
point by gmin or source stepping, and ngspice's transient fallback left them in an unsettled state
(vgrps at 0.32 V against 0.48 V, op at 1.29 V), which read as 18.8 to 29.8 dB of CMRR in the CI run
of revision 843d85f. A nodeset of the inputs and outputs at 0.3 vdd moved the failures to four other
samples. With the pseudo-resistor gates, their leak chains and vgrps set to the same start, all 90
samples of the extracted core converge without the fallback and give 71.6 to 84.5 dB (run
me-cmrr-all2). On the core's schematic two samples at ss_cold still fell back, until the strings'
inner nodes and the carrier-filter nodes got the same start (runs me-cmrr6 and me-cmrr7, no fallback
in 90 samples on either view). The nodeset is only Newton's start, and the 87 samples that converged
before give the same figures within 0.02 dB.
