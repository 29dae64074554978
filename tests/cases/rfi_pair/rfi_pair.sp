rfi pair with cascoded tail under a 100 MHz carrier
xdut gp gn dp dn vbt vbc vdd 0 ishex_rfipair
vdd vdd 0 {vdd}
ibias vbt 0 dc 6u
vbc vbc 0 dc 0.85
vdp dp 0 dc 0.2
vdn dn 0 dc 0.2
vs sp 0 dc 0.5 sin(0.5 0.04 100meg 0 0 0)
rsp sp gp 50
vn sn 0 dc 0.5
rsn sn gn 50
.save v(gp) v(gn) i(vdp) i(vdn)
.control
op
show m : all > show_m.txt
show d : all > show_d.txt
listing e > listing.txt
tran 50p 300n 0 25p

* keep the last carrier period only
let below = time lt 290n
let first = mean(below) * length(time) - 1
let inside = time le 300n
let last = mean(inside) * length(time) - 1
let tw = time[$&first,$&last]
let xp = v(gp)[$&first,$&last]
let xn = v(gn)[$&first,$&last]
let idp = i(vdp)[$&first,$&last]
let idn = i(vdn)[$&first,$&last]
setscale tw
set wr_singlescale
set wr_vecnames
wrdata carrier.txt xp xn idp idn
echo "x_v = 1"
.endc
.end
