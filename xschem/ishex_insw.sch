v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {electrode switch} -60 -130 0 0 0.25 0.25 {}
T {lvt and wide, under 100 ohm} -160 -10 0 1 0.18 0.18 {}
T {with the pmos at ss_cold} -160 8 0 1 0.18 0.18 {}
T {10 um fingers} -160 26 0 1 0.18 0.18 {}
T {top of the electrode range} 420 -10 0 0 0.18 0.18 {}
T {where the nmos is off} 420 8 0 0 0.18 0.18 {}
T {shorting switch} -60 120 0 0 0.25 0.25 {}
T {a few kohm settle cin within a cycle} -120 190 0 1 0.18 0.18 {}
T {small junctions on the plate} -120 208 0 1 0.18 0.18 {}
T {passes vref with the nmos} 460 190 0 0 0.18 0.18 {}
T {at every corner} 460 208 0 0 0.18 0.18 {}
T {feedback reset switch} 500 -250 0 0 0.25 0.25 {}
T {lvt pmos, its n-well on the middle node, so no dc} 860 -50 0 0 0.18 0.18 {}
T {at x and a sixth of the nmos junction leakage} 860 -32 0 0 0.18 0.18 {}
T {two 1 um fingers round one drain on x, on from} 860 -14 0 0 0.18 0.18 {}
T {fs_bar: 61 deg with S_fs closed at ss_cold} 860 4 0 0 0.18 0.18 {}
T {minimum length} 720 240 0 0 0.18 0.18 {}
T {for little channel charge} 720 258 0 0 0.18 0.18 {}
T {holds the middle at vcm when open} 1020 175 0 0 0.18 0.18 {}
T {on only after both switches are off} 1020 193 0 0 0.18 0.18 {}
T {test capacitor driver} 1240 -250 0 0 0.25 0.25 {}
T {settles cu_t to vtest} 1420 25 0 0 0.18 0.18 {}
T {in about a nanosecond} 1420 43 0 0 0.18 0.18 {}
T {same size as the vtest side} 1420 225 0 0 0.18 0.18 {}
T {gate drivers} -120 400 0 0 0.25 0.25 {}
T {inv_2 for the 0.7 pF} 540 490 0 0 0.18 0.18 {}
T {of the electrode switch gates} 540 508 0 0 0.18 0.18 {}
T {two stages give the reset} 1000 810 0 0 0.18 0.18 {}
T {switch its own edge, a third the middle} 1000 828 0 0 0.18 0.18 {}
N 0 -70 0 -30 {}
N 0 -70 260 -70 {}
N 260 -70 260 -30 {}
N -120 -70 0 -70 {}
N 0 30 0 100 {}
N 0 100 40 100 {}
N 40 100 260 100 {}
N 260 100 300 100 {}
N 260 30 260 100 {}
N -120 100 0 100 {}
N -110 0 0 0 {}
N 260 0 370 0 {}
N 40 100 40 170 {}
N 300 100 300 170 {}
N 40 230 40 280 {}
N 40 280 300 280 {}
N 300 230 300 280 {}
N -120 280 40 280 {}
N -70 200 40 200 {}
N 300 200 410 200 {}
N 480 -70 700 -70 {}
N 700 -70 700 -30 {}
N 700 30 700 100 {}
N 700 100 700 170 {}
N 700 100 900 100 {}
N 900 100 1220 100 {}
N 900 100 900 130 {}
N 900 190 900 220 {}
N 700 230 700 280 {}
N 480 280 700 280 {}
N 700 0 810 0 {}
N 700 200 810 200 {}
N 900 160 1010 160 {}
N 1400 -70 1400 -30 {}
N 1300 -70 1400 -70 {}
N 1400 30 1400 100 {}
N 1400 100 1400 170 {}
N 1400 100 1520 100 {}
N 1400 200 1400 230 {}
N 1400 230 1400 260 {}
N 1400 0 1510 0 {}
N -100 500 -40 500 {}
N 40 500 140 500 {}
N 140 500 220 500 {}
N 300 500 360 500 {}
N 360 500 440 500 {}
N 140 500 140 530 {}
N 360 500 360 530 {}
N 140 590 360 590 {}
N -100 660 -40 660 {}
N 40 660 140 660 {}
N 140 660 220 660 {}
N 300 660 360 660 {}
N 360 660 440 660 {}
N 140 660 140 690 {}
N 360 660 360 690 {}
N 140 750 360 750 {}
N -100 820 -40 820 {}
N 40 820 140 820 {}
N 140 820 220 820 {}
N 300 820 360 820 {}
N 360 820 440 820 {}
N 140 820 140 850 {}
N 360 820 360 850 {}
N 140 910 360 910 {}
N -100 980 -40 980 {}
N 40 980 140 980 {}
N 140 980 220 980 {}
N 300 980 360 980 {}
N 360 980 440 980 {}
N 140 980 140 1010 {}
N 360 980 360 1010 {}
N 140 1070 360 1070 {}
C {devices/iopin.sym} -360 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -200 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -120 -70 0 1 {name=p3 lab=pin}
C {devices/iopin.sym} -120 100 0 1 {name=p4 lab=plate}
C {devices/ipin.sym} -120 280 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} 480 -70 0 1 {name=p6 lab=x}
C {devices/iopin.sym} 480 280 0 1 {name=p7 lab=out}
C {devices/opin.sym} 1520 100 0 0 {name=p8 lab=t}
C {devices/ipin.sym} 1300 -70 0 0 {name=p9 lab=vtest}
C {devices/ipin.sym} -100 500 0 0 {name=p10 lab=el}
C {devices/ipin.sym} -100 660 0 0 {name=p11 lab=sh}
C {devices/ipin.sym} -100 820 0 0 {name=p12 lab=fs}
C {devices/ipin.sym} -100 980 0 0 {name=p13 lab=tp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 0 0 1 {name=Melectrode_n
L=0.15
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=Melectrode_p
L=0.35
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 200 0 1 {name=Mshort_n
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 200 0 0 {name=Mshort_p
L=0.35
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 2 1 {name=Mreset_x
L=0.35
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 2 1 {name=Mreset_out
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=Mreset_mid
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=Mtest_high
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=Mtest_low
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_stdcells/inv_2.sym} 0 500 0 0 {name=xel_bar VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 260 500 0 0 {name=xel_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 0 660 0 0 {name=xsh_bar VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 260 660 0 0 {name=xsh_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 0 820 0 0 {name=xfs_bar VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 260 820 0 0 {name=xfs_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 0 980 0 0 {name=xtp_bar VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 260 980 0 0 {name=xtp_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/capa.sym} 140 560 0 0 {name=Cw1
m=1
value=5f}
C {devices/capa.sym} 360 560 0 0 {name=Cw2
m=1
value=5f}
C {devices/capa.sym} 140 720 0 0 {name=Cw3
m=1
value=5f}
C {devices/capa.sym} 360 720 0 0 {name=Cw4
m=1
value=5f}
C {devices/capa.sym} 140 880 0 0 {name=Cw5
m=1
value=5f}
C {devices/capa.sym} 360 880 0 0 {name=Cw6
m=1
value=5f}
C {devices/capa.sym} 1220 130 0 0 {name=Cw7
m=1
value=5f}
C {devices/capa.sym} 140 1040 0 0 {name=Cw8
m=1
value=5f}
C {devices/capa.sym} 360 1040 0 0 {name=Cw9
m=1
value=5f}
C {devices/lab_pin.sym} -110 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=el_buf}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=el_bar}
C {devices/lab_pin.sym} -70 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 1 {name=l7 sig_type=std_logic lab=sh_buf}
C {devices/lab_pin.sym} 260 200 0 0 {name=l8 sig_type=std_logic lab=sh_bar}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=fs_mid}
C {devices/lab_pin.sym} 900 220 3 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 810 0 0 1 {name=l12 sig_type=std_logic lab=fs_mid}
C {devices/lab_pin.sym} 810 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 sig_type=std_logic lab=fs_bar}
C {devices/lab_pin.sym} 660 200 0 0 {name=l16 sig_type=std_logic lab=fs_buf}
C {devices/lab_pin.sym} 860 160 0 0 {name=l17 sig_type=std_logic lab=fs_late}
C {devices/lab_pin.sym} 1220 160 3 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 260 3 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1510 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l21 sig_type=std_logic lab=tp_buf}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l22 sig_type=std_logic lab=tp_bar}
C {devices/lab_pin.sym} 140 500 0 0 {name=l23 sig_type=std_logic lab=el_bar}
C {devices/lab_pin.sym} 440 500 0 1 {name=l24 sig_type=std_logic lab=el_buf}
C {devices/lab_pin.sym} 140 590 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 660 0 0 {name=l26 sig_type=std_logic lab=sh_bar}
C {devices/lab_pin.sym} 440 660 0 1 {name=l27 sig_type=std_logic lab=sh_buf}
C {devices/lab_pin.sym} 140 750 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 820 0 0 {name=l29 sig_type=std_logic lab=fs_bar}
C {devices/lab_pin.sym} 440 820 0 1 {name=l30 sig_type=std_logic lab=fs_buf}
C {devices/lab_pin.sym} 140 910 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 980 0 0 {name=l32 sig_type=std_logic lab=tp_bar}
C {devices/lab_pin.sym} 440 980 0 1 {name=l33 sig_type=std_logic lab=tp_buf}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l34 sig_type=std_logic lab=vss}
N 440 820 720 820 {}
N 800 820 880 820 {}
C {sky130_stdcells/inv_1.sym} 760 820 0 0 {name=xfs_late VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 880 820 0 1 {name=l41 sig_type=std_logic lab=fs_late}
C {devices/ipin.sym} -120 340 0 0 {name=p14 lab=vcm}
