ishex rfi: baseline shift under an 80 mV, 100 MHz carrier on one electrode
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

* pseudo-resistor alone: one copy under the carrier, one 10 mV off for its resistance
iiref2 vdd iref2 1u
riref2 vdd iref2 10meg
xbias2 vdd 0 iref2 vcm2 vgrps2 vbp2 vbpc2 vbn2 vbnc2 ishex_bias
xrpsc ra vcm2 vgrps2 0 ishex_pseudores
xrpsd rd vcm2 vgrps2 0 ishex_pseudores
vrpsc ra rac dc 0 sin(0 0 100meg)
erpsc rac 0 vcm2 0 1
vrpsd rd rdc dc 0.01
erpsd rdc 0 vcm2 0 1

.save v(outp) v(outn) v(inp) v(xdut.ep) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on) i(vrpsc) i(vrpsd)
.control
set wr_singlescale
set wr_vecnames
op
let xcm_mv = ((v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm))*1000
echo "xcm_mv = $&xcm_mv"
show m : gm gmbs gds id vgs vth vds cgg cgs cgd cgb cbs cbd cdd css > show_m.txt
listing e > listing.txt

* signed midband gain for input referral (the channel inverts)
ac lin 1 1k 1k
let gain = real(v(outp, outn))
echo "gain_signed = $&gain"
set gain = "$&gain"

* channel under the carrier; means over whole carrier periods
tran 0.25n 120u 10u 0.5n
meas tran vd_before avg v(outp,outn) from=10u to=20u
meas tran vd_after avg v(outp,outn) from=100u to=120u
let sel = v(inp) - v(xdut.ep)
meas tran sel_before avg sel from=10u to=20u
meas tran sel_after avg sel from=100u to=120u
meas tran xp_pp pp v(xdut.xp) from=110u to=120u
meas tran op_pp pp v(xdut.op) from=110u to=120u
let channel_mv = 1000*(vd_after - vd_before)/$gain
let switch_mv = 1000*(sel_after - sel_before)
echo "channel_shift_mv = $&channel_mv"
echo "switch_mv = $&switch_mv"
let xamp = xp_pp/2
echo "x_carrier_mv = $&xamp"
wrdata carrier.txt v(xdut.xp) v(xdut.xn)

* rps alone under the carrier amplitude found at the input node; fA currents need a tighter abstol
set xamp = "$&xamp"
alter @vrpsc[sin] = [ 0 $xamp 100meg ]
option abstol=1e-18
tran 0.25n 3u 0 0.5n
meas tran irect avg i(vrpsc) from=1u to=3u
meas tran idc avg i(vrpsd) from=1u to=3u
let rps_ohm = 0.01/idc
let rps_mv = 1000*irect*rps_ohm/abs($gain)
echo "rps_ohm = $&rps_ohm"
echo "rps_mv = $&rps_mv"
.endc
.end
