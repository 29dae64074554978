ishex thd: distortion of a 1 kHz sine against input level
.include benches/dut.spice
.include benches/fixture.spice
.param amp=0.010

* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vsp elp elc dc 0 sin(0 {amp/4} 1k)
vsn eln elc dc 0 sin(0 {-amp/4} 1k)

.save v(outp) v(outn) v(xdut.op) v(xdut.on) v(xdut.vcm) v(xdut.xp) v(xdut.xn)
.control
set wr_singlescale
set wr_vecnames
op
let xcm_mv = ((v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm))*1000
echo "xcm_mv = $&xcm_mv"

* two periods to settle, two to read; the file name carries the level in uVpp
set low_level = 0
set high_level = 0
foreach level 10000 14000 20000 28000
  alterparam amp = $level*1e-6
  reset
  tran 1u 4m 0 1u
  let vd = v(outp) - v(outn)
  let ocm = (v(xdut.op) + v(xdut.on))/2 - v(xdut.vcm)
  set fname = thd_{$level}.txt
  wrdata $fname vd ocm
  linearize vd
  let phase = 2*pi*1k*(time - 2m)
  let keep = (time ge 2m) * (time lt 4m)
  let first = sqrt(mean(keep*vd*cos(phase))^2 + mean(keep*vd*sin(phase))^2)
  let harmonic_power = 0
  foreach k 2 3 4 5 6 7 8 9
    let harmonic_power = harmonic_power + mean(keep*vd*cos($k*phase))^2 + mean(keep*vd*sin($k*phase))^2
  end
  let thd = 100*sqrt(harmonic_power)/first
  if thd < 1
    set low_level = $level
    set low_thd = "$&thd"
  else
    if $high_level = 0
      set high_level = $level
      set high_thd = "$&thd"
    end
  end
end

* regula falsi on log THD against log level between the two levels that straddle 1 %, until
* THD is within 1 % of its own value, which puts the level within about 0.5 %
if $low_level > 0
if $high_level > 0
  repeat 5
    let next = floor(exp(ln($low_level) - ln($low_thd)*(ln($high_level) - ln($low_level))/(ln($high_thd) - ln($low_thd))) + 0.5)
    set level = "$&next"
    alterparam amp = $level*1e-6
    reset
    tran 1u 4m 0 1u
    let vd = v(outp) - v(outn)
    set fname = thd_search_{$level}.txt
    wrdata $fname vd
    linearize vd
    let phase = 2*pi*1k*(time - 2m)
    let keep = (time ge 2m) * (time lt 4m)
    let first = sqrt(mean(keep*vd*cos(phase))^2 + mean(keep*vd*sin(phase))^2)
    let harmonic_power = 0
    foreach k 2 3 4 5 6 7 8 9
      let harmonic_power = harmonic_power + mean(keep*vd*cos($k*phase))^2 + mean(keep*vd*sin($k*phase))^2
    end
    let thd = 100*sqrt(harmonic_power)/first
    echo "search: $level uVpp, $&thd %"
    if abs(ln(thd)) < 0.01
      break
    end
    if thd < 1
      set low_level = $level
      set low_thd = "$&thd"
    else
      set high_level = $level
      set high_thd = "$&thd"
    end
  end
end
end
.endc
.end
