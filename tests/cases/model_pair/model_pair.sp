rfi test pair at two tail currents
* listing.txt is kept with each .model line cut to its name and type
.include ../rfi_pair/ishex_rfipair.spice
xdut gp gn dp dn vbt vbc vdd 0 ishex_rfipair
vdd vdd 0 {vdd}
ibias vbt 0 dc 6u
vbc vbc 0 dc 0.85
vdp dp 0 dc 0.2
vdn dn 0 dc 0.2
vp gp 0 dc 0.5
vn gn 0 dc 0.5
.control
op
show m : w l nf m gm gmbs gds id vds vgs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb cgso cgdo cgbo capbs capbd > show_m.txt
show d : all > show_d.txt
listing e > listing.txt
alter ibias dc = 6.12u
op
show m : w l nf m gm gmbs gds id vds vgs > show_m2.txt
echo "x_v = 1"
.endc
.end
