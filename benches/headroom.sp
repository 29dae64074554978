ishex headroom: dc margins of the OTA's sinks, cascodes and loads with each output held at a peak
.include benches/cells.spice
.param swing=0

* bias, core and followers with their adc loads
vdd vdd 0 {vdd}
iiref vdd iref 1u
riref vdd iref 10meg
xbias vdd 0 iref vcm vgrps vbp vbpc vbn vbnc ishex_bias
xcore vdd 0 xp xn op on op on vcm vbp vbpc vbn vbnc ishex_core
xsfp vdd 0 op outp vbp ishex_sf
xsfn vdd 0 on outn vbp ishex_sf
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* each source stands in for the charge on Cf at a signal peak: the loop holds xp at xn, so op and on
* settle swing above and below the level that the CMFB holds
vfbp op xp {swing}
vfbn on xn {-swing}

* the corner's temperature, for U_T
btemp tsense 0 v=temper
.nodeset v(vcm)=0.53 v(xp)=0.53 v(xn)=0.53 v(op)=0.53 v(on)=0.53

.control
op
let ut = 8.617333e-5*(v(tsense) + 273.15)
let rest = v(op)
let ut_mv = 1000*ut
echo "ut_mv = $&ut_mv"
set ut = "$&ut"
set rest = "$&rest"
set sink_margin = 1e3
set sink_units = 1e3
set cascode_margin = 1e3
set cascode_units = 1e3
set load_margin = 1e3
set load_units = 1e3
set load_cascode_margin = 1e3
set load_cascode_units = 1e3
set tail_margin = 1e3
set tail_cascode_margin = 1e3
set follower_margin = 1e3
set follower_source_margin = 1e3

* 10 mVpp at the input swings each output 0.25 V either way; high and low name the peak of op
foreach swing 0.25 -0.25
  set peak = low
  if $swing > 0
    set peak = high
  end
  alterparam swing = $swing
  reset
  op
  let op_shift_mv = 1000*(v(op) - $rest)
  let on_shift_mv = 1000*(v(on) - $rest)
  echo "op_{$peak}_op_shift_mv = $&op_shift_mv"
  echo "op_{$peak}_on_shift_mv = $&on_shift_mv"

  let vds = abs(@m.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vds])
  let margin = 1000*(vds - abs(@m.xcore.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "mt_op_{$peak}_margin_mv = $&margin"
  if margin < $tail_margin
    set tail_margin = "$&margin"
  end

  let vds = abs(@m.xcore.xota.xmtc.msky130_fd_pr__pfet_01v8[vds])
  let margin = 1000*(vds - abs(@m.xcore.xota.xmtc.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "mtc_op_{$peak}_margin_mv = $&margin"
  if margin < $tail_cascode_margin
    set tail_cascode_margin = "$&margin"
  end

  foreach follower p n
    let vds = abs(@m.xsf{$follower}.xmf.msky130_fd_pr__pfet_01v8_lvt[vds])
    let margin = 1000*(vds - abs(@m.xsf{$follower}.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "mf{$follower}_op_{$peak}_margin_mv = $&margin"
    if margin < $follower_margin
      set follower_margin = "$&margin"
    end

    let vds = abs(@m.xsf{$follower}.xms.msky130_fd_pr__pfet_01v8[vds])
    let margin = 1000*(vds - abs(@m.xsf{$follower}.xms.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "msf{$follower}_op_{$peak}_margin_mv = $&margin"
    if margin < $follower_source_margin
      set follower_source_margin = "$&margin"
    end
  end

  foreach side 1 2
    let vds = abs(@m.xcore.xota.xms{$side}.msky130_fd_pr__nfet_01v8_lvt[vds])
    let margin = 1000*(vds - abs(@m.xcore.xota.xms{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    let units = vds/$ut
    echo "ms{$side}_op_{$peak}_margin_mv = $&margin"
    echo "ms{$side}_op_{$peak}_vds_ut = $&units"
    if margin < $sink_margin
      set sink_margin = "$&margin"
    end
    if units < $sink_units
      set sink_units = "$&units"
    end

    let vds = abs(@m.xcore.xota.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vds])
    let margin = 1000*(vds - abs(@m.xcore.xota.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    let units = vds/$ut
    echo "mc{$side}_op_{$peak}_margin_mv = $&margin"
    echo "mc{$side}_op_{$peak}_vds_ut = $&units"
    if margin < $cascode_margin
      set cascode_margin = "$&margin"
    end
    if units < $cascode_units
      set cascode_units = "$&units"
    end

    let vds = abs(@m.xcore.xota.xml{$side}.msky130_fd_pr__pfet_01v8[vds])
    let margin = 1000*(vds - abs(@m.xcore.xota.xml{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
    let units = vds/$ut
    echo "ml{$side}_op_{$peak}_margin_mv = $&margin"
    echo "ml{$side}_op_{$peak}_vds_ut = $&units"
    if margin < $load_margin
      set load_margin = "$&margin"
    end
    if units < $load_units
      set load_units = "$&units"
    end

    let vds = abs(@m.xcore.xota.xmlc{$side}.msky130_fd_pr__pfet_01v8[vds])
    let margin = 1000*(vds - abs(@m.xcore.xota.xmlc{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
    let units = vds/$ut
    echo "mlc{$side}_op_{$peak}_margin_mv = $&margin"
    echo "mlc{$side}_op_{$peak}_vds_ut = $&units"
    if margin < $load_cascode_margin
      set load_cascode_margin = "$&margin"
    end
    if units < $load_cascode_units
      set load_cascode_units = "$&units"
    end
  end
end

echo "sink_margin_mv = $sink_margin"
echo "sink_vds_ut = $sink_units"
echo "cascode_margin_mv = $cascode_margin"
echo "cascode_vds_ut = $cascode_units"
echo "load_margin_mv = $load_margin"
echo "load_vds_ut = $load_units"
echo "load_cascode_margin_mv = $load_cascode_margin"
echo "load_cascode_vds_ut = $load_cascode_units"
echo "tail_margin_mv = $tail_margin"
echo "tail_cascode_margin_mv = $tail_cascode_margin"
echo "follower_margin_mv = $follower_margin"
echo "follower_source_margin_mv = $follower_source_margin"
.endc
.end
