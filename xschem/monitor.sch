v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -400 -580 0 0 {name=p_vref lab=vref}
C {devices/opin.sym} -400 -560 0 0 {name=p_ready lab=ready}
C {devices/iopin.sym} -400 -540 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -520 0 0 {name=p_vss lab=vss}
T {Beta-multiplier reference, about 50 nA a branch} -20 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREFP1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {mirror into diode, W/L 2} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MREFP2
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
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {diode, matches MREFP1} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MREFN1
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {unit diode, weak inversion} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MREFN2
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
C {devices/lab_pin.sym} 340 230 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 340 290 0 1 {name=l14 lab=refres}
C {devices/lab_pin.sym} 300 260 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 340 260 0 1 {name=l16 lab=vss}
T {eight units, sets 70 mV on R} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 0 {name=RREF
W=0.35
L=1400
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l17 lab=refres}
C {devices/lab_pin.sym} 320 550 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 300 520 0 0 {name=l19 lab=vss}
T {1.4 Mohm sets 50 nA} 350 570 0 0 0.2 0.2 {}
T {Start-up: STARTUP follows VDD until the reference runs} 620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CSTART model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 640 30 0 0 {name=l21 lab=startup}
T {couples STARTUP up with VDD} 670 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MSTARTPU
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
C {devices/lab_pin.sym} 980 30 0 1 {name=l22 lab=startup}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l25 lab=vdd}
T {off-state leakage pull-up, long L: no DIBL leak} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MSTARTSENSE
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
C {devices/lab_pin.sym} 660 230 0 1 {name=l26 lab=startup}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 660 260 0 1 {name=l29 lab=vss}
T {reference copy clears STARTUP} 700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MSTARTKICK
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
C {devices/lab_pin.sym} 980 230 0 1 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 980 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l32 lab=startup}
C {devices/lab_pin.sym} 980 260 0 1 {name=l33 lab=vss}
T {pulls VBP to start} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MGOODRESET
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
C {devices/lab_pin.sym} 660 490 0 1 {name=l34 lab=delay}
C {devices/lab_pin.sym} 660 550 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l36 lab=startup}
C {devices/lab_pin.sym} 660 520 0 1 {name=l37 lab=vss}
T {holds DELAY low at start} 700 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MGOODCHARGE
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
C {devices/lab_pin.sym} 980 550 0 1 {name=l38 lab=delay}
C {devices/lab_pin.sym} 980 490 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 940 520 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 980 520 0 1 {name=l41 lab=vdd}
T {about 12 nA charges DELAY} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=CGOOD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l42 lab=delay}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l43 lab=vss}
T {100 fF: bias-good waits about 7 us} 1310 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MGOODINVP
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
C {devices/lab_pin.sym} 1300 30 0 1 {name=l44 lab=good_n}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l46 lab=delay}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l47 lab=vdd}
T {bias-good inverter} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MGOODINVN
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
C {devices/lab_pin.sym} 1300 230 0 1 {name=l48 lab=good_n}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l50 lab=delay}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l51 lab=vss}
T {bias-good inverter} 1340 310 0 0 0.2 0.2 {}
T {Comparator: NMOS pair in weak inversion, mirror load} 1600 -160 0 0 0.2 0.2 {}
T {STAGE2 high means VIN above VREF; a starved stage reads below} 1600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MPAIRREF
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
C {devices/lab_pin.sym} 1620 230 0 1 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l54 lab=vref}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l55 lab=vss}
T {16 um2 for low offset} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=MPAIRIN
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
C {devices/lab_pin.sym} 1940 230 0 1 {name=l56 lab=stage1}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l58 lab=vin}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l59 lab=vss}
T {matches MPAIRREF} 1980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 1620 490 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l63 lab=vss}
T {two units, 100 nA tail} 1660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLOAD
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l64 lab=mirror}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=mirror}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l67 lab=vdd}
T {load unit, small for speed} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MLOADOUT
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
C {devices/lab_pin.sym} 1940 30 0 1 {name=l68 lab=stage1}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l70 lab=mirror}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l71 lab=vdd}
T {matches MLOAD} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -260 0 0 {name=MHYST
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
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l72 lab=hyst}
C {devices/lab_pin.sym} 2260 -290 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2220 -260 0 0 {name=l74 lab=mirror}
C {devices/lab_pin.sym} 2260 -260 0 1 {name=l75 lab=vdd}
T {20 more diode units: ln 21 gives 120 mV} 2300 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MHYSTSW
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
C {devices/lab_pin.sym} 2260 30 0 1 {name=l76 lab=mirror}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l77 lab=hyst}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l78 lab=ready_n}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l79 lab=vdd}
T {joins MHYST to the diode while READY} 2300 50 0 0 0.2 0.2 {}
T {Load follows the MIRROR current: if the first stage starves, STAGE2 stays low} 2540 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -260 0 0 {name=MCOPY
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
C {devices/lab_pin.sym} 2580 -230 0 1 {name=l80 lab=gainbias}
C {devices/lab_pin.sym} 2580 -290 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2540 -260 0 0 {name=l82 lab=mirror}
C {devices/lab_pin.sym} 2580 -260 0 1 {name=l83 lab=vdd}
T {half a load unit} 2620 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 520 0 0 {name=MGAINBIAS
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
C {devices/lab_pin.sym} 2900 490 0 1 {name=l84 lab=gainbias}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l86 lab=gainbias}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l87 lab=vss}
T {diode for MGAINLOAD} 2940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MGAIN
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
C {devices/lab_pin.sym} 2580 30 0 1 {name=l88 lab=stage2}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l90 lab=stage1}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l91 lab=vdd}
T {quarter unit: loses to MGAINLOAD at rest} 2620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 260 0 0 {name=MGAINLOAD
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
C {devices/lab_pin.sym} 2580 230 0 1 {name=l92 lab=stage2}
C {devices/lab_pin.sym} 2580 290 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l94 lab=gainbias}
C {devices/lab_pin.sym} 2580 260 0 1 {name=l95 lab=vss}
T {matches MGAINBIAS} 2620 310 0 0 0.2 0.2 {}
T {READY gated by bias-good} 2860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -260 0 0 {name=MGOODBUFP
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
C {devices/lab_pin.sym} 2900 -230 0 1 {name=l96 lab=good}
C {devices/lab_pin.sym} 2900 -290 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2860 -260 0 0 {name=l98 lab=good_n}
C {devices/lab_pin.sym} 2900 -260 0 1 {name=l99 lab=vdd}
T {bias-good buffer} 2940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -260 0 0 {name=MGOODBUFN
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
C {devices/lab_pin.sym} 3220 -290 0 1 {name=l100 lab=good}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3180 -260 0 0 {name=l102 lab=good_n}
C {devices/lab_pin.sym} 3220 -260 0 1 {name=l103 lab=vss}
T {bias-good buffer} 3260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MNANDP1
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
C {devices/lab_pin.sym} 2900 30 0 1 {name=l104 lab=ready_n}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l106 lab=stage2}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l107 lab=vdd}
T {NAND of STAGE2 and GOOD} 2940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MNANDP2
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
C {devices/lab_pin.sym} 3220 30 0 1 {name=l108 lab=ready_n}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l110 lab=good}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l111 lab=vdd}
T {NAND pull-up} 3260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 260 0 0 {name=MNANDN1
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
C {devices/lab_pin.sym} 2900 230 0 1 {name=l112 lab=ready_n}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l113 lab=nandn}
C {devices/lab_pin.sym} 2860 260 0 0 {name=l114 lab=stage2}
C {devices/lab_pin.sym} 2900 260 0 1 {name=l115 lab=vss}
T {NAND series pull-down} 2940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 260 0 0 {name=MNANDN2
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
C {devices/lab_pin.sym} 3220 230 0 1 {name=l116 lab=nandn}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l118 lab=good}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l119 lab=vss}
T {NAND series pull-down} 3260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 0 0 0 {name=MOUTP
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
C {devices/lab_pin.sym} 3860 30 0 1 {name=l120 lab=ready}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l122 lab=ready_n}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l123 lab=vdd}
T {output inverter} 3900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 260 0 0 {name=MOUTN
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
C {devices/lab_pin.sym} 3860 230 0 1 {name=l124 lab=ready}
C {devices/lab_pin.sym} 3860 290 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 3820 260 0 0 {name=l126 lab=ready_n}
C {devices/lab_pin.sym} 3860 260 0 1 {name=l127 lab=vss}
T {output inverter} 3900 310 0 0 0.2 0.2 {}
