* one side's switches with the electrode switch closed, then the electrode switch's two devices
* alone with their gates held, across the electrode's carrier swing
xsw vdd 0 pin plate vref x out t vtest el sh fs tp vcm ishex_insw
vdd vdd 0 {vdd}
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0
vref vref 0 {vdd/2}
vx x 0 %vcm%
vout out 0 %vcm%
vvcm vcm 0 %vcm%
vvtest vtest 0 0.1
rt t 0 1meg
vpin pin 0 dc {vdd/2} ac 1
bplate plate 0 v = v(pin) - 1m

%devices%
vgn gn 0 {vdd}
vgp gp 0 0
vnpin npin 0 {vdd/2}
bnplate nplate 0 v = v(npin) - 1m
vppin ppin 0 {vdd/2}
bpplate pplate 0 v = v(ppin) - 1m

.control
set wr_singlescale
set wr_vecnames
op
show m : w l nf m gm gmbs gds id vds vgs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbs capbd > switch_show.txt
listing e > switch_listing.txt

* the gates' share of a carrier on the channel, through the drivers' output resistance
ac lin 1 %carrier% %carrier%
let gate_n = v(xsw.%gate_n%)
let gate_p = v(xsw.%gate_p%)
let ratio_n_re = real(gate_n)
let ratio_n_im = imag(gate_n)
let ratio_p_re = real(gate_p)
let ratio_p_im = imag(gate_p)
echo "gate_ratio_n_re = $&ratio_n_re"
echo "gate_ratio_n_im = $&ratio_n_im"
echo "gate_ratio_p_re = $&ratio_p_re"
echo "gate_ratio_p_im = $&ratio_p_im"

dc vpin %low% %high% 0.005
let resistance = 1m/i(bplate)
wrdata switch.txt resistance
dc vnpin %low% %high% 0.005
let conductance = i(bnplate)/1m
wrdata switch_n.txt conductance
dc vppin %low% %high% 0.005
let conductance = i(bpplate)/1m
wrdata switch_p.txt conductance
.endc
.end
