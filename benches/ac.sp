ishex ac: midband gain, corners and input common mode
.include benches/dut.spice
.include benches/fixture.spice

* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

* differential electrode signal around vref
vcm elc 0 {vdd/2}
vsp elp elc dc 0 ac 0.5
vsn eln elc dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames
op
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let xcm_mv = (xcm - v(xdut.vcm))*1000
let ocm_mv = ((v(xdut.op) + v(xdut.on))/2 - v(xdut.vcm))*1000
print v(xdut.vcm) xcm v(xdut.op) v(xdut.on) v(outp) v(outn) v(xdut.xframe.vgrps)
echo "xcm_mv = $&xcm_mv"
echo "ocm_mv = $&ocm_mv"

ac dec 20 10m 10meg
let gdb = vdb(outp, outn)
wrdata ac_gain.txt gdb
meas ac gain_db find gdb at=1k
let g3 = gain_db - 3
meas ac fhp when gdb=$&g3 rise=1
meas ac flp when gdb=$&g3 fall=last
let f_hp_hz = fhp
let f_lp_khz = flp/1000
echo "f_hp_hz = $&f_hp_hz"
echo "f_lp_khz = $&f_lp_khz"
.endc
.end
