v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire and well load estimates} -420 220 0 0 0.25 0.25 {}
T {load 3 uA, long for flicker noise} -380 -435 0 0 0.2 0.2 {}
T {same density as the tail cascode} -380 -315 0 0 0.2 0.2 {}
T {long cascode for gain, weak inversion} -370 -50 0 0 0.2 0.2 {}
T {sink 10 uA, low flicker, 16 um fingers near the taps} -380 65 0 0 0.2 0.2 {}
T {5 kohm, 55 mV: less noise, more output resistance} -460 130 0 0 0.2 0.2 {}
T {tail source, 24 fingers of 0.5 uA} 120 -435 0 0 0.2 0.2 {}
T {short, small tail capacitance} 120 -315 0 0 0.2 0.2 {}
T {inversion coefficient 1 to 3} -75 -135 0 0 0.2 0.2 {}
T {large cgs} -75 -115 0 0 0.2 0.2 {}
T {2 pF, common-mode loop margin} -760 -250 0 0 0.2 0.2 {}
T {pair n-well, 1000 um2 estimate} 320 360 0 0 0.2 0.2 {}
N -760 -480 -480 -480 {}
N -480 -480 0 -480 {}
N 0 -480 480 -480 {}
N -760 170 -480 170 {}
N -480 170 480 170 {}
N -480 -450 -480 -420 {}
N -480 -480 -480 -450 {}
N 480 -450 480 -420 {}
N 480 -480 480 -450 {}
N 0 -450 0 -420 {}
N 0 -480 0 -450 {}
N -480 80 -430 80 {}
N 430 80 480 80 {}
N -480 -330 -480 -300 {}
N 480 -330 480 -300 {}
N 0 -330 0 -300 {}
N -140 -230 -140 -200 {}
N 140 -230 140 -200 {}
N -480 -80 -350 -80 {}
N 350 -80 480 -80 {}
N -480 -390 -480 -360 {}
N -480 -360 -480 -330 {}
N -480 -270 -480 -200 {}
N -480 -200 -480 -110 {}
N -620 -200 -480 -200 {}
N -700 -200 -620 -200 {}
N -480 -50 -480 0 {}
N -480 0 -480 50 {}
N 480 -390 480 -360 {}
N 480 -360 480 -330 {}
N 480 -270 480 -200 {}
N 480 -200 480 -110 {}
N 480 -200 620 -200 {}
N 620 -200 700 -200 {}
N 480 -50 480 0 {}
N 480 0 480 50 {}
N 0 -390 0 -360 {}
N 0 -360 0 -330 {}
N 0 -270 0 -230 {}
N -140 -230 -100 -230 {}
N -100 -230 0 -230 {}
N 0 -230 100 -230 {}
N 100 -230 140 -230 {}
N -140 -170 -140 0 {}
N -480 0 -140 0 {}
N 140 -170 140 0 {}
N 140 0 480 0 {}
N -240 -200 -210 -200 {}
N -210 -200 -180 -200 {}
N 180 -200 210 -200 {}
N 210 -200 240 -200 {}
N -100 -420 -40 -420 {}
N -580 -420 -520 -420 {}
N -580 -300 -520 -300 {}
N -580 -80 -520 -80 {}
N -580 80 -520 80 {}
N -460 340 -400 340 {}
N -400 340 -300 340 {}
N -300 340 -200 340 {}
N -200 340 -100 340 {}
N -100 340 0 340 {}
N 0 340 100 340 {}
N 100 340 300 340 {}
C {devices/iopin.sym} -760 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -760 170 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -200 0 0 {name=p3 lab=xp}
C {devices/ipin.sym} 240 -200 0 1 {name=p4 lab=xn}
C {devices/opin.sym} -700 -200 0 1 {name=p5 lab=op}
C {devices/opin.sym} 700 -200 0 0 {name=p6 lab=on}
C {devices/ipin.sym} -580 -420 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -100 -420 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -580 -300 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -580 80 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -580 -80 0 0 {name=p11 lab=vbnc}
C {sky130_fd_pr/pfet_01v8.sym} -20 -420 0 0 {name=MT L=2 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=MTC L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -200 0 0 {name=MP1 L=3 W=180 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 1 {name=MP2 L=3 W=180 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/diode.sym} 300 310 0 0 {name=DW lvs_ignore=open model=model__parasitic__diode_ps2dn area=1000 perim=130 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 80 0 0 {name=MS1 L=8 W=576 nf=36 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 80 0 1 {name=MS2 L=8 W=576 nf=36 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -480 140 0 0 {name=RS1 W=1.41 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 140 0 1 {name=RS2 W=1.41 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -80 0 0 {name=MC1 L=4 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -80 0 1 {name=MC2 L=4 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -420 0 0 {name=ML1 L=8 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 1 {name=ML2 L=8 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MLC1 L=1 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 1 {name=MLC2 L=1 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -170 0 1 {name=CCP model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -170 0 0 {name=CCN model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/capa.sym} -400 310 0 0 {name=Cw1 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -300 310 0 0 {name=Cw2 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -200 310 0 0 {name=Cw3 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -100 310 0 0 {name=Cw4 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 0 310 0 0 {name=Cw5 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 100 310 0 0 {name=Cw6 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -350 -80 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -360 0 1 {name=l3 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l4 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} -620 -140 3 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -140 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -360 0 1 {name=l7 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -140 0 0 1 {name=l9 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l12 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l14 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 520 80 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -400 280 0 1 {name=l16 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} -300 280 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -200 280 0 1 {name=l18 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -100 280 0 1 {name=l19 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 0 280 0 1 {name=l20 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 100 280 0 1 {name=l21 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 300 280 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -460 340 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -430 80 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 80 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 140 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 140 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 110 0 1 {name=l28 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 480 110 0 0 {name=l29 sig_type=std_logic lab=s2}
N -210 -200 -210 -170 {}
N -210 -110 -100 -110 {}
N -100 -110 -100 -230 {}
N 210 -200 210 -170 {}
N 210 -110 100 -110 {}
N 100 -110 100 -230 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 -140 2 0 {name=CGP model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 -140 2 0 {name=CGN model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
T {2 pF each, ties the tail to the gates at rf} -60 -90 0 0 0.2 0.2 {}
