v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half unit, 0.5 uA} 1000 -255 0 0 0.2 0.2 {}
T {400 kohm poly, loop gain against mismatch} 1000 -185 0 0 0.2 0.2 {}
T {wide for low vsg at ss_cold} 1000 -115 0 0 0.2 0.2 {}
T {matches the sense diode} 540 25 0 0 0.2 0.2 {}
T {sense diode 1 uA, long against the cmc swing} 840 320 0 0 0.2 0.2 {}
T {gain of 2 into the cmc diode} 1430 215 0 0 0.2 0.2 {}
T {cmc diode 2 uA} 1430 -265 0 0 0.2 0.2 {}
T {3 % wide, centers the output cm} 1430 -245 0 0 0.2 0.2 {}
T {wire load estimates} 0 380 0 0 0.25 0.25 {}
N -160 -300 0 -300 {}
N 0 -300 280 -300 {}
N 280 -300 560 -300 {}
N 560 -300 840 -300 {}
N 840 -300 1300 -300 {}
N 0 -270 0 -240 {}
N 0 -300 0 -270 {}
N 280 -270 280 -240 {}
N 280 -300 280 -270 {}
N 560 -270 560 -240 {}
N 560 -300 560 -270 {}
N 840 -270 840 -240 {}
N 840 -300 840 -270 {}
N 1300 -270 1300 -240 {}
N 1300 -300 1300 -270 {}
N 0 -130 0 -100 {}
N 280 -130 280 -100 {}
N 560 -130 560 -100 {}
N 840 -130 840 -100 {}
N 0 -210 0 -170 {}
N 0 -170 0 -130 {}
N 280 -210 280 -170 {}
N 280 -170 280 -130 {}
N 560 -210 560 -170 {}
N 560 -170 560 -130 {}
N 840 -210 840 -170 {}
N 840 -170 840 -130 {}
N 0 -170 110 -170 {}
N 170 -170 280 -170 {}
N 560 -170 670 -170 {}
N 730 -170 840 -170 {}
N -100 -100 -40 -100 {}
N 880 -100 940 -100 {}
N 320 -100 420 -100 {}
N 420 -100 520 -100 {}
N 420 -150 420 -100 {}
N 370 -150 420 -150 {}
N -100 -240 -40 -240 {}
N 320 -240 420 -240 {}
N 420 -240 520 -240 {}
N 280 -70 280 -20 {}
N 280 -20 380 -20 {}
N 380 -20 420 -20 {}
N 420 -20 560 -20 {}
N 560 -70 560 -20 {}
N 420 -20 420 10 {}
N 380 -20 380 40 {}
N 420 40 420 70 {}
N 0 -70 0 140 {}
N 0 140 840 140 {}
N 840 140 960 140 {}
N 960 140 960 200 {}
N 840 -70 840 140 {}
N 960 170 1080 170 {}
N 1080 170 1080 230 {}
N 1000 230 1080 230 {}
N 1080 230 1260 230 {}
N 960 230 960 260 {}
N 960 260 960 300 {}
N 960 300 1300 300 {}
N 1300 230 1300 260 {}
N 1300 260 1300 300 {}
N 860 300 960 300 {}
N 1300 -210 1300 -180 {}
N 1300 -180 1300 0 {}
N 1300 0 1300 200 {}
N 1260 -240 1260 -180 {}
N 1260 -180 1300 -180 {}
N 1300 0 1420 0 {}
N -60 500 0 500 {}
N 0 500 100 500 {}
N 100 500 200 500 {}
N 200 500 300 500 {}
N 300 500 400 500 {}
N 400 500 500 500 {}
C {devices/iopin.sym} -160 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 860 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -100 0 0 {name=p3 lab=op}
C {devices/ipin.sym} 940 -100 0 1 {name=p4 lab=on}
C {devices/ipin.sym} 370 -150 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} 1420 0 0 0 {name=p6 lab=cmc}
C {devices/ipin.sym} -100 -240 0 0 {name=p7 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -20 -240 0 0 {name=MT1 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 1 {name=MT2 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -240 0 1 {name=MT3 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -240 0 0 {name=MT4 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -100 0 0 {name=MA1 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 1 {name=MA2 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -100 0 1 {name=MB1 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -100 0 0 {name=MB2 L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 140 -170 3 0 {name=RA W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -170 1 1 {name=RB W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 230 0 1 {name=MD1 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MD2 L=8 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 230 0 0 {name=MM L=8 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=MPD L=8 W=20.62 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 0 470 0 0 {name=Cw1 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 100 470 0 0 {name=Cw2 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 200 470 0 0 {name=Cw3 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 300 470 0 0 {name=Cw4 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 400 470 0 0 {name=Cw5 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 500 470 0 0 {name=Cw6 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l1 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l2 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l3 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l4 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 140 -150 3 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -150 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 70 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l10 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 0 140 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 0 440 0 1 {name=l12 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 100 440 0 1 {name=l13 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 200 440 0 1 {name=l14 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 300 440 0 1 {name=l15 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 400 440 0 1 {name=l16 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 440 0 1 {name=l17 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -60 500 0 0 {name=l18 sig_type=std_logic lab=vss}
N 500 500 600 500 {}
C {devices/capa.sym} 600 470 0 0 {name=Cw7 lvs_ignore=open m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 440 0 1 {name=l40 sig_type=std_logic lab=cmc}
