* the whole channel in normal operation, as the ac and noise benches drive it
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel
.include %root%/benches/fixture.spice
.include %root%/benches/noise_sources.spice

* a copy of the frame's pseudo-resistor feed resistor, at 1 V
%filter%
vfilter filter 0 1

vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vsp elp elc dc 0 ac 0.5
vsn eln elc dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames
op
let supply_ua = -i(vdd)*1e6
let ref_v = v(iref)
let vcm_v = v(xdut.vcm)
let xcm_v = (v(xdut.xp) + v(xdut.xn))/2
let out_v = (v(outp) + v(outn))/2
let q_v = v(xdut.xframe.xpq)
let gate_v = v(xdut.xframe.vgrps)
echo "supply_ua = $&supply_ua"
echo "iref_v = $&ref_v"
echo "vcm_v = $&vcm_v"
echo "xcm_v = $&xcm_v"
echo "out_v = $&out_v"
echo "rps_level_v = $&q_v"
echo "rps_gate_v = $&gate_v"
let filter_ohm = -1/i(vfilter)
echo "filter_ohm = $&filter_ohm"
show m : w l nf m gm gmbs gds id vds vgs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbs capbd > show_m.txt
show d : all > show_d.txt
listing e > listing.txt

* the pair's g_p from a second operating point at 2 % more reference current
alter iiref dc = 1.02u
op
show m : w l nf m gm gmbs id vds vgs > show_m2.txt
alter iiref dc = 1u
op

ac dec 20 10m 10meg
let gain = v(outp, outn)
let follower = v(outp, outn)/v(xdut.op, xdut.on)
wrdata ac.txt gain follower

noise v(outp, outn) vsp dec 10 0.5 5k
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
