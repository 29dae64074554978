ishex startup: supply ramp in 10 us, reset released at full supply, a 20 kHz tone on the electrodes throughout
.include benches/powerup.spice

* 1 mV peak differential around the body reference, on from power-up. It crosses zero at the clock
* edge that opens fs into normal operation (5 us + 85 periods), so the release leaves x no offset.
vcm elc 0 pwl(0 0 10u {vdd/2})
vsp elp elc sin(0 0.5m 20k 5u)
vsn eln elc sin(0 -0.5m 20k 5u)
vten test_en 0 0

* final bias values: a copy of the bias block on a steady supply, read at the run's operating point.
* The replica loop settles over milliseconds, so the run's own end is no final value for it. The run
* starts from that operating point rather than with uic, which leaves the channel at zero, because
* every source of the channel is at zero at time zero.
vddq vddq 0 {vdd}
iirefq vddq irefq 1u
rirefq vddq irefq 10meg
xbiasq vddq 0 irefq vcmq vgrpsq vbpq vbpcq vbnq vbncq ishex_bias

.save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on) v(state0) v(state1) v(xdut.vcm)
+ v(xdut.xframe.vgrps) v(xdut.xframe.xrpsp.gb) v(xdut.xframe.xrpsn.gb) v(vcmq) v(vgrpsq)
.control
set wr_singlescale
set wr_vecnames
tran 50n 8m 0 500n
let final_vcm_v = v(vcmq)[0]
let final_vgrps_v = v(vgrpsq)[0]
echo "final_vcm_v = $&final_vcm_v"
echo "final_vgrps_v = $&final_vgrps_v"
let icm = (v(xdut.xp) + v(xdut.xn))/2
let ocm = (v(xdut.op) + v(xdut.on))/2
let vd = v(outp) - v(outn)
wrdata startup.txt icm ocm vd v(xdut.vcm) v(xdut.xframe.vgrps) v(xdut.xframe.xrpsp.gb) v(xdut.xframe.xrpsn.gb) v(state1) v(state0)
.endc
.end
