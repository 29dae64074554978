* the model in normal operation: gain, corners and input noise
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel_model
.include %root%/benches/fixture.spice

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
ac dec 20 10m 10meg
let gain = v(outp, outn)
wrdata model_ac.txt gain
noise v(outp, outn) vsp dec 10 0.5 5k
let vn_uvrms = inoise_total*1e6
echo "model_vn_uvrms = $&vn_uvrms"
setplot previous
wrdata model_noise.txt inoise_spectrum
.endc
.end
