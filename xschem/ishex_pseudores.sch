v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four elements in series; the gates share vg from the bias replica} 300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 100 50 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 100 100 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} 100 150 0 0 {name=p4 lab=vss}

T {element 1} 300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {same finger as the bias replica, so rps follows its current} 330 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l101 lab=a}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l102 lab=m1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l103 lab=vg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l104 lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=M1B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror of m1a, well on its own outer terminal} 330 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 180 0 0 {name=l105 lab=n1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l106 lab=m1}
C {devices/lab_pin.sym} 280 150 0 0 {name=l107 lab=vg}
C {devices/lab_pin.sym} 320 150 0 0 {name=l108 lab=n1}

T {element 2} 700 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l201 lab=n1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l202 lab=m2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l203 lab=vg}
C {devices/lab_pin.sym} 720 0 0 0 {name=l204 lab=n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=M2B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 0 {name=l205 lab=n2}
C {devices/lab_pin.sym} 720 120 0 0 {name=l206 lab=m2}
C {devices/lab_pin.sym} 680 150 0 0 {name=l207 lab=vg}
C {devices/lab_pin.sym} 720 150 0 0 {name=l208 lab=n2}

T {element 3} 1100 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M3A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l301 lab=n2}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l302 lab=m3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l303 lab=vg}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l304 lab=n2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 150 0 0 {name=M3B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l305 lab=n3}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l306 lab=m3}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l307 lab=vg}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l308 lab=n3}

T {element 4} 1500 -60 0 0 0.25 0.25 {}
T {at 1 kHz the node capacitances, not the channels, divide the output swing, so m4b alone takes about 90 % of it,} 1500 -300 0 0 0.25 0.25 {}
T {its gate rides on about 0.4 of the output through c4t and c4b, so it conducts alike in both half-waves and pumps little charge into x} 1500 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l401 lab=n3}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l402 lab=m4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l403 lab=vg}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l404 lab=n3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=M4B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l405 lab=b}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l406 lab=m4}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l407 lab=gb}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l408 lab=b}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 150 0 0 {name=C4T model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {gate divider, 40 times the wire load} 1720 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l419 lab=b}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l420 lab=gb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C4B model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
T {a little over c4t: the gate takes about 0.41 of the output, which balances the two half-waves best over the corners} 1720 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l421 lab=gb}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l422 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M4L L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {dc path from vg, about 1e12 ohm at zero bias and well above the 0.6 Gohm of the gate divider at 1 kHz} 1530 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l423 lab=vg}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l424 lab=kb}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l425 lab=kb}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l426 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 450 0 0 {name=M4M L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {back to back with m4l, so the leak is odd and gb keeps the dc of vg; m4n and m4p double it, each pair taking half the swing} 1530 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l427 lab=kc}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l428 lab=kb}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l429 lab=kb}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l430 lab=kc}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M4N L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l431 lab=kc}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l432 lab=kd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l433 lab=kd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l434 lab=kc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=M4P L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l435 lab=gb}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l436 lab=kd}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l437 lab=kd}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l438 lab=gb}

T {wire load estimates} 300 600 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 700 0 0 {name=CW1 value=5f}
C {devices/lab_pin.sym} 300 670 0 0 {name=l501 lab=m1}
C {devices/lab_pin.sym} 300 730 0 0 {name=l502 lab=vss}
C {devices/capa.sym} 350 700 0 0 {name=CW2 value=5f}
C {devices/lab_pin.sym} 350 670 0 0 {name=l503 lab=m2}
C {devices/lab_pin.sym} 350 730 0 0 {name=l504 lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=CW3 value=5f}
C {devices/lab_pin.sym} 400 670 0 0 {name=l505 lab=m3}
C {devices/lab_pin.sym} 400 730 0 0 {name=l506 lab=vss}
C {devices/capa.sym} 450 700 0 0 {name=CW4 value=5f}
C {devices/lab_pin.sym} 450 670 0 0 {name=l507 lab=m4}
C {devices/lab_pin.sym} 450 730 0 0 {name=l508 lab=vss}
C {devices/capa.sym} 500 700 0 0 {name=CW5 value=5f}
C {devices/lab_pin.sym} 500 670 0 0 {name=l509 lab=n1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l510 lab=vss}
C {devices/capa.sym} 550 700 0 0 {name=CW6 value=5f}
C {devices/lab_pin.sym} 550 670 0 0 {name=l511 lab=n2}
C {devices/lab_pin.sym} 550 730 0 0 {name=l512 lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=CW7 value=5f}
C {devices/lab_pin.sym} 600 670 0 0 {name=l513 lab=n3}
C {devices/lab_pin.sym} 600 730 0 0 {name=l514 lab=vss}
C {devices/capa.sym} 650 700 0 0 {name=CW8 value=5f}
C {devices/lab_pin.sym} 650 670 0 0 {name=l515 lab=gb}
C {devices/lab_pin.sym} 650 730 0 0 {name=l516 lab=vss}
C {devices/capa.sym} 700 700 0 0 {name=CW9 value=5f}
C {devices/lab_pin.sym} 700 670 0 0 {name=l517 lab=kb}
C {devices/lab_pin.sym} 700 730 0 0 {name=l518 lab=vss}
C {devices/capa.sym} 750 700 0 0 {name=CW10 value=5f}
C {devices/lab_pin.sym} 750 670 0 0 {name=l519 lab=kc}
C {devices/lab_pin.sym} 750 730 0 0 {name=l520 lab=vss}
C {devices/capa.sym} 800 700 0 0 {name=CW11 value=5f}
C {devices/lab_pin.sym} 800 670 0 0 {name=l521 lab=kd}
C {devices/lab_pin.sym} 800 730 0 0 {name=l522 lab=vss}
