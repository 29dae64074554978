* the pseudo-resistor's input-side device as drawn, gate at the replica's bias: current against the
* inner voltage at the string's level, then against the outer voltage with the inner one held low
%device%
vqa qa 0 %level%
vqi qi 0 %level%
vqg qg 0 %gate%
.options reltol=1e-7 abstol=1e-22

.control
set wr_singlescale
set wr_vecnames
dc vqi %inner_low% %inner_high% 0.002
let current = -i(vqa)
wrdata inner.txt current
alter vqi dc = %held%
dc vqa %outer_low% %outer_high% 0.002
let current = -i(vqa)
wrdata outer.txt current
.endc
.end
