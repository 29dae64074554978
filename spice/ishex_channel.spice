* ishex channel: the drawn core inside the frame of switches, capacitors, pseudo-resistors, followers and bias
.subckt ishex_channel vdd vss inp inn vref_e iref vtest outp outn el sh fs tp
xcore vdd vss xp xn op on op on vcm vbp vbpc vbn vbnc ishex_core
xframe vdd vss inp inn vref_e iref vtest outp outn el sh fs tp xp xn op on vcm vbp vbpc vbn vbnc ishex_frame
.ends ishex_channel

* the stab bench opens both loops between the core's outputs and the frame
.subckt ishex_frame vdd vss inp inn vref_e iref vtest outp outn el sh fs tp xp xn op on vcm vbp vbpc vbn vbnc
xbias vdd vss iref vcm vgrps vbp vbpc vbn vbnc ishex_bias

* positive side
xswp vdd vss inp ep vref_e xp op tpl vtest el sh fs tp vcm ishex_insw
xcinp xp ep ishex_cin
xcfp xp op sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcup xp tpl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* an 8 MHz low-pass keeps the carrier off the pseudo-resistor, whose first device would rectify it
xrfp xp xpq vss sky130_fd_pr__res_high_po w=0.35 l=110
xcqp xpq vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrpsp xpq op vgrps vss fs ishex_pseudores
xsfp vdd vss op outp vbp ishex_sf

* negative side, whose test plate stays on vss
xswn vdd vss inn en vref_e xn on tnl vtest el sh fs vss vcm ishex_insw
xcinn xn en ishex_cin
xcfn xn on sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcun xn tnl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfn xn xnq vss sky130_fd_pr__res_high_po w=0.35 l=110
xcqn xnq vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrpsn xnq on vgrps vss fs ishex_pseudores
xsfn vdd vss on outn vbp ishex_sf

* wire load estimates
cwxp xp vss 5f
cwxn xn vss 5f
cwop op vss 5f
cwon on vss 5f
cwep ep vss 5f
cwen en vss 5f
cwtp tpl vss 5f
cwtn tnl vss 5f
cwxpq xpq vss 5f
cwxnq xnq vss 5f
cwvcm vcm vss 5f
cwvg vgrps vss 5f
cwbp vbp vss 5f
cwbpc vbpc vss 5f
cwbn vbn vss 5f
cwbnc vbnc vss 5f
.ends ishex_frame
