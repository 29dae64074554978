v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref diode and cascoded copies} -60 -470 0 0 0.25 0.25 {}
T {vbpc and vbnc references} 640 -470 0 0 0.25 0.25 {}
T {vcm generator} 1160 -470 0 0 0.25 0.25 {}
T {rps gate bias replica} -60 230 0 0 0.25 0.25 {}
T {isolates nref from the bench pin} -10 -154 0 0 0.18 0.18 {}
T {cascode, sink vds} 10 -10 0 0 0.18 0.18 {}
T {iref diode, two sink fingers} -10 138 0 1 0.18 0.18 {}
T {8 unit fingers, 4.5 uA: matching} 310 -292 0 1 0.18 0.18 {}
T {same density as the tail cascode} 330 -162 0 0 0.18 0.18 {}
T {cascode, sink vds} 330 -10 0 0 0.18 0.18 {}
T {4.5 uA} 330 138 0 0 0.18 0.18 {}
T {sets the tail source vds} 690 -292 0 1 0.18 0.18 {}
T {1 uA} 710 138 0 0 0.18 0.18 {}
T {copies mp2, no start-up loop} 910 -292 0 0 0.18 0.18 {}
T {long: sink vds over the degeneration} 890 138 0 1 0.18 0.18 {}
T {0.5 uA, two fingers against vcm spread} 1210 -292 0 0 0.18 0.18 {}
T {strong inversion, vcm minuend} 1190 138 0 1 0.18 0.18 {}
T {weak inversion follower} 1450 -72 0 0 0.18 0.18 {}
T {0.5 uA} 1450 138 0 0 0.18 0.18 {}
T {about 2.6 nA} 10 728 0 0 0.18 0.18 {}
T {deep subthreshold diode} -10 408 0 1 0.18 0.18 {}
T {one tenth} 250 408 0 0 0.18 0.18 {}
T {deep subthreshold diode} 230 728 0 1 0.18 0.18 {}
T {about 5 pA} 490 728 0 0 0.18 0.18 {}
T {compared with mg5 at vgrps} 470 408 0 1 0.18 0.18 {}
T {rps replica, 96 fingers} 810 528 0 0 0.18 0.18 {}
T {replica current} 790 728 0 1 0.18 0.18 {}
T {1:1} 1050 408 0 0 0.18 0.18 {}
T {1:1} 1050 728 0 0 0.18 0.18 {}
T {dominant pole of the replica loop} 575 632 0 0 0.18 0.18 {}
T {wire load estimates} 0 870 0 0 0.25 0.25 {}
T {degenerated sink reference} 1600 -470 0 0 0.25 0.25 {}
T {four 5 um fingers at L = 4 um, 1 uA: matching} 1710 -292 0 0 0.18 0.18 {}
T {holds the sink vds} 1710 -12 0 0 0.18 0.18 {}
T {sets the sinks at ten times its current} 1550 138 0 0 0.18 0.18 {}
T {10 x RS1} 1710 178 0 0 0.18 0.18 {}
N -160 -400 320 -400 {}
N 320 -400 700 -400 {}
N 700 -400 900 -400 {}
N 900 -400 1200 -400 {}
N 1200 -400 1440 -400 {}
N 1440 -400 1700 -400 {}
N -160 200 0 200 {}
N 0 200 320 200 {}
N 320 200 700 200 {}
N 700 200 900 200 {}
N 900 200 1200 200 {}
N 1200 200 1440 200 {}
N 1440 200 1700 200 {}
N 320 -350 320 -320 {}
N 320 -400 320 -350 {}
N 700 -350 700 -320 {}
N 700 -400 700 -350 {}
N 900 -350 900 -320 {}
N 900 -400 900 -350 {}
N 1200 -350 1200 -320 {}
N 1200 -400 1200 -350 {}
N 0 110 0 140 {}
N 0 140 0 200 {}
N 320 110 320 140 {}
N 320 140 320 200 {}
N 700 110 700 140 {}
N 700 140 700 200 {}
N 900 110 900 140 {}
N 900 140 900 200 {}
N 1200 110 1200 140 {}
N 1200 140 1200 200 {}
N 1440 110 1440 140 {}
N 1440 140 1440 200 {}
N 1440 -400 1440 -130 {}
N 0 -40 110 -40 {}
N 320 -40 430 -40 {}
N 1440 -100 1550 -100 {}
N -80 -280 0 -280 {}
N 0 -280 0 -220 {}
N 0 -160 0 -130 {}
N 0 -130 0 -100 {}
N 0 -100 0 -70 {}
N -100 -130 0 -130 {}
N 0 -100 160 -100 {}
N 160 -100 160 110 {}
N 0 -10 0 35 {}
N 0 35 0 80 {}
N 40 110 160 110 {}
N 160 110 280 110 {}
N 320 -290 320 -255 {}
N 320 -255 320 -220 {}
N 320 -220 320 -190 {}
N 320 -160 320 -120 {}
N 320 -120 320 -70 {}
N 320 -120 480 -120 {}
N 480 -120 560 -120 {}
N 480 -320 480 -120 {}
N 360 -320 480 -320 {}
N 320 -10 320 35 {}
N 320 35 320 80 {}
N 700 -290 700 -250 {}
N 700 -250 700 -150 {}
N 700 -150 700 80 {}
N 700 -250 780 -250 {}
N 780 -320 780 -250 {}
N 740 -320 780 -320 {}
N 780 -320 860 -320 {}
N 700 -150 800 -150 {}
N 900 -290 900 -150 {}
N 900 -150 900 20 {}
N 900 20 900 80 {}
N 900 20 980 20 {}
N 980 20 980 110 {}
N 940 110 980 110 {}
N 900 -150 1000 -150 {}
N 1200 -290 1200 -100 {}
N 1200 -100 1200 20 {}
N 1200 20 1200 80 {}
N 1200 20 1300 20 {}
N 1240 110 1300 110 {}
N 1300 20 1300 110 {}
N 1200 -100 1400 -100 {}
N 1440 -70 1440 0 {}
N 1440 0 1440 80 {}
N 1440 0 1560 0 {}
N -60 300 0 300 {}
N 0 300 240 300 {}
N 240 300 480 300 {}
N 480 300 1040 300 {}
N -60 780 0 780 {}
N 0 780 240 780 {}
N 240 780 480 780 {}
N 480 780 800 780 {}
N 800 780 1040 780 {}
N 0 350 0 380 {}
N 0 300 0 350 {}
N 240 350 240 380 {}
N 240 300 240 350 {}
N 480 350 480 380 {}
N 480 300 480 350 {}
N 1040 350 1040 380 {}
N 1040 300 1040 350 {}
N 0 700 0 730 {}
N 0 730 0 780 {}
N 240 700 240 730 {}
N 240 730 240 780 {}
N 480 700 480 730 {}
N 480 730 480 780 {}
N 800 700 800 730 {}
N 800 730 800 780 {}
N 1040 700 1040 730 {}
N 1040 730 1040 780 {}
N 0 410 0 450 {}
N 0 450 0 670 {}
N 0 450 80 450 {}
N 80 380 80 450 {}
N 40 380 80 380 {}
N 80 380 200 380 {}
N 240 410 240 630 {}
N 240 630 240 670 {}
N 240 630 320 630 {}
N 320 630 320 700 {}
N 280 700 320 700 {}
N 320 700 440 700 {}
N 480 410 480 450 {}
N 480 450 480 500 {}
N 480 500 480 570 {}
N 480 570 480 670 {}
N 400 450 480 450 {}
N 480 500 760 500 {}
N 480 570 560 570 {}
N 800 470 800 500 {}
N 800 440 800 470 {}
N 800 530 800 630 {}
N 800 630 800 670 {}
N 800 630 880 630 {}
N 880 630 880 700 {}
N 840 700 880 700 {}
N 880 700 1000 700 {}
N 1040 410 1040 450 {}
N 1040 450 1040 670 {}
N 960 450 1040 450 {}
N 960 380 960 450 {}
N 520 380 960 380 {}
N 960 380 1000 380 {}
N -60 990 0 990 {}
N 0 990 100 990 {}
N 100 990 200 990 {}
N 200 990 300 990 {}
N 300 990 400 990 {}
N 400 990 500 990 {}
N 500 990 600 990 {}
N 600 990 700 990 {}
N 1700 -400 1700 -350 {}
N 1700 -350 1700 -320 {}
N 1700 -290 1700 -130 {}
N 1700 -130 1700 -70 {}
N 1700 -130 1820 -130 {}
N 1820 -130 1900 -130 {}
N 1820 -130 1820 110 {}
N 1740 110 1820 110 {}
N 1700 -40 1800 -40 {}
N 1700 -10 1700 35 {}
N 1700 35 1700 80 {}
N 1640 110 1700 110 {}
C {devices/iopin.sym} -160 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 -280 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 1560 0 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 400 450 0 1 {name=p5 lab=vgrps}
C {devices/opin.sym} 560 -120 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 800 -150 0 0 {name=p7 lab=vbpc}
C {devices/opin.sym} 1900 -130 0 0 {name=p8 lab=vbn}
C {devices/opin.sym} 1000 -150 0 0 {name=p9 lab=vbnc}
C {sky130_fd_pr/res_high_po.sym} 0 -190 0 0 {name=RI W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -40 0 0 {name=MN0C L=4 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 110 0 1 {name=MN0 L=8 W=64 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -40 0 0 {name=MN1C L=4 W=128 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 110 0 0 {name=MN1 L=8 W=256 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -190 0 0 {name=MP1C L=0.5 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -320 0 1 {name=MP1 L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 110 0 0 {name=MN2 L=8 W=64 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 1 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -320 0 0 {name=MP3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 110 0 1 {name=MN3 L=3.5 W=0.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -320 0 0 {name=MP4 L=3.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 110 0 1 {name=MN4 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -100 0 0 {name=MN5 L=2 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 110 0 0 {name=MN6 L=8 W=32 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 700 0 0 {name=MG1 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 380 0 1 {name=MG2 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 380 0 0 {name=MG3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 700 0 1 {name=MG4 L=1 W=21 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 700 0 0 {name=MG5 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 500 0 0 {name=MR L=2 W=40.32 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 700 0 1 {name=MQ1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 700 0 0 {name=MQ2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 380 0 0 {name=MQ3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 1 {name=MQ4 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/capa.sym} 0 960 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 100 960 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 200 960 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 300 960 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 400 960 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 500 960 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 600 960 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 700 960 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 110 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -40 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1550 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 35 0 0 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l6 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 320 -255 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l8 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 320 35 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 660 110 0 0 {name=l11 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l13 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 110 0 0 {name=l14 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -60 300 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 780 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 700 0 0 {name=l17 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 0 450 0 0 {name=l18 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 240 630 0 0 {name=l19 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 560 630 3 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 440 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 630 0 0 {name=l22 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l23 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 930 0 1 {name=l24 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 100 930 0 1 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 200 930 0 1 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 300 930 0 1 {name=l27 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 930 0 1 {name=l28 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 500 930 0 1 {name=l29 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 600 930 0 1 {name=l30 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 700 930 0 1 {name=l31 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -60 990 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=MP5 L=4 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -40 0 0 {name=MN7C L=4 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 110 0 1 {name=MN7 L=8 W=57.76 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 170 0 0 {name=R7 W=1.41 L=217 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -40 0 0 {name=l35 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1800 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 110 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 35 0 1 {name=l39 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l40 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l33 sig_type=std_logic lab=nref}
