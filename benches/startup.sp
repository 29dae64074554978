ishex startup: supply ramp in 10 us, reset released at full supply, no test request
.include spice/ishex_core.spice
.include spice/ishex_cin.spice
.include spice/ishex_channel.spice
.include benches/sequencer.spice
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel

* supply and references ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
iiref vdd iref pwl(0 0 10u 1u)
riref vdd iref 10meg
vrefs refs 0 pwl(0 0 10u {vdd/2})
rref refs vref_e 1k
vtests tests 0 pwl(0 0 10u 0.1)
rtest tests vtest 1k
vel elp 0 pwl(0 0 10u {vdd/2})
rinp elp inp 50
rinn elp inn 50
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

vrst rst_n 0 pwl(0 0 11u 0 11.001u {vdd})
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
