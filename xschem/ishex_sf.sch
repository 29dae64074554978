v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 50 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 100 0 0 {name=p3 lab=in}
C {devices/opin.sym} 100 150 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 100 200 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS L=2 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {eight 5 um bias fingers, 4 uA} 330 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MF L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide for a low vsg, so the source keeps 0.2 V at ss_cold; well on out removes the body effect} 330 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 lab=out}
