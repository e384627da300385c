v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p_rf lab=rf}
C {devices/iopin.sym} -200 -380 0 0 {name=p_vstore lab=vstore}
C {devices/iopin.sym} -200 -360 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=pump1}
T {0.5 pF coupling, 3x the pump node} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MC1
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=pump1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
T {clamp diode, 28 um for 50 nA at -20 dBm, body on anode} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MR1
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=pump1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=pump1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=pump1}
T {rectifying diode, as clamp} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CS1 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {0.8 pF stage store, 60x the coupling ripple} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=rf}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=pump2}
T {0.5 pF coupling, 3x the pump node} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MC2
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l15 lab=stage1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=stage1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 lab=pump2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 lab=stage1}
T {clamp diode, 28 um for 50 nA at -20 dBm, body on anode} 960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MR2
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=pump2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=pump2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l22 lab=pump2}
T {rectifying diode, as clamp} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CS2 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l23 lab=stage2}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l24 lab=vss}
T {0.8 pF stage store, 60x the coupling ripple} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 lab=rf}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 lab=pump3}
T {0.5 pF coupling, 3x the pump node} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MC3
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 lab=stage2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 lab=stage2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l29 lab=pump3}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 lab=stage2}
T {clamp diode, 28 um for 50 nA at -20 dBm, body on anode} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MR3
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l31 lab=pump3}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 lab=pump3}
C {devices/lab_pin.sym} 420 230 0 1 {name=l33 lab=stage3}
C {devices/lab_pin.sym} 420 200 0 1 {name=l34 lab=pump3}
T {rectifying diode, as clamp} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CS3 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l35 lab=stage3}
C {devices/lab_pin.sym} 600 230 0 0 {name=l36 lab=vss}
T {0.8 pF stage store, 60x the coupling ripple} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 lab=rf}
C {devices/lab_pin.sym} 800 230 0 0 {name=l38 lab=pump4}
T {0.5 pF coupling, 3x the pump node} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MC4
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l39 lab=stage3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l40 lab=stage3}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l41 lab=pump4}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l42 lab=stage3}
T {clamp diode, 28 um for 50 nA at -20 dBm, body on anode} 960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MR4
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l43 lab=pump4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l44 lab=pump4}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 lab=vstore}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l46 lab=pump4}
T {rectifying diode, as clamp} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CS4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l47 lab=vstore}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l48 lab=vss}
T {0.5 pF local output store} 1360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=ML1
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vstore}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=vstore}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=limit1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {limiter sense stack, long for low leakage} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=ML2
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l53 lab=limit1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 lab=limit1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l55 lab=limit2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l56 lab=vss}
T {limiter sense stack} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=ML3
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l57 lab=limit2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=limit2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 lab=vss}
T {mirror input} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MLS
L=0.5
W=40
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l61 lab=vstore}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 lab=limit2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l64 lab=vss}
T {shunt, 380x the sense current} 560 445 0 0 0.2 0.2 {}
