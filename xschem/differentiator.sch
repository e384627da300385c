v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -400 -580 0 0 {name=p_vref lab=vref}
C {devices/ipin.sym} -400 -560 0 0 {name=p_track_a lab=track_a}
C {devices/ipin.sym} -400 -540 0 0 {name=p_track_b lab=track_b}
C {devices/opin.sym} -400 -520 0 0 {name=p_out_a lab=out_a}
C {devices/opin.sym} -400 -500 0 0 {name=p_out_b lab=out_b}
C {devices/iopin.sym} -400 -480 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p_vss lab=vss}
T {Differentiator} -60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CD model=cap_mim_m3_1 W=26.46 L=26.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=vin}
T {1.4 pF for a gain of 0.8; bottom plate on vin} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -500 0 0 {name=RD1
W=0.35
L=250.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l4 lab=rd1}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l5 lab=vss}
T {R_d segment; 4 in series, 7.3 Mohm, tau 12 us} 240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 450 -500 0 0 {name=RD2
W=0.35
L=250.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -530 0 0 {name=l6 lab=rd1}
C {devices/lab_pin.sym} 450 -470 0 0 {name=l7 lab=rd2}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l8 lab=vss}
T {R_d segment} 390 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -500 0 0 {name=RD3
W=0.35
L=250.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l9 lab=rd2}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l10 lab=rd3}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l11 lab=vss}
T {R_d segment} 540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 750 -500 0 0 {name=RD4
W=0.35
L=250.0
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -530 0 0 {name=l12 lab=rd3}
C {devices/lab_pin.sym} 750 -470 0 0 {name=l13 lab=vref}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l14 lab=vss}
T {R_d segment} 690 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=CREF model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l15 lab=vref}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l16 lab=vss}
T {VREF decoupling; D reset dumps its charge here} 1440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MRP
L=0.35
W=2.0
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l17 lab=d}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=xa_n}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 lab=vref}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {D reset; LVT for 0.8 V, opens before A} 540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MDDN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=d}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l22 lab=sa_n}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l23 lab=d}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l24 lab=vss}
T {dummy; D half of the A switch} 840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MDDP
L=0.35
W=0.84
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l25 lab=d}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l26 lab=sa}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l27 lab=d}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l28 lab=vdd}
T {dummy; full size, also takes the reset charge} 1140 -155 0 0 0.2 0.2 {}
T {Hold A} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MAN
L=0.15
W=0.84
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l29 lab=d}
C {devices/lab_pin.sym} -20 100 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} 20 130 0 1 {name=l31 lab=out_a}
C {devices/lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
T {switch; LVT, 40 kohm at 0.8 V in ss} -60 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MAP
L=0.35
W=0.84
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l33 lab=d}
C {devices/lab_pin.sym} 280 100 0 0 {name=l34 lab=sa_n}
C {devices/lab_pin.sym} 320 70 0 1 {name=l35 lab=out_a}
C {devices/lab_pin.sym} 320 100 0 1 {name=l36 lab=vdd}
T {switch; LVT, matches the nmos} 240 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MADN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l37 lab=out_a}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 lab=sa_n}
C {devices/lab_pin.sym} 620 130 0 1 {name=l39 lab=out_a}
C {devices/lab_pin.sym} 620 100 0 1 {name=l40 lab=vss}
T {dummy; half switch, takes its charge} 540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MADP
L=0.35
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l41 lab=out_a}
C {devices/lab_pin.sym} 880 100 0 0 {name=l42 lab=sa}
C {devices/lab_pin.sym} 920 70 0 1 {name=l43 lab=out_a}
C {devices/lab_pin.sym} 920 100 0 1 {name=l44 lab=vdd}
T {dummy; half switch, takes its charge} 840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CA model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l45 lab=out_a}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l46 lab=vss}
T {200 fF hold} 1140 145 0 0 0.2 0.2 {}
T {Hold B} -60 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MBN
L=0.15
W=0.84
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l47 lab=d}
C {devices/lab_pin.sym} -20 400 0 0 {name=l48 lab=sb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=out_b}
C {devices/lab_pin.sym} 20 400 0 1 {name=l50 lab=vss}
T {switch; equal to A for common injection} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MBP
L=0.35
W=0.84
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l51 lab=d}
C {devices/lab_pin.sym} 280 400 0 0 {name=l52 lab=sb_n}
C {devices/lab_pin.sym} 320 370 0 1 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 320 400 0 1 {name=l54 lab=vdd}
T {switch; equal to A for common injection} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MBDN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l55 lab=out_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l56 lab=sb_n}
C {devices/lab_pin.sym} 620 430 0 1 {name=l57 lab=out_b}
C {devices/lab_pin.sym} 620 400 0 1 {name=l58 lab=vss}
T {dummy; half switch, takes its charge} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MBDP
L=0.35
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l59 lab=out_b}
C {devices/lab_pin.sym} 880 400 0 0 {name=l60 lab=sb}
C {devices/lab_pin.sym} 920 370 0 1 {name=l61 lab=out_b}
C {devices/lab_pin.sym} 920 400 0 1 {name=l62 lab=vdd}
T {dummy; half switch, takes its charge} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CB model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l63 lab=out_b}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l64 lab=vss}
T {200 fF hold, equal to A} 1140 445 0 0 0.2 0.2 {}
T {track_a input, rising edge delayed} -60 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 20 730 0 1 {name=l65 lab=xa_n}
C {devices/lab_pin.sym} -20 700 0 0 {name=l66 lab=track_a}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l68 lab=vdd}
T {fast pull-up, A holds at once} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 320 670 0 1 {name=l69 lab=xa_n}
C {devices/lab_pin.sym} 280 700 0 0 {name=l70 lab=track_a}
C {devices/lab_pin.sym} 320 730 0 1 {name=l71 lab=sd}
C {devices/lab_pin.sym} 320 700 0 1 {name=l72 lab=vss}
T {input above the starve, keeps VREF quiet} 240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MI1S
L=15.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l73 lab=sd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l74 lab=vref}
C {devices/lab_pin.sym} 620 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 700 0 1 {name=l76 lab=vss}
T {starve; 0.15 uA near threshold at VREF} 540 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MI1F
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
C {devices/lab_pin.sym} 920 670 0 1 {name=l77 lab=sd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l78 lab=sa}
C {devices/lab_pin.sym} 920 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 700 0 1 {name=l80 lab=vss}
T {feedback; snaps the slow edge} 840 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MI2P
L=1.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l81 lab=sa}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l82 lab=xa_n}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l84 lab=vdd}
T {long L: delay node load, low crowbar} 1140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MI2N
L=1.0
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l85 lab=sa}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l86 lab=xa_n}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l88 lab=vss}
T {long L: delay node load, low crowbar} 1440 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 950 0 0 {name=CX model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l89 lab=xa_n}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l90 lab=vss}
T {delay node; 40 to 70 ns with the starve} 1140 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MI3P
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
C {devices/lab_pin.sym} 20 980 0 1 {name=l91 lab=sa_n}
C {devices/lab_pin.sym} -20 950 0 0 {name=l92 lab=sa}
C {devices/lab_pin.sym} 20 920 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 20 950 0 1 {name=l94 lab=vdd}
T {minimum, low switched charge} -60 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MI3N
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
C {devices/lab_pin.sym} 320 920 0 1 {name=l95 lab=sa_n}
C {devices/lab_pin.sym} 280 950 0 0 {name=l96 lab=sa}
C {devices/lab_pin.sym} 320 980 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 950 0 1 {name=l98 lab=vss}
T {minimum, low switched charge} 240 995 0 0 0.2 0.2 {}
T {track_b input; B tracks on track_a or track_b} -60 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MI4P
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
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=tb_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l100 lab=track_b}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l102 lab=vdd}
T {minimum, low switched charge} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MI4N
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
C {devices/lab_pin.sym} 320 1170 0 1 {name=l103 lab=tb_n}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l104 lab=track_b}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l106 lab=vss}
T {minimum, low switched charge} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MN1P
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
C {devices/lab_pin.sym} 620 1230 0 1 {name=l107 lab=sb}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l108 lab=sa_n}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l110 lab=vdd}
T {NAND; minimum} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MN2P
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
C {devices/lab_pin.sym} 920 1230 0 1 {name=l111 lab=sb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l112 lab=tb_n}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l114 lab=vdd}
T {NAND; minimum} 840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN1N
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
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l115 lab=sb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l116 lab=sa_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l117 lab=nand_mid}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l118 lab=vss}
T {NAND; minimum} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN2N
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
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l119 lab=nand_mid}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l120 lab=tb_n}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l122 lab=vss}
T {NAND; minimum} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=MI5P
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
C {devices/lab_pin.sym} 20 1480 0 1 {name=l123 lab=sb_n}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l124 lab=sb}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l126 lab=vdd}
T {minimum, low switched charge} -60 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1450 0 0 {name=MI5N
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
C {devices/lab_pin.sym} 320 1420 0 1 {name=l127 lab=sb_n}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l128 lab=sb}
C {devices/lab_pin.sym} 320 1480 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l130 lab=vss}
T {minimum, low switched charge} 240 1495 0 0 0.2 0.2 {}
