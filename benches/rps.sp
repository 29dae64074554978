ishex rps: pseudo-resistor alone under the full output swing
vdd vdd 0 {vdd}
iiref vdd iref 1u
riref vdd iref 10meg
xbias vdd 0 iref vcm vgrps vbp vbpc vbn vbnc ishex_bias
ecopy vcmq 0 vcm 0 1

* the swing copy: input side on VCM, output side 0.50 +- 0.25 V at 1 kHz
xswing a1 b1 vgrps 0 ishex_pseudores
va1 a1 vcmq 0
vb1 b1 vcmq dc 0 sin(0 0.25 1k)

* the resistance copy: 10 mV dc across it
xdc a2 b2 vgrps 0 ishex_pseudores
va2 a2 vcmq 0.01
vb2 b2 vcmq 0

.control
op
let rps_ohm = 0.01/(-i(va2))
echo "rps_ohm = $&rps_ohm"

* the inner nodes settle over about a second, so the last 200 ms are read and compared with earlier ones
tran 20u 2 0 20u
meas tran imean avg i(va1) from=1.8 to=2
meas tran iearly avg i(va1) from=1.4 to=1.6
let null_mv = imean*rps_ohm*1000
let early_mv = iearly*rps_ohm*1000
echo "rps_null_mv = $&null_mv"
echo "rps_null_early_mv = $&early_mv"
.endc
.end
