ishex rfi: baseline shift under an 80 mV, 100 MHz carrier on each electrode in turn
.include benches/dut.spice
.include benches/fixture.spice

* rectification needs reltol 1e-5, where the mirror-image entries agree. The absolute tolerances are
* loosened because the pseudo-resistor's gate nodes, near 1e17 ohm at ss_cold, keep the operating point
* from converging under the default ones; at tt the shift agrees with vntol 1e-8 and abstol 1e-12.
.options reltol=1e-5 vntol=1e-3 abstol=1e-10


* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

* carrier through 50 ohm from 10 us, on inp first
vcm elc 0 {vdd/2}
vrfp elp elc dc 0 sin(0 80m 100meg 10u) ac 0.5
vrfn eln elc dc 0 sin(0 0 100meg 10u) ac -0.5

* input-side device of a pseudo-resistor string, as drawn in ishex_pseudores, held at 13 inner
* voltages while its outer terminal carries a slow copy of the carrier
.subckt rps_probe qa qg
xm0 qa qg q0 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq0 q0 0 0
xm1 qa qg q1 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq1 q1 0 0
xm2 qa qg q2 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq2 q2 0 0
xm3 qa qg q3 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq3 q3 0 0
xm4 qa qg q4 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq4 q4 0 0
xm5 qa qg q5 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq5 q5 0 0
xm6 qa qg q6 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq6 q6 0 0
xm7 qa qg q7 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq7 q7 0 0
xm8 qa qg q8 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq8 q8 0 0
xm9 qa qg q9 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq9 q9 0 0
xm10 qa qg q10 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq10 q10 0 0
xm11 qa qg q11 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq11 q11 0 0
xm12 qa qg q12 qa sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vq12 q12 0 0
.ends rps_probe

* one probe for each string in each entry: p side then n side, carrier on inp then on inn
xprobe1 qa1 qg rps_probe
vqa1 qa1 0 dc 0 sin(0 0 10)
xprobe2 qa2 qg rps_probe
vqa2 qa2 0 dc 0 sin(0 0 10)
xprobe3 qa3 qg rps_probe
vqa3 qa3 0 dc 0 sin(0 0 10)
xprobe4 qa4 qg rps_probe
vqa4 qa4 0 dc 0 sin(0 0 10)
vqg qg 0 0

.save v(xdut.xframe.vgrps) v(xdut.vcm) v(outp) v(outn) v(inp) v(inn) v(xdut.xframe.ep) v(xdut.xframe.en) v(xdut.xp) v(xdut.xn) v(xdut.xframe.xpq) v(xdut.xframe.xnq) v(xdut.op) v(xdut.on)
.control
set wr_singlescale
set wr_vecnames

* the carrier and the predictor's window within the 1 us of the gates, as the post step reads them
let carrier_hz = 100meg
let window_start = 35.05u
let window_stop = 35.95u
echo "carrier_hz = $&carrier_hz"
echo "window_start = $&window_start"
echo "window_stop = $&window_stop"

op
let xcm_mv = ((v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm))*1000
echo "xcm_mv = $&xcm_mv"
let vg = v(xdut.xframe.vgrps)
let vxp = v(xdut.xframe.xpq)
let vxn = v(xdut.xframe.xnq)
echo "rps_gate = $&vg"
echo "rps_node_p = $&vxp"
echo "rps_node_n = $&vxn"
set rps_gate = "$&vg"
set rps_level_p = "$&vxp"
set rps_level_n = "$&vxn"

* the predictor reads the pair's operating point and finds the pair by its connections
show m : w l nf m gm gmbs id vds cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbs capbd > show_m.txt
show d : all > show_d.txt
listing e > listing.txt

* signed midband gain for input referral (the channel inverts)
ac lin 1 1k 1k
let gain = real(v(outp, outn))
echo "gain_signed = $&gain"
set gain = "$&gain"

