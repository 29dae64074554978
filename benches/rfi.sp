ishex rfi: baseline shift under an 80 mV, 100 MHz carrier on one electrode
.include spice/ishex_core.spice
.include benches/fixture.spice

* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

* carrier through 50 ohm on the positive electrode from 20 us
vcm elc 0 {vdd/2}
vrf elp elc dc 0 sin(0 80m 100meg 20u) ac 0.5
vsn eln elc dc 0 ac -0.5

.save v(outp) v(outn) v(inp) v(xdut.ep) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on) v(xdut.vcm) v(xdut.xrpsp.m1)
.control
set wr_singlescale
set wr_vecnames
op
let xcm_mv = ((v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm))*1000
echo "xcm_mv = $&xcm_mv"
* the predictor reads the pair's operating point and finds the pair by its connections
show m : w l nf m gm gmbs id cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbs capbd > show_m.txt
show d : all > show_d.txt
listing e > listing.txt

* signed midband gain for input referral (the channel inverts)
ac lin 1 1k 1k
let gain = real(v(outp, outn))
echo "gain_signed = $&gain"
set gain = "$&gain"

* channel under the carrier; means over whole carrier periods
tran 0.25n 170u 10u 0.5n
let vd = v(outp) - v(outn)
meas tran vd_before avg vd from=10u to=20u
meas tran vd_after avg vd from=150u to=170u
let sel = v(xdut.ep) - v(inp)
meas tran sel_before avg sel from=10u to=20u
meas tran sel_after avg sel from=150u to=170u
meas tran xp_pp pp v(xdut.xp) from=160u to=170u

* the pseudo-resistor's first device rectifies the carrier and charges its inner node; over Rps Cf the
* whole of that dc reaches the output, far later than this run, so it is read at the node and added
let battery = v(xdut.xrpsp.m1) - v(xdut.xp)
meas tran bat_before avg battery from=10u to=20u
meas tran bat_mid avg battery from=100u to=120u
meas tran bat_after avg battery from=150u to=170u
let channel_mv = 1000*(vd_after - vd_before)/$gain
let switch_mv = 1000*(sel_after - sel_before)
echo "channel_shift_mv = $&channel_mv"
echo "switch_mv = $&switch_mv"
let xamp = xp_pp/2
let xamp_mv = 1000*xamp
echo "x_carrier_mv = $&xamp_mv"

* only 1 us of the gates goes to the predictor: the whole run would be hundreds of megabytes
let below = time lt 160u
let first = mean(below)*length(time) - 1
let inside = time le 161u
let last = mean(inside)*length(time) - 1
let tw = time[$&first,$&last]
let xp = v(xdut.xp)[$&first,$&last]
let xn = v(xdut.xn)[$&first,$&last]
setscale tw
wrdata carrier.txt xp xn

let rps_mv = 1000*(bat_after - bat_before)/abs($gain)
let rps_mid_mv = 1000*(bat_mid - bat_before)/abs($gain)
echo "rps_mid_mv = $&rps_mid_mv"
echo "rps_mv = $&rps_mv"
.endc
.end
