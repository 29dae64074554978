* the model under a carrier on inp through 50 ohm, from 10 us
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel_model
.include %root%/benches/fixture.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vrfp elp elc dc 0 sin(0 %amplitude% %frequency% 10u) ac 0.5
vrfn eln elc dc 0 ac -0.5

.save v(outp) v(outn) @n.xdut.nmodel[switch_drop_p] @n.xdut.nmodel[rps_battery_p] @n.xdut.nmodel[rps_battery_n] @n.xdut.nmodel[rps_carrier_p]
.control
op
ac lin 1 1k 1k
let gain = real(v(outp, outn))
echo "gain_signed = $&gain"
set gain = "$&gain"
tran %step% 40u 0 %step%
let vd = v(outp) - v(outn)
meas tran vd_before avg vd from=5u to=10u
meas tran vd_after avg vd from=30u to=40u
meas tran sel_before avg @n.xdut.nmodel[switch_drop_p] from=5u to=10u
meas tran sel_after avg @n.xdut.nmodel[switch_drop_p] from=30u to=40u
meas tran battery_p avg @n.xdut.nmodel[rps_battery_p] from=35u to=40u
meas tran battery_n avg @n.xdut.nmodel[rps_battery_n] from=35u to=40u
meas tran carrier_q avg @n.xdut.nmodel[rps_carrier_p] from=35u to=40u
let channel = 1000*(vd_after - vd_before)/$gain
let switch = 1000*(sel_after - sel_before)
let rps = 1000*(battery_p - battery_n)/$gain
let carrier_rps = 1000*carrier_q
echo "channel_mv = $&channel"
echo "switch_mv = $&switch"
echo "rps_mv = $&rps"
echo "carrier_rps_mv = $&carrier_rps"
.endc
.end
