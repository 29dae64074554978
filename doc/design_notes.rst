Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. The
runs named are schematic simulations at the corner given.

Pseudo-resistor on low-threshold devices
----------------------------------------

A first pseudo-resistor of pfet_01v8_lvt fingers (W = 0.42 um, L = 2 um) measured 1.9e11 ohm at tt
with its gates on a diode-connected replica, against the 1e12 ohm floor. At the 50 fA a finger that
the floor needs, the low-threshold device wants its gate above its source (V_sg near -0.13 V at tt),
and a diode-connected replica cannot bias a gate above its own source. The elements and the replica
now use pfet_01v8 (W = 0.42 um, L = 4 um), whose replica sits at V_sg of 0.2 to 0.4 V in saturation.
With an ideal 10 pA into a 200-finger replica the string measured 3.4e12 ohm at tt, 3.1e12 ohm at
ss_cold and 2.0e12 ohm at ff_hot.

A bare replica node does not converge
-------------------------------------

The operating point failed at ss_cold (gmin and source stepping both failed, and the transient
operating point left the replica node at 0.49 V) when the pseudo-resistors hung straight on a
replica diode fed by 10 pA. The gate line is driven through a buffer in the bias block.

The output swing does not divide over the four elements at 1 kHz
----------------------------------------------------------------

The plan splits the 0.25 V output peak over four elements, about 63 mV each. An ac run of the
string alone at tt puts 91 % of the output swing across the output-side device and under 0.3 % on
the next node, because at 1 kHz the 5 fF node loads (about 30 Gohm) are far below the channel
resistances (about 5e11 ohm each). The division is resistive only below about 0.1 Hz. That device
then rectifies the swing, through its channel and through its source-to-well junction, which
forward-biases at the negative output peak. A run of the string alone at 0.50 +- 0.25 V, 1 kHz,
gave a mean current that needs the input side about 35 mV off VCM for zero (tt, 3 s).

Bootstrapping each gate to its own element's midpoint through a 200 fF MIM did not help. The
midpoints hardly move at 1 kHz, and the gate nodes, held only by a leak pair of about 1e15 ohm,
settle over minutes, far longer than any transient that can be run. That variant was dropped; the
case stays open as the project row rps_pump.
