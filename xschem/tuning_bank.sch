v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p_rfin lab=rfin}
C {devices/iopin.sym} -200 -380 0 0 {name=p_rfrec lab=rfrec}
C {devices/ipin.sym} -200 -360 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} -200 -340 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -200 -320 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -200 -300 0 0 {name=p_b3 lab=b3}
C {devices/ipin.sym} -200 -280 0 0 {name=p_b4 lab=b4}
C {devices/iopin.sym} -200 -260 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {50 fF fixed input arm} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB0_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=rfrec}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=bottom0}
T {11 fF unit, 8.8 fF step} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS0
L=0.15
W=3.3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=bottom0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=gate0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {switch, 3.3 um a unit for Q 70} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB0
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=bottom0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=middle}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=middle}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=middle}
T {off-drain bias by leakage, minimum size for low drain capacitance} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MIN0
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l13 lab=select0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=b0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {input inverter} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIP0
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=select0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=b0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDN0
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=gate0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=select0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {switch driver} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MDP0
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l25 lab=gate0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=select0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CB1_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l29 lab=rfrec}
C {devices/lab_pin.sym} 0 230 0 0 {name=l30 lab=bottom1}
T {11 fF unit, 8.8 fF step} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CB1_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l31 lab=rfrec}
C {devices/lab_pin.sym} 200 230 0 0 {name=l32 lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS1
L=0.15
W=6.6
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 lab=bottom1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=gate1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
T {switch, 3.3 um a unit for Q 70} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MB1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l37 lab=bottom1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=middle}
C {devices/lab_pin.sym} 620 170 0 1 {name=l39 lab=middle}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=middle}
T {off-drain bias by leakage, minimum size for low drain capacitance} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MIN1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l41 lab=select1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l44 lab=vss}
T {input inverter} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MIP1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l45 lab=select1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MDN1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 lab=gate1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=select1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=vss}
T {switch driver} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MDP1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l53 lab=gate1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l54 lab=select1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB2_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l57 lab=rfrec}
C {devices/lab_pin.sym} 0 430 0 0 {name=l58 lab=bottom2}
T {11 fF unit, 8.8 fF step} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CB2_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l59 lab=rfrec}
C {devices/lab_pin.sym} 200 430 0 0 {name=l60 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CB2_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l61 lab=rfrec}
C {devices/lab_pin.sym} 400 430 0 0 {name=l62 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CB2_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l63 lab=rfrec}
C {devices/lab_pin.sym} 600 430 0 0 {name=l64 lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MS2
L=0.15
W=13.2
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l65 lab=bottom2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l66 lab=gate2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l68 lab=vss}
T {switch, 3.3 um a unit for Q 70} 760 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MB2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l69 lab=bottom2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 lab=middle}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l71 lab=middle}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l72 lab=middle}
T {off-drain bias by leakage, minimum size for low drain capacitance} 960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MIN2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l73 lab=select2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l76 lab=vss}
T {input inverter} 1160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MIP2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l77 lab=select2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDN2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l81 lab=gate2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=select2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l84 lab=vss}
T {switch driver} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MDP2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l85 lab=gate2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l86 lab=select2}
C {devices/lab_pin.sym} 220 570 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CB3_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l89 lab=rfrec}
C {devices/lab_pin.sym} 400 630 0 0 {name=l90 lab=bottom3}
T {11 fF unit, 8.8 fF step} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CB3_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l91 lab=rfrec}
C {devices/lab_pin.sym} 600 630 0 0 {name=l92 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CB3_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l93 lab=rfrec}
C {devices/lab_pin.sym} 800 630 0 0 {name=l94 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB3_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l95 lab=rfrec}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l96 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CB3_4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l97 lab=rfrec}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l98 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CB3_5 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l99 lab=rfrec}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l100 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CB3_6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l101 lab=rfrec}
C {devices/lab_pin.sym} 0 830 0 0 {name=l102 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CB3_7 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l103 lab=rfrec}
C {devices/lab_pin.sym} 200 830 0 0 {name=l104 lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS3
L=0.15
W=26.4
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l105 lab=bottom3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l106 lab=gate3}
C {devices/lab_pin.sym} 420 830 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l108 lab=vss}
T {switch, 3.3 um a unit for Q 70} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MB3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l109 lab=bottom3}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 lab=middle}
C {devices/lab_pin.sym} 620 770 0 1 {name=l111 lab=middle}
C {devices/lab_pin.sym} 620 800 0 1 {name=l112 lab=middle}
T {off-drain bias by leakage, minimum size for low drain capacitance} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MIN3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l113 lab=select3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l114 lab=b3}
C {devices/lab_pin.sym} 820 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l116 lab=vss}
T {input inverter} 760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MIP3
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l117 lab=select3}
C {devices/lab_pin.sym} 980 800 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MDN3
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l121 lab=gate3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l122 lab=select3}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l124 lab=vss}
T {switch driver} 1160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MDP3
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l125 lab=gate3}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l126 lab=select3}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CB4_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l129 lab=rfrec}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l130 lab=bottom4}
T {11 fF unit, 8.8 fF step} -40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CB4_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l131 lab=rfrec}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l132 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CB4_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l133 lab=rfrec}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l134 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CB4_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l135 lab=rfrec}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l136 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CB4_4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l137 lab=rfrec}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l138 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CB4_5 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l139 lab=rfrec}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l140 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CB4_6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l141 lab=rfrec}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l142 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CB4_7 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l143 lab=rfrec}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l144 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CB4_8 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l145 lab=rfrec}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l146 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CB4_9 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l147 lab=rfrec}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l148 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CB4_10 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l149 lab=rfrec}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l150 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CB4_11 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l151 lab=rfrec}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l152 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CB4_12 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l153 lab=rfrec}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l154 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CB4_13 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l155 lab=rfrec}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l156 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CB4_14 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l157 lab=rfrec}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l158 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=CB4_15 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l159 lab=rfrec}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l160 lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MS4
L=0.15
W=52.8
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l161 lab=bottom4}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l162 lab=gate4}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l164 lab=vss}
T {switch, 3.3 um a unit for Q 70} -40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MB4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l165 lab=bottom4}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l166 lab=middle}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l167 lab=middle}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l168 lab=middle}
T {off-drain bias by leakage, minimum size for low drain capacitance} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MIN4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l169 lab=select4}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l170 lab=b4}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l172 lab=vss}
T {input inverter} 360 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MIP4
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l173 lab=select4}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l174 lab=b4}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MDN4
L=0.15
W=1.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l177 lab=gate4}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l178 lab=select4}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l180 lab=vss}
T {switch driver} 760 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MDP4
L=0.15
W=2.0
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l181 lab=gate4}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l182 lab=select4}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MM1
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l185 lab=middle}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l186 lab=middle}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l188 lab=vdd}
T {mid-rail divider, nA} 1160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MM2
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l191 lab=middle}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l192 lab=middle}
T {equal to MM1 for VDD/2} 1360 1445 0 0 0.2 0.2 {}
