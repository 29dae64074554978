* the model under a 1 kHz sine, level by level
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel_model
.include %root%/benches/fixture.spice
.param amp=0.010

vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vsp elp elc dc 0 sin(0 {amp/4} 1k)
vsn eln elc dc 0 sin(0 {-amp/4} 1k)

.control
set wr_singlescale
set wr_vecnames
foreach level %levels%
  alterparam amp = $level*1e-6
  reset
  tran 1u 4m 0 1u
  let vd = v(outp) - v(outn)
  set fname = model_thd_{$level}.txt
  wrdata $fname vd
end
.endc
.end
