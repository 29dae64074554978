v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire load estimates} 100 1010 0 0 0.25 0.25 {}
T {replica finger, so rps tracks its current} 440 -10 0 0 0.2 0.2 {}
T {mirror of m1a, well on its outer terminal} 440 90 0 0 0.2 0.2 {}
T {at 1 kHz the node capacitances divide the swing} 440 640 0 0 0.2 0.2 {}
T {and m4b takes about 90 % of it} 440 658 0 0 0.2 0.2 {}
T {gate at about 0.4 of b through c4t and c4b} 440 676 0 0 0.2 0.2 {}
T {even half-waves, little charge into x} 440 694 0 0 0.2 0.2 {}
T {gate divider, 40 times the wire load} 440 800 0 0 0.2 0.2 {}
T {a little over c4t, gate at 0.41 of b} 440 880 0 0 0.2 0.2 {}
T {best half-wave balance over the corners} 440 898 0 0 0.2 0.2 {}
T {dc path from vg, about 1e12 ohm} 30 310 0 1 0.2 0.2 {}
T {well above the 0.6 Gohm divider at 1 kHz} 30 330 0 1 0.2 0.2 {}
T {back to back with m4l, odd leak} 30 410 0 1 0.2 0.2 {}
T {gb keeps the dc of vg} 30 430 0 1 0.2 0.2 {}
T {second pair, half the swing each} 30 510 0 1 0.2 0.2 {}
T {vg from the bias replica} 60 -40 0 0 0.2 0.2 {}
T {precharge from vg while fs is closed} 80 1220 0 0 0.25 0.25 {}
T {minimum size for the least channel charge: gb opens within 2 mV of vg,} 840 1300 0 0 0.2 0.2 {}
T {the small chain nodes about 5 mV below, little charge against gb's 0.5 pF} 840 1318 0 0 0.2 0.2 {}
T {gb pair in own p-wells, on vg and on gb: at rest no junction sees dc,} 840 1420 0 0 0.2 0.2 {}
T {and back to back they leak alike in both half-waves of the gate swing} 840 1438 0 0 0.2 0.2 {}
T {chain nodes swing less: p-well on vg alone, which keeps} 840 1340 0 0 0.2 0.2 {}
T {the operating point converging at ss_cold} 840 1358 0 0 0.2 0.2 {}
N 320 -30 320 0 {}
N 320 100 320 130 {}
N 320 170 320 200 {}
N 320 300 320 330 {}
N 320 370 320 400 {}
N 320 500 320 530 {}
N 320 570 320 600 {}
N 320 700 320 730 {}
N 320 30 320 50 {}
N 320 50 320 70 {}
N 320 130 320 150 {}
N 320 150 320 170 {}
N 320 230 320 250 {}
N 320 250 320 270 {}
N 320 330 320 350 {}
N 320 350 320 370 {}
N 320 430 320 450 {}
N 320 450 320 470 {}
N 320 530 320 550 {}
N 320 550 320 570 {}
N 320 630 320 650 {}
N 320 650 320 670 {}
N 320 -60 320 -30 {}
N 320 -60 440 -60 {}
N 320 730 320 760 {}
N 320 760 440 760 {}
N 160 0 220 0 {}
N 220 0 220 100 {}
N 220 100 220 200 {}
N 220 200 220 270 {}
N 220 270 220 300 {}
N 220 300 220 400 {}
N 220 400 220 500 {}
N 220 500 220 600 {}
N 220 0 280 0 {}
N 220 100 280 100 {}
N 220 200 280 200 {}
N 220 300 280 300 {}
N 220 400 280 400 {}
N 220 500 280 500 {}
N 220 600 280 600 {}
N 100 270 220 270 {}
N 100 270 100 300 {}
N 100 300 100 330 {}
N 100 430 100 460 {}
N 100 500 100 530 {}
N 100 630 100 660 {}
N 100 360 100 380 {}
N 100 380 100 400 {}
N 60 330 60 380 {}
N 60 380 100 380 {}
N 60 380 60 430 {}
N 100 460 100 480 {}
N 100 480 100 500 {}
N 100 560 100 580 {}
N 100 580 100 600 {}
N 60 530 60 580 {}
N 60 580 100 580 {}
N 60 580 60 630 {}
N 320 760 320 790 {}
N 320 850 320 865 {}
N 320 865 320 880 {}
N 100 660 100 865 {}
N 100 865 240 865 {}
N 240 865 320 865 {}
N 240 700 240 865 {}
N 240 700 280 700 {}
N 320 940 320 960 {}
N 100 1130 180 1130 {}
N 180 1130 260 1130 {}
N 260 1130 340 1130 {}
N 340 1130 420 1130 {}
N 420 1130 500 1130 {}
N 500 1130 580 1130 {}
N 580 1130 660 1130 {}
N 660 1130 740 1130 {}
N 740 1130 820 1130 {}
N 820 1130 900 1130 {}
N 20 1130 100 1130 {}
N 140 1290 140 1320 {}
N 340 1290 340 1320 {}
N 540 1290 540 1320 {}
N 740 1290 740 1320 {}
N 140 1440 140 1470 {}
C {devices/iopin.sym} 440 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 440 760 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 160 0 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} 20 1130 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 1 {name=M1A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M1B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 2 1 {name=M2A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M2B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 2 1 {name=M3A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=M3B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 2 1 {name=M4A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=M4B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 820 0 0 {name=C4T model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 910 0 0 {name=C4B model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 330 0 0 {name=M4L L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 430 2 1 {name=M4M L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 530 0 0 {name=M4N L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 630 2 1 {name=M4P L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 100 1100 0 0 {name=CW1 value=5f}
C {devices/capa.sym} 180 1100 0 0 {name=CW2 value=5f}
C {devices/capa.sym} 260 1100 0 0 {name=CW3 value=5f}
C {devices/capa.sym} 340 1100 0 0 {name=CW4 value=5f}
C {devices/capa.sym} 420 1100 0 0 {name=CW5 value=5f}
C {devices/capa.sym} 500 1100 0 0 {name=CW6 value=5f}
C {devices/capa.sym} 580 1100 0 0 {name=CW7 value=5f}
C {devices/capa.sym} 660 1100 0 0 {name=CW8 value=5f}
C {devices/capa.sym} 740 1100 0 0 {name=CW9 value=5f}
C {devices/capa.sym} 820 1100 0 0 {name=CW10 value=5f}
C {devices/capa.sym} 900 1100 0 0 {name=CW11 value=5f}
C {devices/lab_pin.sym} 320 50 0 1 {name=l1 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 250 0 1 {name=l3 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 450 0 1 {name=l5 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 320 550 0 1 {name=l6 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 320 650 0 1 {name=l7 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 100 380 0 1 {name=l8 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 100 480 0 1 {name=l9 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 100 580 0 1 {name=l10 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l11 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 320 960 3 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l13 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l14 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l15 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l16 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l19 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l20 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l21 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l22 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l23 sig_type=std_logic lab=kd}
C {devices/ipin.sym} 160 -100 0 0 {name=p5 lab=fs}
C {sky130_fd_pr/nfet_01v8.sym} 120 1320 0 0 {name=Mpre_gb_vg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1290 0 1 {name=l30 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 100 1320 0 0 {name=l31 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 140 1350 0 1 {name=l32 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=Mpre_kb_vg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l33 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l34 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l35 sig_type=std_logic lab=kb}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=Mpre_kc_vg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l36 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l37 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l38 sig_type=std_logic lab=kc}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=Mpre_kd_vg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l39 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l40 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l41 sig_type=std_logic lab=kd}
C {sky130_fd_pr/nfet_01v8.sym} 120 1440 0 0 {name=Mpre_gb_node L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1410 0 1 {name=l42 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l43 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l44 sig_type=std_logic lab=gb}
