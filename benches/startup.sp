ishex startup: supply ramp in 10 us, reset released at full supply, no test request
.include benches/powerup.spice
vel elp 0 pwl(0 0 10u {vdd/2})
vtie eln elp 0
vten test_en 0 0

.save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on) v(state0) v(state1)
.control
set wr_singlescale
set wr_vecnames
tran 50n 2m 0 500n uic
meas tran t_normal when v(state0)=0.9 rise=1
let icm = (v(xdut.xp) + v(xdut.xn))/2
let ocm = (v(xdut.op) + v(xdut.on))/2
let vd = v(outp) - v(outn)
wrdata startup.txt icm ocm vd
.endc
.end
