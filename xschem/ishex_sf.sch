v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sixteen 5 um fingers, 4 uA} 420 -10 0 0 0.2 0.2 {}
T {L = 4 for the gain's 0.1 dB} 420 10 0 0 0.2 0.2 {}
T {wide for low vsg at ss_cold} 420 150 0 0 0.2 0.2 {}
T {keeps 0.2 V at the source} 420 170 0 0 0.2 0.2 {}
T {well on out, no body effect} 420 190 0 0 0.2 0.2 {}
T {L = 4: gds 1/230 of gm, gain 0.995} 420 210 0 0 0.2 0.2 {}
N 200 -80 320 -80 {}
N 320 -80 320 -30 {}
N 320 -30 320 0 {}
N 200 0 280 0 {}
N 320 30 320 80 {}
N 320 80 320 130 {}
N 320 80 460 80 {}
N 320 130 320 160 {}
N 200 160 280 160 {}
N 320 190 320 240 {}
N 200 240 320 240 {}
C {devices/iopin.sym} 200 -80 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 160 0 0 {name=p3 lab=in}
C {devices/opin.sym} 460 80 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 200 0 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS L=4 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=MF L=4 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
