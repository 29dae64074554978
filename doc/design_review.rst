Design review
=============

The plan of the channel was reviewed before design work by reading and hand calculation, and a
second reading of the plan and the specification added four cases (R2-1 to R2-4). A review of the
first whole channel, run at tt, added five more (R3-1 to R3-5). A review of the signed-off channel
at tt, ss_cold and ff_hot, with small decks of single devices, added six (R4-1 to R4-6), and the
work on them a seventh (R4-7). Runs with the electrodes' dc falling after entry added an eighth
(R4-8). Each row gives the failing case, its severity, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - A pseudo-resistor with a fixed gate voltage spreads by two decades from ss_cold to ff_hot,
       which breaks noise, CMRR and the high-pass corner at ff_hot.
     - blocks noise, cmrr
     - The gates take their bias from a diode-connected replica of the same finger fed by a
       scaled copy of iref, so Rps follows a current and lies within 1e12 to 2e13 ohm.
     - ac (f_hp_hz) and rfi (rps_ohm) at every corner; noise and cmrr (30 samples) at every corner.
   * - DR-2
     - ngspice's default gmin (1e-12 S) exceeds the pseudo-resistor conductance and sets the OTA
       input node instead of Rps.
     - blocks every ss_cold row
     - gmin = 1e-16 in the configuration; every bench that starts from an operating point prints
       xcm_mv.
     - Project row input_cm (ac.xcm_mv within 20 mV) at every corner. make review-gmin: at gmin
       1e-17 gain_db moves by under 0.001 %, and f_hp_hz by 1.40 % at ss_cold against the 1 %
       asked for, which is listed as open.
   * - DR-3
     - The state pin read normal while S_fs still shorted Cf, so a step applied on the pin's edge
       never reached the output.
     - blocks func_tt, func
     - The pin reads 3 from the cycle on which S_fs opens.
     - channel bench (the electrode step follows the pin's edge); seq bench (S_fs open whenever
       the state is 3), with the planted fault tests/faults/state_early.patch.
   * - DR-4
     - A decode glitch on S_fs between the two test steps discharges Cf on silicon while every
       bench passes.
     - blocks test_gain on silicon
     - Every switch control and both state bits come straight from their own flip-flops.
     - seq bench on the RTL. The flow bench traces every control port of the synthesised and of the
       routed netlist to a flip-flop of its own (flow_ports, flow_ports_routed) and runs the seq
       benches on both netlists in Icarus (gate_seq, gate_reset and their routed rows). The planted
       fault tests/faults/fs_decoded.patch decodes S_fs and fails flow_ports.
   * - DR-5
     - With VCM at 0.45 V the sink and its cascode lose saturation at the negative output peak at
       70 C.
     - blocks input_range at ff_hot
     - VCM = 0.50 V. The bias block gives 0.53 to 0.56 V, which the headroom run allows (R3-5).
     - thd at every corner; make crossings-blocks (13.5 mVpp at ff/70 C/1.62 V); make
       review-headroom (row R3-5).
   * - DR-6
     - Undegenerated CMFB pairs saturate at the +-0.25 V output swing, so a CMFB tail mismatch moves
       the output common mode by tens of millivolts.
     - blocks input_range at ss_cold
     - Degenerated pfet_01v8_lvt pairs with wells on their own sources, linear over +-0.3 V.
     - Project row output_cm_peak (thd.cm_peak_mv within 20 mV) at every corner. make review-thd
       (30 samples at ss_cold, extracted core): worst sample 11.52 mVpp, after the vbp reference
       was given four times its fingers and current and the vbnc diode 1.5 times its width (it gave
       8.47 mVpp before).
   * - DR-7
     - The electrode switch rectifies the carrier ahead of the gain.
     - blocks rfi_shift
     - S_el drops less than 10 % of the carrier at 100 MHz.
     - rfi prints switch_mv at every corner; make review-electrode, with the electrode at
       vref_e +- 0.3 V, gives at most 0.786 mV (ss_cold, extracted core).
   * - DR-8
     - In weak inversion the pair has too little C_gs to hold the tail node, so the carrier shifts
       the baseline by several millivolts.
     - blocks rfi_shift
     - Input pair at an inversion coefficient of 1 to 3 with L of 2 to 3 um; the n-well of the pair
       is drawn as a junction estimate on the tail in the schematic and extracted from the layout.
       A 2 pF MIM from each gate to the tail (row R3-3).
     - rfi at every corner with the predictor's IC, C_gs, C_T and Y beside the simulated shift;
       noise at every corner.
   * - DR-9
     - The flicker noise of the folding sinks was not budgeted.
     - blocks noise
     - nfet_01v8_lvt sinks with at least twice the pair's gate area.
     - noise at every corner, with each device's share in its log.
   * - DR-10
     - The gain budget held only the loop gain.
     - degrades margin
     - Every term budgeted: open-loop gain of 80 dB, follower gain 0.995, under 2 fF across Cf. The
       OTA reaches 74.9 to 75.2 dB (extracted, CI), which is listed as open.
     - ac at every corner; stab prints a0_db.
   * - DR-11
     - Rps rectifies the carrier over Rps Cf, far longer than the rfi transient.
     - degrades margin
     - Each device's well sits on its outer terminal; the rfi bench finds the string's offset at
       the carrier amplitude on its input node and adds it as rps_mv (row R3-2).
     - rfi (rps_mv) at every corner.
   * - DR-12
     - Plan figures recomputed (Rps noise, beta, C_T thresholds, CI time).
     - none
     - Corrected in the plan.
     - none needed
   * - R2-1
     - A fixed gate bias lets the pseudo-resistor rectify the output swing and pump the OTA input
       common mode. It held, for a reason the plan missed: at 1 kHz the node capacitances, not the
       channels, divide the swing, so the output-side device takes about 90 % of it.
     - blocks headroom over seconds
     - The output-side device's gate rides on about 0.41 of the output through a MIM divider.
     - Project row rps_pump (rps bench: the string alone at 0.50 +- 0.25 V, 1 kHz, zero mean current
       within 20 mV of VCM) at every corner.
   * - R2-2
     - The carrier shift was a signed sum held to a maximum, so a negative shift, or a negative part
       hiding a positive one, passed.
     - blocks rfi_shift as a check
     - shift_mv is the magnitude of the channel's own shift (pair and switch) plus the magnitude of
       the pseudo-resistor's part.
     - tests/test_measure.py (a known negative shift, parts of either sign); rfi at every corner; the
       model bench's shift_max_mv, the largest such magnitude from 10 MHz to 1 GHz (rfi_band), with
       tests/test_model.py picking the worst in both orders.
   * - R2-3
     - A model with only the input pair cannot show the electrode switch and pseudo-resistor
       rectifying from 10 MHz to 1 GHz.
     - blocks rfi_band
     - The Verilog-A model carries S_el (on-resistance against channel voltage) and the
       pseudo-resistor's input-side device (averaged over the carrier, behind the 100 kohm and
       200 fF feed) beside the pair, with parameters from block runs at the same corner.
     - model bench at every corner (rfi_band, each part printed at each frequency); model_check at
       every corner (model_agree).
   * - R2-4
     - A test request raised during the 16-cycle entry to normal operation was lost, and the tester
       waited for code 1 forever.
     - blocks test mode on a tester
     - A rising test_en is latched in every state, and the test starts from the latched request as
       soon as normal operation is reached.
     - seq bench: a request at each of the 18 entry cycles, and during the shorted state, a step and
       the entry after a test.
   * - R3-1
     - The rfi transient was not converged at ngspice's default tolerances. The carrier on inn gave
       +2.78 mV against -1.59 mV on inp in a mirror-symmetric channel.
     - blocks rfi_shift as a check
     - The rfi bench runs at reltol = 1e-5, with vntol and abstol loosened so that the operating
       point converges at ss_cold, and with the carrier on each input in turn. shift_mv is the
       worse entry.
     - rfi at every corner prints both entries and mirror_pct; tests/test_measure.py picks the
       worse of two unequal entries in both orders. The tolerance study is in the design notes.
   * - R3-2
     - The pseudo-resistor's rectified offset builds up over Rps Cf, so the rfi bench read
       -0.003 mV where the steady state is about 0.2 mV at the input.
     - degrades margin, blind spot of the bench
     - rps_mv comes from a quasi-static null of the input-side device's mean current under a slow
       copy of the carrier amplitude found on the string's input node. An 8 MHz low-pass (100 kohm res_high_po,
       200 fF MIM) ahead of each string cuts that carrier from 71 mV to 4.8 mV.
     - rfi prints rps_mv and each string's offset at every corner; tests/test_measure.py checks the
       null against an exponential device.
   * - R3-3
     - The RFI margin (1.6 to 1.7 mV against 2 mV) would not survive the drawn n-well, junctions and
       wiring on the tail.
     - blocks rfi_shift after extraction
     - C_T is printed in parts from the operating point. A 2 pF MIM from each gate to the tail brings
       C_T to 3.5 % of the tail capacitance, for a shift of 0.59 mV at tt on the schematic.
     - rfi at every corner, on the schematic and on the extracted core, with the predictor and the
       C_T parts beside the simulated shift.
   * - R3-4
     - The S_fs leakage balance rested on the NMOS and PMOS junction models tracking. Halving or
       doubling the compensating junction moved the input common mode at ff_hot to -357 mV or
       +89 mV.
     - blocks input_cm on silicon
     - The x-side reset switch has its body on the switch's middle node, held at VCM while open, so
       its junctions see no dc at the input node. The compensating device is removed.
     - make review-leak: 7.9, 4.8 and 2.6 mV at 0.5, 1 and 2 times the junction size (ff_hot,
       extracted core); project row input_cm at every corner in CI.
   * - R3-5
     - The sinks' and cascodes' margins at the output extremes had been read only at the operating
       point, with VCM at 0.53 to 0.56 V instead of 0.50 V.
     - degrades margin
     - None needed. Every device keeps its saturation at +-0.25 V differential output at all nine
       corners, the NMOS cascode by 5.0 U_T at 0 C and the sink with its cascode by 9.8 U_T at 70 C.
       VCM stays where it is.
     - make review-headroom (schematic core), recorded in the verification document.
   * - R4-1
     - ngspice's .noise gives the kit's junction leakage no noise and the pseudo-resistor devices
       about 1/280 of their equilibrium noise 4kT g_ds. With both added, the noise at ff_hot was
       5.97 uVrms against 4.72 uVrms from .noise, 3.12 uVrms of it from the reset switch's NMOS
       junction on each input.
     - blocks noise on silicon
     - The noise bench adds every such source as the noise of a resistor R = 4kT/S in a loop with a
       zero-volt source, copied onto the device by a current-controlled source, with S from the
       operating point. The reset switch on x is a PMOS (pfet_01v8_lvt, two 1 um fingers round one
       drain) with its n-well on the switch's middle node, and the folding sinks are degenerated.
       The model carries the same junction noise.
     - noise at every corner in CI (vn_uvrms with the sources, and each group on its own);
       tests/test_noise.py checks the method on a bare junction and a bare string device and that
       every junction on the watched nodes has a source. The string n-wells, in no netlist, are
       estimated in the verification document.
   * - R4-2
     - The gate gb of the pseudo-resistor's output-side device reached vg only through four
       L = 16 um diodes (1.1e12 ohm at tt, 3.6e13 ohm at ss_cold), so its operating point was
       wherever the solver stopped and it took seconds to settle after power-up.
     - degrades the string's balance after every start
     - Each string has minimum NMOS switches from vg to gb (a back-to-back pair) and to the chain
       nodes, closed by fs, so every start and every entry precharges them.
     - make review-gmin and the rps bench at the crossings, recorded in the verification document;
       the gmin_check and crossing_rps_pump items stay on the pending list with their new figures.
   * - R4-3
     - The startup bench applied no signal and read each waveform against its own last samples,
       so a channel held shorted would have passed.
     - blind spot of the bench
     - The bench drives a 1 mV, 20 kHz tone from power-up and times the state pin, the tone's gain
       within 1 % and the common modes, vcm, vgrps and both pseudo-resistor gates within 10 mV of
       their operating points from a steady-supply copy of the bias.
     - startup at every corner in CI. The channel misses 1 ms because vgrps settles in several
       milliseconds, which stays on the pending list with the attempts in the design notes.
   * - R4-4
     - The OTA gave 74.9 to 75.2 dB of open-loop gain against the review's 80 dB, so the gain sat
       0.26 dB above its floor.
     - degrades margin
     - The folding sinks carry 5 kohm of degeneration with their own degenerated reference and a
       higher cascode bias, for 80.7 to 81.1 dB. The followers' input device went to L = 4 um, so
       they give 0.995 instead of 0.983.
     - stab (a0_db) and ac (gain_db) at every corner in CI.
   * - R4-5
     - The headroom run left out the tail and the followers, the thd bench read its 1 % crossing
       from four levels (15.10 against 14.70 mVpp at tt), and the rfi bench's convergence was shown
       at tt only.
     - degrades margin
     - The headroom run prints the tail source, the tail cascode and the followers at both output
       peaks, and over 30 mismatch samples at ss_cold. The thd bench searches the crossing to
       within 1 % of its value. The rfi bench was run against ten times tighter tolerances at three
       corners.
     - make review-headroom, the thd bench at every corner in CI, make review-rfi-convergence;
       the last two are recorded in the verification document.
   * - R4-6
     - make channel stopped on a fresh clone because only .ci/run set up the Python environment
       that the benches' post steps import.
     - blocks the main job for a user
     - Every Makefile target that runs a post step or a test makes build/venv when it is missing
       and puts it first on the path. .ci/run calls make check.
     - CI on a clean clone with an empty HOME; make channel run alone on a fresh clone.
   * - R4-7
     - The kit's transistor models carry no well-to-substrate junction, so the n-wells of the
       string devices, the leak diodes and the gate-side switch leak from floating nodes in no
       figure. Two diode models of the kit disagree by orders of magnitude; with the deep n-well
       diode model the pump goes from -35.8 to +110 mV at tt_hot, and with the n-well model the
       well on xpq adds about 1.3 uVrms at ff_hot.
     - open; may block rps_pump and noise on silicon
     - None yet. The leakage of a drawn well needs a measured or better-modelled figure before a
       fix can be chosen.
     - The estimates are in the design notes and the verification document; the item is on the
       pending list.
   * - R4-8
     - An electrode fall from +0.3 to -0.3 V against vref_e after entry leaves the gain below its
       limit at ff, 70 C.
     - limits use
     - Range stated at entry; reset restores the gain.
     - None; benches hold the electrode dc fixed.
