* the OTA with its bias in unity feedback, each input held off its output by a swept offset, so
* the output swings while the inputs show the error the gain leaves
xbias vdd 0 iref vcm vgrps vbp vbpc vbn vbnc ishex_bias
xcore vdd 0 xp xn op on op on vcm vbp vbpc vbn vbnc ishex_core
vdd vdd 0 {vdd}
iiref vdd iref 1u
riref vdd iref 10meg
bxp xp 0 v = v(op) + v(offset)
bxn xn 0 v = v(on) - v(offset)
voffset offset 0 0
.nodeset v(vcm)=0.53 v(op)=0.53 v(on)=0.53
.options reltol=1e-7

.control
set wr_singlescale
set wr_vecnames
dc voffset -0.4 0.4 0.01
let output = v(op) - v(on)
let error = v(xp) - v(xn)
wrdata ota.txt output error
.endc
.end
