ishex rps: pseudo-resistor alone under the full output swing
vdd vdd 0 {vdd}
iiref vdd iref 1u
riref vdd iref 10meg
xbias vdd 0 iref vcm vgrps vbp vbpc vbn vbnc ishex_bias
ecopy vcmq 0 vcm 0 1

* the precharge opens at a zero crossing of b, 1 ms in, as at an entry
vfs fs 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)

* output side 0.50 +- 0.25 V at 1 kHz; the input side of each copy sits at its own offset from VCM
vb b vcmq dc 0 sin(0 0.25 1k)
xr1 a1 b vgrps 0 fs ishex_pseudores
va1 a1 vcmq -0.1
xr2 a2 b vgrps 0 fs ishex_pseudores
va2 a2 vcmq -0.03
xr3 a3 b vgrps 0 fs ishex_pseudores
va3 a3 vcmq 0
xr4 a4 b vgrps 0 fs ishex_pseudores
va4 a4 vcmq 0.03
xr5 a5 b vgrps 0 fs ishex_pseudores
va5 a5 vcmq 0.1
xr6 a6 b vgrps 0 fs ishex_pseudores
va6 a6 vcmq 0.2
xr7 a7 b vgrps 0 fs ishex_pseudores
va7 a7 vcmq 0.4

* the inner nodes settle over about a second: the last 200 ms are read, and 200 ms before them for the drift
.control
tran 20u 2 0 20u
foreach copy 1 2 3 4 5 6 7
  meas tran late avg i(va$copy) from=1.8 to=2
  meas tran early avg i(va$copy) from=1.4 to=1.6
  echo "imean_$copy = $&late"
  echo "iearly_$copy = $&early"
end
.endc
.end
