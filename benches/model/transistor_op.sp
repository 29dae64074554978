* the whole channel in normal operation: its operating point, the string levels and the gain, at the
* rfi bench's tolerances, under which the operating point converges at every corner
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel
.include %root%/benches/fixture.spice
.options %options%

vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vrfp elp elc dc 0 ac 0.5
vrfn eln elc dc 0 ac -0.5

.control
op
let vg = v(xdut.xframe.vgrps)
let level_p = v(xdut.xframe.xpq)
let level_n = v(xdut.xframe.xnq)
echo "rps_gate = $&vg"
echo "rps_level_p = $&level_p"
echo "rps_level_n = $&level_n"
wrnodev %nodes%
ac lin 1 1k 1k
let gain = real(v(outp, outn))
echo "gain_signed = $&gain"
.endc
.end
