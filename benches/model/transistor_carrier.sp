* the whole channel under a carrier on inp through 50 ohm, starting from the operating point of the
* op deck: its node voltages hold the channel's nodes while the transient's own operating point is
* found, because tighter tolerances keep that one from converging at ss_cold
xdut vdd 0 inp inn vref_e iref vtest outp outn el sh fs tp ishex_channel
.include %root%/benches/fixture.spice
.include %initial%
.options %options%

vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vrfp elp elc dc 0 sin(0 %amplitude% %frequency% 10u) ac 0.5
vrfn eln elc dc 0 ac -0.5

* input-side devices of both strings at 13 inner voltages each, outer terminals driven slowly
%probes%
vqa_p qa_p 0 dc 0 sin(0 0 10)
vqa_n qa_n 0 dc 0 sin(0 0 10)
vqg qg 0 0

.save v(outp) v(outn) v(inp) v(xdut.xframe.ep) v(xdut.xframe.xpq) v(xdut.xframe.xnq) v(xdut.xframe.vgrps)
.control
tran %tran%
let vd = v(outp) - v(outn)
meas tran vd_before avg vd from=5u to=10u
meas tran vd_after avg vd from=30u to=40u
let sel = v(xdut.xframe.ep) - v(inp)
meas tran sel_before avg sel from=5u to=10u
meas tran sel_after avg sel from=30u to=40u
meas tran qp_pp pp v(xdut.xframe.xpq) from=30u to=40u
meas tran qn_pp pp v(xdut.xframe.xnq) from=30u to=40u
let channel = 1000*(vd_after - vd_before)/%gain%
let switch = 1000*(sel_after - sel_before)
echo "channel_mv = $&channel"
echo "switch_mv = $&switch"

* each probe's mean current over one period of a 10 Hz copy of its string's carrier
alter @vrfp[sin] = [ 0 0 100meg 10u ]
alter vqg dc = %gate%
let amplitude_p = qp_pp/2
let amplitude_n = qn_pp/2
alter @vqa_p[sin] = [ %level_p% $&amplitude_p 10 0 ]
alter @vqa_n[sin] = [ %level_n% $&amplitude_n 10 0 ]
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  let inner_p = %level_p% + (0.05*$step - 0.05)*amplitude_p
  let inner_n = %level_n% + (0.05*$step - 0.05)*amplitude_n
  alter vq_p_{$step} dc = $&inner_p
  alter vq_n_{$step} dc = $&inner_n
  echo "rps_inner_p_{$step} = $&inner_p"
  echo "rps_inner_n_{$step} = $&inner_n"
  save i(vq_p_{$step}) i(vq_n_{$step})
end
tran 0.5m 200m 0 0.5m
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran mean_p avg i(vq_p_{$step}) from=100m to=200m
  meas tran mean_n avg i(vq_n_{$step}) from=100m to=200m
  echo "rps_mean_p_{$step} = $&mean_p"
  echo "rps_mean_n_{$step} = $&mean_n"
end
.endc
.end
