ishex noise: input-referred noise from 0.5 Hz to 5 kHz
.include benches/dut.spice
.include benches/fixture.spice

* .noise gives the junctions and the pseudo-resistor channels too little noise; these sources add it
.include benches/noise_sources.spice

* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

* the signal source sits in the positive electrode, the negative one on vref
vcm elc 0 {vdd/2}
vsig elp elc dc 0 ac 1
vsn eln elc 0

.control
set wr_singlescale
set wr_vecnames
op
let xcm_mv = ((v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm))*1000
echo "xcm_mv = $&xcm_mv"

* the summary at 10 points a decade keeps each device's share in the log; noise leaves the
* integrated plot current and the density plot just before it, whose numbers move with the op runs
noise v(outp, outn) vsig dec 10 0.5 5k 10
print all > noise_share.txt
let vn_uvrms = inoise_total*1e6
let on_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "onoise_uvrms = $&on_uvrms"

* the density at 20 points a decade for the datasheet's curve
noise v(outp, outn) vsig dec 20 0.5 5k
setplot previous
wrdata noise_density.txt inoise_spectrum
.endc
.end