* each entry: means over whole carrier periods before and after, carrier amplitudes, 1 us of the gates
foreach run 1 2
  set entry = p
  if $run = 2
    set entry = n
    alter @vrfp[sin] = [ 0 0 100meg 10u ]
    alter @vrfn[sin] = [ 0 80m 100meg 10u ]
  end
  tran 0.25n 40u 0 0.5n
  let vd = v(outp) - v(outn)
  meas tran vd_before avg vd from=5u to=10u
  meas tran vd_mid avg vd from=25u to=30u
  meas tran vd_after avg vd from=30u to=40u
  let sel = v(xdut.xframe.e$entry) - v(in$entry)
  meas tran sel_before avg sel from=5u to=10u
  meas tran sel_after avg sel from=30u to=40u
  meas tran xp_pp pp v(xdut.xp) from=30u to=40u
  meas tran xn_pp pp v(xdut.xn) from=30u to=40u
  meas tran qp_pp pp v(xdut.xframe.xpq) from=30u to=40u
  meas tran qn_pp pp v(xdut.xframe.xnq) from=30u to=40u
  meas tran op_pp pp v(xdut.op) from=30u to=40u
  let channel = 1000*(vd_after - vd_before)/$gain
  let channel_mid = 1000*(vd_mid - vd_before)/$gain
  let switch = 1000*(sel_after - sel_before)
  let amp_xp = 1000*xp_pp/2
  let amp_xn = 1000*xn_pp/2
  let amp_qp = 1000*qp_pp/2
  let amp_qn = 1000*qn_pp/2
  let amp_op = 1000*op_pp/2
  echo "channel_$entry = $&channel"
  echo "channel_mid_$entry = $&channel_mid"
  echo "sel_$entry = $&switch"
  echo "carrier_xp_$entry = $&amp_xp"
  echo "carrier_xn_$entry = $&amp_xn"
  echo "carrier_rps_p_$entry = $&amp_qp"
  echo "carrier_rps_n_$entry = $&amp_qn"
  echo "carrier_op_$entry = $&amp_op"
  set amp_{$entry}_p = "$&qp_pp"
  set amp_{$entry}_n = "$&qn_pp"

  * only 1 us of the gates goes to the predictor: the whole run would be tens of megabytes
  let below = time lt 35u
  let first = mean(below)*length(time) - 1
  let inside = time le 36u
  let last = mean(inside)*length(time) - 1
  let tw = time[$&first,$&last]
  let xp = v(xdut.xp)[$&first,$&last]
  let xn = v(xdut.xn)[$&first,$&last]
  setscale tw
  set fname = carrier_{$entry}.txt
  wrdata $fname xp xn
end

* the pseudo-resistor's part settles over Rps Cf, seconds, so it is found quasi-statically: each
* probe's mean current over one period of a 10 Hz copy of its string's carrier, at inner voltages from
* -0.05 to +0.55 amplitudes in twentieths around the string's own level. At 10 Hz the device follows
* the carrier without delay and its charging current averages out over the period.
alter @vrfp[sin] = [ 0 0 100meg 10u ]
alter @vrfn[sin] = [ 0 0 100meg 10u ]
alter vqg dc = $rps_gate
foreach group 1 2 3 4
  if $group = 1
    let level = $rps_level_p
    let amplitude = $amp_p_p/2
  end
  if $group = 2
    let level = $rps_level_n
    let amplitude = $amp_p_n/2
  end
  if $group = 3
    let level = $rps_level_p
    let amplitude = $amp_n_p/2
  end
  if $group = 4
    let level = $rps_level_n
    let amplitude = $amp_n_n/2
  end
  alter @vqa{$group}[sin] = [ $&level $&amplitude 10 0 ]
  echo "rps_amplitude_$group = $&amplitude"
  echo "rps_level_$group = $&level"
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
    let inner = level + (0.05*$step - 0.05)*amplitude
    alter @v.xprobe{$group}.vq{$step}[dc] = $&inner
    echo "rps_inner_{$group}_{$step} = $&inner"
  end
end
foreach group 1 2 3 4
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
    save i(v.xprobe{$group}.vq{$step})
  end
end
tran 0.5m 200m 0 0.5m
foreach group 1 2 3 4
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
    meas tran mean_{$group}_{$step} avg i(v.xprobe{$group}.vq{$step}) from=100m to=200m
    let mean = mean_{$group}_{$step}
    echo "rps_mean_{$group}_{$step} = $&mean"
  end
end
.endc
.end
