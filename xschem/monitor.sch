v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -300 -60 0 0 {name=p_vref lab=vref}
T {Ports: VIN is the store, VREF 0.80 V} -340 -160 0 0 0.2 0.2 {}
T {Beta-multiplier reference, about 50 nA a branch} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 1 {name=MREFP1
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 80 -300 60 -300 {}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l1 lab=vdd}
T {mirror into diode, W/L 2} -98 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MREFP2
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 320 -300 340 -300 {}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l2 lab=vdd}
T {diode, matches MREFP1} 330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=MREFN1
L=4
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 80 100 60 100 {}
C {devices/lab_pin.sym} 60 100 0 0 {name=l3 lab=vss}
T {unit diode, weak inversion} -112 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MREFN2
L=4
W=32
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 320 100 340 100 {}
C {devices/lab_pin.sym} 340 100 0 1 {name=l4 lab=vss}
T {eight units, sets 70 mV on R} 330 140 0 0 0.2 0.2 {}
N 80 -330 80 -600 {}
N 320 -330 320 -600 {}
N 80 130 80 500 {}
N 120 -300 200 -300 {}
N 200 -300 280 -300 {}
N 200 -300 200 -220 {}
N 200 -220 320 -220 {}
N 320 -270 320 -220 {}
N 320 -220 320 70 {}
N 320 -220 400 -220 {}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l5 lab=vbp}
N 80 -270 80 40 {}
N 80 40 80 70 {}
N 120 100 200 100 {}
N 200 100 280 100 {}
N 200 100 200 40 {}
N 200 40 80 40 {}
N 200 100 200 170 {}
C {devices/lab_pin.sym} 200 170 1 0 {name=l6 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=RREF
W=0.35
L=1400
model=res_high_po
spiceprefix=X
mult=1}
N 320 130 320 180 {}
N 320 180 320 230 {}
N 320 180 380 180 {}
C {devices/lab_pin.sym} 380 180 0 1 {name=l7 lab=refres}
N 300 260 280 260 {}
C {devices/lab_pin.sym} 280 260 0 0 {name=l8 lab=vss}
T {1.4 Mohm sets 50 nA} 340 300 0 0 0.2 0.2 {}
N 320 290 320 500 {}
T {Start-up: STARTUP follows VDD until the reference runs} 520 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=CSTART model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {couples STARTUP up with VDD} 580 -260 0 0 0.2 0.2 {}
N 560 -330 560 -600 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MSTARTPU
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 720 -300 740 -300 {}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l9 lab=vdd}
T {off-state leakage pull-up,} 730 -260 0 0 0.2 0.2 {}
T {long L: no DIBL leak} 730 -245 0 0 0.2 0.2 {}
N 720 -330 720 -600 {}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l10 lab=vdd}
N 560 -270 560 -200 {}
N 560 -200 720 -200 {}
N 720 -270 720 -200 {}
N 560 -200 520 -200 {}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l11 lab=startup}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MSTARTSENSE
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 720 100 740 100 {}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 lab=vss}
T {reference copy} 730 140 0 0 0.2 0.2 {}
T {clears STARTUP} 730 155 0 0 0.2 0.2 {}
N 720 -200 720 0 {}
N 720 0 720 70 {}
C {devices/lab_pin.sym} 680 100 0 0 {name=l13 lab=vbn}
N 720 130 720 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MSTARTKICK
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 900 0 920 0 {}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {pulls VBP to start} 910 40 0 0 0.2 0.2 {}
N 720 0 860 0 {}
N 900 -30 900 -60 {}
C {devices/lab_pin.sym} 900 -60 3 0 {name=l15 lab=vbp}
N 900 30 900 500 {}
T {Good: VREF above about 0.5 V, then a delay of about 0.6 ms} 1000 -700 0 0 0.2 0.2 {}
T {READY stays low and the hysteresis off until GOOD; the delay outlasts a 1 ms VREF ramp} 1000 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MVREFLOAD
L=8
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1020 -300 1040 -300 {}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l16 lab=vdd}
T {about 8 nA} 1030 -260 0 0 0.2 0.2 {}
N 1020 -330 1020 -600 {}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l17 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MVREFSENSE
L=16
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1020 100 1040 100 {}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l18 lab=vss}
T {weak: trips at 0.5 to 0.6 V} 1030 140 0 0 0.2 0.2 {}
T {of VREF over corners} 1030 155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l19 lab=vref}
N 1020 130 1020 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=MVREFRESET
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1160 -100 1180 -100 {}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l20 lab=vss}
T {holds DELAY low} 1170 -60 0 0 0.2 0.2 {}
T {while VREF is low} 1170 -45 0 0 0.2 0.2 {}
N 1020 -270 1020 -100 {}
N 1020 -100 1020 70 {}
N 1020 -100 1120 -100 {}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l21 lab=vref_low}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MGOODRESET
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1280 0 1300 0 {}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l22 lab=vss}
T {holds DELAY low} 1290 40 0 0 0.2 0.2 {}
T {at start} 1290 55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l23 lab=startup}
N 1160 -70 1160 500 {}
N 1280 30 1280 500 {}
N 1160 -130 1160 -160 {}
N 1160 -160 1280 -160 {}
N 1280 -30 1280 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=MGOODCHARGE1
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -540 1440 -540 {}
C {devices/lab_pin.sym} 1440 -540 0 1 {name=l24 lab=vdd}
N 1380 -540 1360 -540 {}
N 1420 -570 1420 -600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=MGOODCHARGE2
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -460 1440 -460 {}
C {devices/lab_pin.sym} 1440 -460 0 1 {name=l25 lab=vdd}
N 1380 -460 1360 -460 {}
N 1360 -540 1360 -460 {}
N 1420 -510 1420 -490 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=MGOODCHARGE3
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -380 1440 -380 {}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l26 lab=vdd}
N 1380 -380 1360 -380 {}
N 1360 -460 1360 -380 {}
N 1420 -430 1420 -410 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MGOODCHARGE4
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -300 1440 -300 {}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l27 lab=vdd}
N 1380 -300 1360 -300 {}
N 1360 -380 1360 -300 {}
N 1420 -350 1420 -330 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=MGOODCHARGE5
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1420 -220 1440 -220 {}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l28 lab=vdd}
N 1380 -220 1360 -220 {}
N 1360 -300 1360 -220 {}
N 1420 -270 1420 -250 {}
N 1360 -540 1320 -540 {}
C {devices/lab_pin.sym} 1320 -540 0 0 {name=l29 lab=vbp}
T {five 1/20 in series:} 1450 -520 0 0 0.2 0.2 {}
T {about 0.6 nA from VBP} 1450 -505 0 0 0.2 0.2 {}
N 1420 -190 1420 -160 {}
N 1280 -160 1420 -160 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=CGOOD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.46 pF: 0.5 to 0.7 ms} 1520 -60 0 0 0.2 0.2 {}
N 1420 -160 1500 -160 {}
N 1500 -160 1500 -130 {}
N 1500 -70 1500 500 {}
N 1280 -160 1280 -200 {}
C {devices/lab_pin.sym} 1280 -200 3 0 {name=l30 lab=delay}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MGOODHOLD
L=4
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1620 -300 1640 -300 {}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l31 lab=vdd}
T {latches DELAY high} 1630 -260 0 0 0.2 0.2 {}
T {once GOOD} 1630 -245 0 0 0.2 0.2 {}
N 1620 -330 1620 -600 {}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l32 lab=good_n}
N 1500 -160 1620 -160 {}
N 1620 -270 1620 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -300 0 0 {name=MGOODSENSE
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1780 -300 1800 -300 {}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l33 lab=vdd}
T {trips near VDD - |Vtp|} 1790 -260 0 0 0.2 0.2 {}
N 1620 -160 1700 -160 {}
N 1700 -160 1700 -300 {}
N 1700 -300 1740 -300 {}
N 1780 -330 1780 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MGOODSINK
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1780 100 1800 100 {}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l34 lab=vss}
T {12 nA: no crowbar} 1790 140 0 0 0.2 0.2 {}
T {on the slow ramp} 1790 155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l35 lab=vbn}
N 1780 130 1780 500 {}
N 1780 -270 1780 -60 {}
N 1780 -60 1780 70 {}
N 1780 -60 1840 -60 {}
C {devices/lab_pin.sym} 1840 -60 1 0 {name=l36 lab=good_n}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -240 0 0 {name=MGOODBUFP
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1920 -240 1940 -240 {}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MGOODBUFN
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1920 100 1940 100 {}
C {devices/lab_pin.sym} 1940 100 0 1 {name=l38 lab=vss}
N 1840 -60 1860 -60 {}
N 1860 -60 1860 -240 {}
N 1860 -240 1880 -240 {}
N 1860 -60 1860 100 {}
N 1860 100 1880 100 {}
N 1920 -270 1920 -600 {}
N 1920 130 1920 500 {}
N 1920 -210 1920 -60 {}
N 1920 -60 1920 70 {}
N 1920 -60 1980 -60 {}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l39 lab=good}
T {buffer} 1930 -10 0 0 0.2 0.2 {}
T {Comparator: NMOS pair in weak inversion, mirror load} 2300 -700 0 0 0.2 0.2 {}
T {STAGE2 high means VIN above VREF; a starved stage reads below} 2300 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MHYST
L=2
W=20
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2320 -300 2340 -300 {}
C {devices/lab_pin.sym} 2340 -300 0 1 {name=l40 lab=vdd}
T {20 more diode units:} 2330 -260 0 0 0.2 0.2 {}
T {ln 21 gives 120 mV} 2330 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=MHYSTSW
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2320 -160 2340 -160 {}
C {devices/lab_pin.sym} 2340 -160 0 1 {name=l41 lab=vdd}
T {joins MHYST to the} 2330 -120 0 0 0.2 0.2 {}
T {diode while READY} 2330 -105 0 0 0.2 0.2 {}
N 2320 -330 2320 -600 {}
N 2320 -270 2320 -190 {}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l42 lab=ready_n}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -300 0 1 {name=MLOAD
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2520 -300 2500 -300 {}
C {devices/lab_pin.sym} 2500 -300 0 0 {name=l43 lab=vdd}
T {load unit, small for speed} 2328 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -300 0 0 {name=MLOADOUT
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2760 -300 2780 -300 {}
C {devices/lab_pin.sym} 2780 -300 0 1 {name=l44 lab=vdd}
T {matches MLOAD} 2770 -260 0 0 0.2 0.2 {}
N 2520 -330 2520 -600 {}
N 2760 -330 2760 -600 {}
N 2560 -300 2640 -300 {}
N 2640 -300 2720 -300 {}
N 2640 -300 2640 -230 {}
N 2640 -230 2520 -230 {}
N 2520 -270 2520 -230 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MPAIRREF
L=2
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2520 100 2540 100 {}
C {devices/lab_pin.sym} 2540 100 0 1 {name=l45 lab=vss}
T {16 um2 for low offset} 2530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 100 0 1 {name=MPAIRIN
L=2
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2760 100 2740 100 {}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l46 lab=vss}
T {matches MPAIRREF} 2638 140 0 0 0.2 0.2 {}
N 2520 -230 2520 -100 {}
N 2520 -100 2520 70 {}
N 2320 -130 2320 -100 {}
N 2320 -100 2520 -100 {}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 2800 100 0 1 {name=l48 lab=vin}
N 2760 -270 2760 -100 {}
N 2760 -100 2760 70 {}
N 2520 130 2520 180 {}
N 2520 180 2640 180 {}
N 2640 180 2760 180 {}
N 2760 180 2760 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 260 0 0 {name=MTAIL
L=4
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2640 260 2660 260 {}
C {devices/lab_pin.sym} 2660 260 0 1 {name=l49 lab=vss}
T {two units, 100 nA tail} 2650 300 0 0 0.2 0.2 {}
N 2640 180 2640 230 {}
C {devices/lab_pin.sym} 2600 260 0 0 {name=l50 lab=vbn}
N 2640 290 2640 500 {}
N 2280 -300 2280 -360 {}
N 2280 -360 2640 -360 {}
N 2640 -360 2640 -300 {}
C {devices/lab_pin.sym} 2520 -230 0 0 {name=l51 lab=mirror}
C {devices/lab_pin.sym} 2640 180 1 0 {name=l52 lab=tail}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l53 lab=hyst}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -300 0 0 {name=MCOPY
L=2
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2980 -300 3000 -300 {}
C {devices/lab_pin.sym} 3000 -300 0 1 {name=l54 lab=vdd}
T {half a load unit} 2990 -260 0 0 0.2 0.2 {}
N 2640 -360 2940 -360 {}
N 2940 -360 2940 -300 {}
N 2980 -330 2980 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 100 0 1 {name=MGAINBIAS
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2940 100 2920 100 {}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l55 lab=vss}
T {diode for MGAINLOAD} 2797 140 0 0 0.2 0.2 {}
N 2980 -270 2980 20 {}
N 2980 20 2940 20 {}
N 2940 20 2940 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 100 0 0 {name=MGAINLOAD
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 3140 100 3160 100 {}
C {devices/lab_pin.sym} 3160 100 0 1 {name=l56 lab=vss}
T {matches MGAINBIAS} 3150 140 0 0 0.2 0.2 {}
N 2980 100 3040 100 {}
N 3040 100 3100 100 {}
N 3040 100 3040 20 {}
N 3040 20 2980 20 {}
N 2940 130 2940 500 {}
N 3140 130 3140 500 {}
C {devices/lab_pin.sym} 3040 20 3 0 {name=l57 lab=gainbias}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -300 0 0 {name=MGAIN
L=4
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 3140 -300 3160 -300 {}
C {devices/lab_pin.sym} 3160 -300 0 1 {name=l58 lab=vdd}
T {quarter unit: loses} 3150 -260 0 0 0.2 0.2 {}
T {to MGAINLOAD at rest} 3150 -245 0 0 0.2 0.2 {}
N 3140 -330 3140 -600 {}
N 2760 -270 2760 -100 {}
N 2760 -100 2860 -100 {}
N 2860 -100 2860 -420 {}
N 2860 -420 3060 -420 {}
N 3060 -420 3060 -300 {}
N 3060 -300 3100 -300 {}
N 3140 -270 3140 -100 {}
N 3140 -100 3140 70 {}
C {devices/lab_pin.sym} 2860 -420 3 0 {name=l59 lab=stage1}
T {Second stage: its load follows the MIRROR current,} 2920 -700 0 0 0.2 0.2 {}
T {so a starved first stage reads below} 2920 -680 0 0 0.2 0.2 {}
T {READY gated by GOOD} 3400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=MNANDP1
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 3420 -300 3440 -300 {}
C {devices/lab_pin.sym} 3440 -300 0 1 {name=l60 lab=vdd}
T {NAND of STAGE2} 3430 -260 0 0 0.2 0.2 {}
T {and GOOD} 3430 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -300 0 0 {name=MNANDP2
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 3580 -300 3600 -300 {}
C {devices/lab_pin.sym} 3600 -300 0 1 {name=l61 lab=vdd}
N 3420 -330 3420 -600 {}
N 3580 -330 3580 -600 {}
N 3420 -270 3420 -220 {}
N 3420 -220 3500 -220 {}
N 3500 -220 3580 -220 {}
N 3580 -270 3580 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 0 0 0 {name=MNANDN1
L=0.5
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 3500 0 3520 0 {}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l62 lab=vss}
T {NAND series} 3510 40 0 0 0.2 0.2 {}
T {pull-down} 3510 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 140 0 0 {name=MNANDN2
L=0.5
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 3500 140 3520 140 {}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l63 lab=vss}
N 3500 -220 3500 -120 {}
N 3500 -120 3500 -30 {}
N 3500 30 3500 110 {}
N 3500 170 3500 500 {}
N 3140 -100 3320 -100 {}
N 3320 -100 3320 -300 {}
N 3320 -300 3380 -300 {}
N 3320 -100 3320 0 {}
N 3320 0 3460 0 {}
C {devices/lab_pin.sym} 3320 -100 3 0 {name=l64 lab=stage2}
C {devices/lab_pin.sym} 3540 -300 0 0 {name=l65 lab=good}
C {devices/lab_pin.sym} 3460 140 0 0 {name=l66 lab=good}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l67 lab=nandn}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -260 0 0 {name=MOUTP
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 3740 -260 3760 -260 {}
C {devices/lab_pin.sym} 3760 -260 0 1 {name=l68 lab=vdd}
T {output inverter} 3750 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 40 0 0 {name=MOUTN
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 3740 40 3760 40 {}
C {devices/lab_pin.sym} 3760 40 0 1 {name=l69 lab=vss}
N 3500 -120 3660 -120 {}
N 3660 -120 3660 -260 {}
N 3660 -260 3700 -260 {}
N 3660 -120 3660 40 {}
N 3660 40 3700 40 {}
C {devices/lab_pin.sym} 3660 -120 3 0 {name=l70 lab=ready_n}
N 3740 -290 3740 -600 {}
N 3740 70 3740 500 {}
N 3740 -230 3740 -120 {}
N 3740 -120 3740 10 {}
N 3740 -120 3840 -120 {}
C {devices/opin.sym} 3840 -120 0 0 {name=p_ready lab=ready}
N -40 -600 80 -600 {}
N 80 -600 320 -600 {}
N 320 -600 560 -600 {}
N 560 -600 720 -600 {}
N 720 -600 1020 -600 {}
N 1020 -600 1420 -600 {}
N 1420 -600 1620 -600 {}
N 1620 -600 1780 -600 {}
N 1780 -600 1920 -600 {}
N 1920 -600 2320 -600 {}
N 2320 -600 2520 -600 {}
N 2520 -600 2760 -600 {}
N 2760 -600 2980 -600 {}
N 2980 -600 3140 -600 {}
N 3140 -600 3420 -600 {}
N 3420 -600 3580 -600 {}
N 3580 -600 3740 -600 {}
C {devices/iopin.sym} -40 -600 0 1 {name=p_vdd lab=vdd}
N -40 500 80 500 {}
N 80 500 320 500 {}
N 320 500 720 500 {}
N 720 500 900 500 {}
N 900 500 1020 500 {}
N 1020 500 1160 500 {}
N 1160 500 1280 500 {}
N 1280 500 1500 500 {}
N 1500 500 1780 500 {}
N 1780 500 1920 500 {}
N 1920 500 2640 500 {}
N 2640 500 2940 500 {}
N 2940 500 3140 500 {}
N 3140 500 3500 500 {}
N 3500 500 3740 500 {}
C {devices/iopin.sym} -40 500 0 1 {name=p_vss lab=vss}
