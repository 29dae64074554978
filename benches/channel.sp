ishex channel: from power-up and reset through both test steps to normal operation, then a 1 mV electrode step
.include benches/powerup.spice

* the test request is already up when reset is released
vten test_en 0 pwl(0 0 2u 0 2.001u {vdd})

* the electrode step follows the state pin's edge to 3 by 2 us, the reaction of a tester
astate [d_state1 d_state0] d_normal normal_gate
.model normal_gate d_and(rise_delay=2u fall_delay=1n)
astep [d_normal] [stepv] step_out
.model step_out dac_bridge(out_low=0 out_high=1m t_rise=10n t_fall=10n)
vcm elc 0 pwl(0 0 10u {vdd/2})
estep elp elc stepv 0 1
vsn eln elc 0

.save v(outp) v(outn) v(state1) v(state0) v(stepv) v(vdd) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 20n 1.8m 0 200n uic
meas tran t_normal when v(state0)=0.9 rise=2
meas tran supply avg i(vdd) from=1.65m to=1.8m
meas tran vsupply avg v(vdd) from=1.65m to=1.8m
let power_uw = -supply*vsupply*1e6
echo "power_uw = $&power_uw"
let vd = v(outp) - v(outn)
wrdata channel.txt vd v(state1) v(state0) v(stepv)
.endc
.end
