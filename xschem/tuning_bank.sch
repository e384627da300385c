v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1500 -340 0 0 {name=p_rfin lab=rfin}
C {devices/iopin.sym} 1910 -340 0 0 {name=p_rfrec lab=rfrec}
C {devices/ipin.sym} 0 100 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} 0 480 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} 0 860 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} 0 1240 0 0 {name=p_b3 lab=b3}
C {devices/ipin.sym} 0 1730 0 0 {name=p_b4 lab=b4}
C {devices/iopin.sym} -100 -360 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -100 -330 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MM1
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
C {devices/lab_pin.sym} 540 -350 3 0 {name=l1 lab=vdd}
C {devices/lab_wire.sym} 580 -255 0 0 {name=l2 sig_type=std_logic lab=middle}
C {sky130_fd_pr/pfet_01v8.sym} 520 -210 0 0 {name=MM2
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
C {devices/lab_pin.sym} 500 -210 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 540 -160 1 0 {name=l4 lab=vss}
T {MM1, MM2 0.42/8: mid-rail} 180 -320 0 0 0.22 0.22 {}
T {near VDD/2 at 8 nA (tt)} 180 -300 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -260 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -210 1 0 {name=l5 lab=vss}
T {C1 4.85 um square, 50 fF:} 1620 -290 0 0 0.22 0.22 {}
T {pad-side arm of the pi-match} 1620 -270 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 50 0 0 {name=MIP0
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
C {sky130_fd_pr/nfet_01v8.sym} 160 150 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 180 0 3 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 210 50 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 180 200 1 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 210 150 0 1 {name=l9 lab=vss}
T {input inverter, minimum:} 30 210 0 0 0.22 0.22 {}
T {one small load on b} 30 230 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=select0}
C {sky130_fd_pr/pfet_01v8.sym} 420 50 0 0 {name=MDP0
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
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=MDN0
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
C {devices/lab_pin.sym} 440 0 3 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 470 50 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 440 200 1 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 470 150 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 540 100 0 0 {name=l15 sig_type=std_logic lab=gate0}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MS0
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
C {devices/lab_pin.sym} 840 170 1 0 {name=l16 lab=vss}
T {3.3 um, 3.3 um a unit:} 950 80 0 0 0.22 0.22 {}
T {bit Q 58 at tt, 43 at ss_cold} 950 100 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CB0_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {1 x 2.2 um square,} 1940 -30 0 0 0.22 0.22 {}
T {11 fF} 1940 -10 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 430 0 0 {name=MIP1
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
C {sky130_fd_pr/nfet_01v8.sym} 160 530 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 180 380 3 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 210 430 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 180 580 1 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 210 530 0 1 {name=l21 lab=vss}
T {input inverter, minimum:} 30 590 0 0 0.22 0.22 {}
T {one small load on b} 30 610 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 280 480 0 0 {name=l22 sig_type=std_logic lab=select1}
C {sky130_fd_pr/pfet_01v8.sym} 420 430 0 0 {name=MDP1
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
C {sky130_fd_pr/nfet_01v8.sym} 420 530 0 0 {name=MDN1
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
C {devices/lab_pin.sym} 440 380 3 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 470 430 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 440 580 1 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 470 530 0 1 {name=l26 lab=vss}
C {devices/lab_wire.sym} 540 480 0 0 {name=l27 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/nfet_01v8.sym} 820 480 0 0 {name=MS1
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
C {devices/lab_pin.sym} 840 550 1 0 {name=l28 lab=vss}
T {6.6 um, 3.3 um a unit:} 950 460 0 0 0.22 0.22 {}
T {bit Q 58 at tt, 43 at ss_cold} 950 480 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 900 410 0 0 {name=l29 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 380 0 0 {name=CB1_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 380 0 0 {name=CB1_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {2 x 2.2 um square,} 1940 350 0 0 0.22 0.22 {}
T {22 fF} 1940 370 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 810 0 0 {name=MIP2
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
C {sky130_fd_pr/nfet_01v8.sym} 160 910 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 180 760 3 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 210 810 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 180 960 1 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 210 910 0 1 {name=l33 lab=vss}
T {input inverter, minimum:} 30 970 0 0 0.22 0.22 {}
T {one small load on b} 30 990 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 280 860 0 0 {name=l34 sig_type=std_logic lab=select2}
C {sky130_fd_pr/pfet_01v8.sym} 420 810 0 0 {name=MDP2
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
C {sky130_fd_pr/nfet_01v8.sym} 420 910 0 0 {name=MDN2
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
C {devices/lab_pin.sym} 440 760 3 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 470 810 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 440 960 1 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 470 910 0 1 {name=l38 lab=vss}
C {devices/lab_wire.sym} 540 860 0 0 {name=l39 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/nfet_01v8.sym} 820 860 0 0 {name=MS2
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
C {devices/lab_pin.sym} 840 930 1 0 {name=l40 lab=vss}
T {13.2 um, 3.3 um a unit:} 950 840 0 0 0.22 0.22 {}
T {bit Q 58 at tt, 43 at ss_cold} 950 860 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 900 790 0 0 {name=l41 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 760 0 0 {name=CB2_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 760 0 0 {name=CB2_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 760 0 0 {name=CB2_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 760 0 0 {name=CB2_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {4 x 2.2 um square,} 1940 730 0 0 0.22 0.22 {}
T {44 fF} 1940 750 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1190 0 0 {name=MIP3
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
C {sky130_fd_pr/nfet_01v8.sym} 160 1290 0 0 {name=MIN3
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
C {devices/lab_pin.sym} 180 1140 3 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 210 1190 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 180 1340 1 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 210 1290 0 1 {name=l45 lab=vss}
T {input inverter, minimum:} 30 1350 0 0 0.22 0.22 {}
T {one small load on b} 30 1370 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 280 1240 0 0 {name=l46 sig_type=std_logic lab=select3}
C {sky130_fd_pr/pfet_01v8.sym} 420 1190 0 0 {name=MDP3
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
C {sky130_fd_pr/nfet_01v8.sym} 420 1290 0 0 {name=MDN3
L=0.15
W=2.0
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1140 3 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 470 1190 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 440 1340 1 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 470 1290 0 1 {name=l50 lab=vss}
C {devices/lab_wire.sym} 540 1240 0 0 {name=l51 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/nfet_01v8.sym} 820 1240 0 0 {name=MS3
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
C {devices/lab_pin.sym} 840 1310 1 0 {name=l52 lab=vss}
T {26.4 um, 3.3 um a unit:} 950 1220 0 0 0.22 0.22 {}
T {bit Q 58 at tt, 43 at ss_cold} 950 1240 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 900 1170 0 0 {name=l53 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1140 0 0 {name=CB3_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 1140 0 0 {name=CB3_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1140 0 0 {name=CB3_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 1140 0 0 {name=CB3_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1140 0 0 {name=CB3_4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1140 0 0 {name=CB3_5 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1140 0 0 {name=CB3_6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 1140 0 0 {name=CB3_7 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {8 x 2.2 um square,} 1940 1110 0 0 0.22 0.22 {}
T {88 fF} 1940 1130 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1680 0 0 {name=MIP4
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
C {sky130_fd_pr/nfet_01v8.sym} 160 1780 0 0 {name=MIN4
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
C {devices/lab_pin.sym} 180 1630 3 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 210 1680 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 180 1830 1 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 210 1780 0 1 {name=l57 lab=vss}
T {input inverter, minimum:} 30 1840 0 0 0.22 0.22 {}
T {one small load on b} 30 1860 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 280 1730 0 0 {name=l58 sig_type=std_logic lab=select4}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 0 {name=MDP4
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
C {sky130_fd_pr/nfet_01v8.sym} 420 1780 0 0 {name=MDN4
L=0.15
W=4.0
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1630 3 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 470 1680 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 440 1830 1 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 470 1780 0 1 {name=l62 lab=vss}
C {devices/lab_wire.sym} 540 1730 0 0 {name=l63 sig_type=std_logic lab=gate4}
C {sky130_fd_pr/nfet_01v8.sym} 820 1730 0 0 {name=MS4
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
C {devices/lab_pin.sym} 840 1800 1 0 {name=l64 lab=vss}
T {52.8 um, 3.3 um a unit:} 950 1710 0 0 0.22 0.22 {}
T {bit Q 58 at tt, 43 at ss_cold} 950 1730 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 900 1660 0 0 {name=l65 sig_type=std_logic lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1630 0 0 {name=CB4_0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 1630 0 0 {name=CB4_1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1630 0 0 {name=CB4_2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 1630 0 0 {name=CB4_3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1630 0 0 {name=CB4_4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1630 0 0 {name=CB4_5 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1630 0 0 {name=CB4_6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 1630 0 0 {name=CB4_7 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1520 0 0 {name=CB4_8 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 1520 0 0 {name=CB4_9 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1520 0 0 {name=CB4_10 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 1520 0 0 {name=CB4_11 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1520 0 0 {name=CB4_12 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1520 0 0 {name=CB4_13 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1520 0 0 {name=CB4_14 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 1520 0 0 {name=CB4_15 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {16 x 2.2 um square,} 1940 1600 0 0 0.22 0.22 {}
T {176 fF} 1940 1620 0 0 0.22 0.22 {}
N 540 -330 540 -350 {}
N 540 -300 560 -300 {}
N 560 -300 560 -350 {}
N 560 -350 540 -350 {}
N 500 -300 500 -255 {}
N 500 -255 540 -255 {}
N 540 -270 540 -255 {}
N 540 -255 540 -240 {}
N 540 -255 620 -255 {}
N 540 -210 560 -210 {}
N 560 -210 560 -240 {}
N 560 -240 540 -240 {}
N 540 -180 540 -160 {}
N 1500 -290 1500 -340 {}
N 1500 -230 1500 -210 {}
N 0 100 140 100 {}
N 140 50 140 100 {}
N 140 100 140 150 {}
N 180 80 180 100 {}
N 180 100 180 120 {}
N 180 20 180 0 {}
N 180 50 210 50 {}
N 180 180 180 200 {}
N 180 150 210 150 {}
N 180 100 280 100 {}
N 400 50 400 100 {}
N 400 100 400 150 {}
N 440 80 440 100 {}
N 440 100 440 120 {}
N 440 20 440 0 {}
N 440 50 470 50 {}
N 440 180 440 200 {}
N 440 150 470 150 {}
N 440 100 540 100 {}
N 540 100 800 100 {}
N 840 100 865 100 {}
N 865 100 865 150 {}
N 865 150 840 150 {}
N 840 130 840 150 {}
N 840 150 840 170 {}
N 840 70 840 30 {}
N 700 30 840 30 {}
N 840 30 1000 30 {}
N 1000 -30 1910 -30 {}
N 1910 -340 1910 -30 {}
N 0 480 140 480 {}
N 140 430 140 480 {}
N 140 480 140 530 {}
N 180 460 180 480 {}
N 180 480 180 500 {}
N 180 400 180 380 {}
N 180 430 210 430 {}
N 180 560 180 580 {}
N 180 530 210 530 {}
N 180 480 280 480 {}
N 400 430 400 480 {}
N 400 480 400 530 {}
N 440 460 440 480 {}
N 440 480 440 500 {}
N 440 400 440 380 {}
N 440 430 470 430 {}
N 440 560 440 580 {}
N 440 530 470 530 {}
N 440 480 540 480 {}
N 540 480 800 480 {}
N 840 480 865 480 {}
N 865 480 865 530 {}
N 865 530 840 530 {}
N 840 510 840 530 {}
N 840 530 840 550 {}
N 840 450 840 410 {}
N 700 410 840 410 {}
N 840 410 1000 410 {}
N 1000 410 1110 410 {}
N 1000 350 1110 350 {}
N 1110 350 1910 350 {}
N 1910 -30 1910 350 {}
N 0 860 140 860 {}
N 140 810 140 860 {}
N 140 860 140 910 {}
N 180 840 180 860 {}
N 180 860 180 880 {}
N 180 780 180 760 {}
N 180 810 210 810 {}
N 180 940 180 960 {}
N 180 910 210 910 {}
N 180 860 280 860 {}
N 400 810 400 860 {}
N 400 860 400 910 {}
N 440 840 440 860 {}
N 440 860 440 880 {}
N 440 780 440 760 {}
N 440 810 470 810 {}
N 440 940 440 960 {}
N 440 910 470 910 {}
N 440 860 540 860 {}
N 540 860 800 860 {}
N 840 860 865 860 {}
N 865 860 865 910 {}
N 865 910 840 910 {}
N 840 890 840 910 {}
N 840 910 840 930 {}
N 840 830 840 790 {}
N 700 790 840 790 {}
N 840 790 1000 790 {}
N 1000 790 1110 790 {}
N 1110 790 1220 790 {}
N 1220 790 1330 790 {}
N 1000 730 1110 730 {}
N 1110 730 1220 730 {}
N 1220 730 1330 730 {}
N 1330 730 1910 730 {}
N 1910 350 1910 730 {}
N 0 1240 140 1240 {}
N 140 1190 140 1240 {}
N 140 1240 140 1290 {}
N 180 1220 180 1240 {}
N 180 1240 180 1260 {}
N 180 1160 180 1140 {}
N 180 1190 210 1190 {}
N 180 1320 180 1340 {}
N 180 1290 210 1290 {}
N 180 1240 280 1240 {}
N 400 1190 400 1240 {}
N 400 1240 400 1290 {}
N 440 1220 440 1240 {}
N 440 1240 440 1260 {}
N 440 1160 440 1140 {}
N 440 1190 470 1190 {}
N 440 1320 440 1340 {}
N 440 1290 470 1290 {}
N 440 1240 540 1240 {}
N 540 1240 800 1240 {}
N 840 1240 865 1240 {}
N 865 1240 865 1290 {}
N 865 1290 840 1290 {}
N 840 1270 840 1290 {}
N 840 1290 840 1310 {}
N 840 1210 840 1170 {}
N 700 1170 840 1170 {}
N 840 1170 1000 1170 {}
N 1000 1170 1110 1170 {}
N 1110 1170 1220 1170 {}
N 1220 1170 1330 1170 {}
N 1330 1170 1440 1170 {}
N 1440 1170 1550 1170 {}
N 1550 1170 1660 1170 {}
N 1660 1170 1770 1170 {}
N 1000 1110 1110 1110 {}
N 1110 1110 1220 1110 {}
N 1220 1110 1330 1110 {}
N 1330 1110 1440 1110 {}
N 1440 1110 1550 1110 {}
N 1550 1110 1660 1110 {}
N 1660 1110 1770 1110 {}
N 1770 1110 1910 1110 {}
N 1910 730 1910 1110 {}
N 0 1730 140 1730 {}
N 140 1680 140 1730 {}
N 140 1730 140 1780 {}
N 180 1710 180 1730 {}
N 180 1730 180 1750 {}
N 180 1650 180 1630 {}
N 180 1680 210 1680 {}
N 180 1810 180 1830 {}
N 180 1780 210 1780 {}
N 180 1730 280 1730 {}
N 400 1680 400 1730 {}
N 400 1730 400 1780 {}
N 440 1710 440 1730 {}
N 440 1730 440 1750 {}
N 440 1650 440 1630 {}
N 440 1680 470 1680 {}
N 440 1810 440 1830 {}
N 440 1780 470 1780 {}
N 440 1730 540 1730 {}
N 540 1730 800 1730 {}
N 840 1730 865 1730 {}
N 865 1730 865 1780 {}
N 865 1780 840 1780 {}
N 840 1760 840 1780 {}
N 840 1780 840 1800 {}
N 840 1700 840 1660 {}
N 700 1660 840 1660 {}
N 840 1660 950 1660 {}
N 950 1660 1000 1660 {}
N 1000 1660 1110 1660 {}
N 1110 1660 1220 1660 {}
N 1220 1660 1330 1660 {}
N 1330 1660 1440 1660 {}
N 1440 1660 1550 1660 {}
N 1550 1660 1660 1660 {}
N 1660 1660 1770 1660 {}
N 1000 1600 1110 1600 {}
N 1110 1600 1220 1600 {}
N 1220 1600 1330 1600 {}
N 1330 1600 1440 1600 {}
N 1440 1600 1550 1600 {}
N 1550 1600 1660 1600 {}
N 1660 1600 1770 1600 {}
N 1770 1600 1910 1600 {}
N 1910 1110 1910 1600 {}
N 1000 1490 1110 1490 {}
N 1110 1490 1220 1490 {}
N 1220 1490 1330 1490 {}
N 1330 1490 1440 1490 {}
N 1440 1490 1550 1490 {}
N 1550 1490 1660 1490 {}
N 1660 1490 1770 1490 {}
N 1770 1490 1910 1490 {}
N 950 1550 950 1660 {}
N 950 1550 1000 1550 {}
N 1000 1550 1110 1550 {}
N 1110 1550 1220 1550 {}
N 1220 1550 1330 1550 {}
N 1330 1550 1440 1550 {}
N 1440 1550 1550 1550 {}
N 1550 1550 1660 1550 {}
N 1660 1550 1770 1550 {}
N 1910 1600 1910 1490 {}
T {Pull-downs grow with the switch: an off} 180 -200 0 0 0.22 0.22 {}
T {drain couples through the switch's gate-drain} 180 -180 0 0 0.22 0.22 {}
T {overlap into its pull-down, which sets the off Q} 180 -160 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 2 1 {name=MC0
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
C {devices/lab_pin.sym} 720 0 0 1 {name=lc0 lab=vss}
T {MC minimum, trough clamp: holds} 740 -150 0 0 0.22 0.22 {}
T {the off drain near middle - Vtn} 740 -130 0 0 0.22 0.22 {}
T {and tracks the switch's leakage;} 740 -110 0 0 0.22 0.22 {}
T {select is low with the bit on} 740 -90 0 0 0.22 0.22 {}
T {driver, minimum: edge under} 290 250 0 0 0.22 0.22 {}
T {0.5 ns, off Q 203 at slow_hot} 290 270 0 0 0.22 0.22 {}
N 620 -255 620 0 {}
N 620 0 660 0 {}
N 700 0 720 0 {}
N 700 -30 700 -50 {}
N 700 -50 360 -50 {}
N 360 -50 360 100 {}
N 280 100 360 100 {}
N 360 100 400 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 380 2 1 {name=MC1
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
C {devices/lab_pin.sym} 720 380 0 1 {name=lc1 lab=vss}
T {MC minimum, trough clamp: holds} 740 230 0 0 0.22 0.22 {}
T {the off drain near middle - Vtn} 740 250 0 0 0.22 0.22 {}
T {and tracks the switch's leakage;} 740 270 0 0 0.22 0.22 {}
T {select is low with the bit on} 740 290 0 0 0.22 0.22 {}
T {driver, minimum: edge under} 290 630 0 0 0.22 0.22 {}
T {0.5 ns, off Q 78 at slow_hot} 290 650 0 0 0.22 0.22 {}
N 620 0 620 380 {}
N 620 380 660 380 {}
N 700 380 720 380 {}
N 700 350 700 330 {}
N 700 330 360 330 {}
N 360 330 360 480 {}
N 280 480 360 480 {}
N 360 480 400 480 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 2 1 {name=MC2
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
C {devices/lab_pin.sym} 720 760 0 1 {name=lc2 lab=vss}
T {MC minimum, trough clamp: holds} 740 610 0 0 0.22 0.22 {}
T {the off drain near middle - Vtn} 740 630 0 0 0.22 0.22 {}
T {and tracks the switch's leakage;} 740 650 0 0 0.22 0.22 {}
T {select is low with the bit on} 740 670 0 0 0.22 0.22 {}
T {pull-down 1.0: off Q 103 at} 290 1010 0 0 0.22 0.22 {}
T {slow_hot, 41 with 0.42} 290 1030 0 0 0.22 0.22 {}
N 620 380 620 760 {}
N 620 760 660 760 {}
N 700 760 720 760 {}
N 700 730 700 710 {}
N 700 710 360 710 {}
N 360 710 360 860 {}
N 280 860 360 860 {}
N 360 860 400 860 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1140 2 1 {name=MC3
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
C {devices/lab_pin.sym} 720 1140 0 1 {name=lc3 lab=vss}
T {MC minimum, trough clamp: holds} 740 990 0 0 0.22 0.22 {}
T {the off drain near middle - Vtn} 740 1010 0 0 0.22 0.22 {}
T {and tracks the switch's leakage;} 740 1030 0 0 0.22 0.22 {}
T {select is low with the bit on} 740 1050 0 0 0.22 0.22 {}
T {pull-down 2.0 in 2 fingers: off Q} 290 1390 0 0 0.22 0.22 {}
T {97 at slow_hot, 54 with 1.0;} 290 1410 0 0 0.22 0.22 {}
T {pull-up 2.0: edge under 1 ns} 290 1430 0 0 0.22 0.22 {}
N 620 760 620 1140 {}
N 620 1140 660 1140 {}
N 700 1140 720 1140 {}
N 700 1110 700 1090 {}
N 700 1090 360 1090 {}
N 360 1090 360 1240 {}
N 280 1240 360 1240 {}
N 360 1240 400 1240 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1630 2 1 {name=MC4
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
C {devices/lab_pin.sym} 720 1630 0 1 {name=lc4 lab=vss}
T {MC minimum, trough clamp: holds} 740 1480 0 0 0.22 0.22 {}
T {the off drain near middle - Vtn} 740 1500 0 0 0.22 0.22 {}
T {and tracks the switch's leakage;} 740 1520 0 0 0.22 0.22 {}
T {select is low with the bit on} 740 1540 0 0 0.22 0.22 {}
T {pull-down 4.0 in 4 fingers: off Q} 290 1880 0 0 0.22 0.22 {}
T {88 at slow_hot, 30 with 1.0;} 290 1900 0 0 0.22 0.22 {}
T {pull-up 2.0: edge under 1 ns} 290 1920 0 0 0.22 0.22 {}
N 620 1140 620 1630 {}
N 620 1630 660 1630 {}
N 700 1630 720 1630 {}
N 700 1600 700 1580 {}
N 700 1580 360 1580 {}
N 360 1580 360 1730 {}
N 280 1730 360 1730 {}
N 360 1730 400 1730 {}
