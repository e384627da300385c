v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator of the tuning loop} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -400 -560 0 0 {name=p_latch lab=latch}
C {devices/opin.sym} -400 -540 0 0 {name=p_dec lab=dec}
C {devices/opin.sym} -400 -520 0 0 {name=p_done lab=done}
C {devices/iopin.sym} -400 -500 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MPINV1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 30 0 1 {name=l1 lab=latch_inv}
C {devices/lab_pin.sym} 200 0 0 0 {name=l2 lab=latch}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=vdd}
T {latch enters through this inverter} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MNINV1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=latch_inv}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=latch}
C {devices/lab_pin.sym} 460 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=vss}
T {latch enters through this inverter} 420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MPINV2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 1 {name=l9 lab=latch_fast}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=latch_inv}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l12 lab=vdd}
T {fast path, reset at once} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNINV2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l13 lab=latch_fast}
C {devices/lab_pin.sym} 860 0 0 0 {name=l14 lab=latch_inv}
C {devices/lab_pin.sym} 900 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 900 0 0 1 {name=l16 lab=vss}
T {fast path, reset at once} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPINV3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l17 lab=delay_a}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 lab=latch_inv}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 lab=vdd}
T {drives the delay resistor} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MNINV3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l21 lab=delay_a}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l22 lab=latch_inv}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l24 lab=vss}
T {drives the delay resistor} 1300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 0 0 0 {name=R1
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l25 lab=delay_a}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l26 lab=delay_b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l27 lab=vss}
T {1.2 Mohm into the next gate: evaluation starts 6 ns after latch} 1520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPINV4
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l28 lab=delay_c}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 lab=delay_b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l31 lab=vdd}
T {long L, slow input, low crowbar} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MNINV4
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 1 {name=l32 lab=delay_c}
C {devices/lab_pin.sym} 200 200 0 0 {name=l33 lab=delay_b}
C {devices/lab_pin.sym} 240 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 240 200 0 1 {name=l35 lab=vss}
T {long L, slow input, low crowbar} 200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPINV5
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l36 lab=latch_slow}
C {devices/lab_pin.sym} 420 200 0 0 {name=l37 lab=delay_c}
C {devices/lab_pin.sym} 460 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 460 200 0 1 {name=l39 lab=vdd}
T {sharpens the delayed edge} 420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNINV5
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 1 {name=l40 lab=latch_slow}
C {devices/lab_pin.sym} 640 200 0 0 {name=l41 lab=delay_c}
C {devices/lab_pin.sym} 680 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 680 200 0 1 {name=l43 lab=vss}
T {sharpens the delayed edge} 640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MPANAND1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l44 lab=eval_n}
C {devices/lab_pin.sym} 860 200 0 0 {name=l45 lab=latch_fast}
C {devices/lab_pin.sym} 900 170 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 900 200 0 1 {name=l47 lab=vdd}
T {evaluates only when both are high} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPBNAND1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l48 lab=eval_n}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l49 lab=latch_slow}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l51 lab=vdd}
T {evaluates only when both are high} 1080 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MNANAND1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l52 lab=eval_n}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l53 lab=latch_fast}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l54 lab=nand1_mid}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l55 lab=vss}
T {evaluates only when both are high} 1300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MNBNAND1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l56 lab=nand1_mid}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l57 lab=latch_slow}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l59 lab=vss}
T {evaluates only when both are high} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPINV6
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l60 lab=eval}
C {devices/lab_pin.sym} -20 400 0 0 {name=l61 lab=eval_n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l63 lab=vdd}
T {drives the reset devices} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=MNINV6
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 1 {name=l64 lab=eval}
C {devices/lab_pin.sym} 200 400 0 0 {name=l65 lab=eval_n}
C {devices/lab_pin.sym} 240 430 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 240 400 0 1 {name=l67 lab=vss}
T {drives the reset devices} 200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=MPANOR1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 430 0 1 {name=l68 lab=nor1_mid}
C {devices/lab_pin.sym} 420 400 0 0 {name=l69 lab=eval_n}
C {devices/lab_pin.sym} 460 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 460 400 0 1 {name=l71 lab=vdd}
T {tail off once a side has regenerated} 420 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=MPBNOR1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 430 0 1 {name=l72 lab=tail_gate}
C {devices/lab_pin.sym} 640 400 0 0 {name=l73 lab=done_raw}
C {devices/lab_pin.sym} 680 370 0 1 {name=l74 lab=nor1_mid}
C {devices/lab_pin.sym} 680 400 0 1 {name=l75 lab=vdd}
T {tail off once a side has regenerated} 640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=MNANOR1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 1 {name=l76 lab=tail_gate}
C {devices/lab_pin.sym} 860 400 0 0 {name=l77 lab=eval_n}
C {devices/lab_pin.sym} 900 430 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 900 400 0 1 {name=l79 lab=vss}
T {tail off once a side has regenerated} 860 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNBNOR1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l80 lab=tail_gate}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l81 lab=done_raw}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l83 lab=vss}
T {tail off once a side has regenerated} 1080 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MTAIL
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l84 lab=tail}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l85 lab=tail_gate}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l86 lab=tail_sink}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l87 lab=vss}
T {tail switch, minimum gate charge} 1300 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 0 {name=MLIMIT
L=3
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l88 lab=tail_sink}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1560 430 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1560 400 0 1 {name=l91 lab=vss}
T {gate fixed: limits tail current, keeps input pair weak} 1520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MHOLD
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l92 lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l93 lab=eval}
C {devices/lab_pin.sym} 20 570 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l95 lab=vdd}
T {holds tail at VDD in reset: same gate charge at A and B} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=MINP
L=2
W=32
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 1 {name=l96 lab=drain_p}
C {devices/lab_pin.sym} 200 600 0 0 {name=l97 lab=inp}
C {devices/lab_pin.sym} 240 630 0 1 {name=l98 lab=tail}
C {devices/lab_pin.sym} 240 600 0 1 {name=l99 lab=vss}
T {64 um2 for 0.6 mV sigma, short L for speed} 200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MINN
L=2
W=32
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 1 {name=l100 lab=drain_n}
C {devices/lab_pin.sym} 420 600 0 0 {name=l101 lab=inn}
C {devices/lab_pin.sym} 460 630 0 1 {name=l102 lab=tail}
C {devices/lab_pin.sym} 460 600 0 1 {name=l103 lab=vss}
T {matched to MINP} 420 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=CDRAINP model=cap_mim_m3_1 W=1 L=1.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l104 lab=drain_p}
C {devices/lab_pin.sym} 660 630 0 1 {name=l105 lab=vss}
T {longer than CDRAINN: 3 mV offset toward fell} 640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 600 0 0 {name=CDRAINN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 570 0 1 {name=l106 lab=drain_n}
C {devices/lab_pin.sym} 880 630 0 1 {name=l107 lab=vss}
T {minimum MIM, matches CDRAINP but for the offset} 860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MLATP
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l108 lab=out_p}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l109 lab=out_n}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l110 lab=drain_p}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l111 lab=vss}
T {1 um2 latch pair, offset divided by input gain} 1080 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=MLATN
L=1
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l112 lab=out_n}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l113 lab=out_p}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l114 lab=drain_n}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l115 lab=vss}
T {1 um2 latch pair, offset divided by input gain} 1300 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 600 0 0 {name=MLOADP
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l116 lab=out_p}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l117 lab=out_n}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l119 lab=vdd}
T {PMOS latch, on late in regeneration} 1520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MLOADN
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l120 lab=out_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l121 lab=out_p}
C {devices/lab_pin.sym} 20 770 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l123 lab=vdd}
T {PMOS latch, on late in regeneration} -20 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 800 0 0 {name=MRSOP
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 830 0 1 {name=l124 lab=out_p}
C {devices/lab_pin.sym} 200 800 0 0 {name=l125 lab=eval}
C {devices/lab_pin.sym} 240 770 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 240 800 0 1 {name=l127 lab=vdd}
T {reset to VDD, minimum size} 200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 800 0 0 {name=MRSON
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 830 0 1 {name=l128 lab=out_n}
C {devices/lab_pin.sym} 420 800 0 0 {name=l129 lab=eval}
C {devices/lab_pin.sym} 460 770 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 460 800 0 1 {name=l131 lab=vdd}
T {reset to VDD, minimum size} 420 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 800 0 0 {name=MRSDP
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 830 0 1 {name=l132 lab=drain_p}
C {devices/lab_pin.sym} 640 800 0 0 {name=l133 lab=eval}
C {devices/lab_pin.sym} 680 770 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 680 800 0 1 {name=l135 lab=vdd}
T {reset to VDD, minimum size} 640 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=MRSDN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 830 0 1 {name=l136 lab=drain_n}
C {devices/lab_pin.sym} 860 800 0 0 {name=l137 lab=eval}
C {devices/lab_pin.sym} 900 770 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 900 800 0 1 {name=l139 lab=vdd}
T {reset to VDD, minimum size} 860 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MPINV10
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l140 lab=rose}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l141 lab=out_p}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l143 lab=vdd}
T {state-independent load on out_p} 1080 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 0 {name=MNINV10
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l144 lab=rose}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l145 lab=out_p}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l147 lab=vss}
T {state-independent load on out_p} 1300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 800 0 0 {name=MPINV11
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l148 lab=fell}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l149 lab=out_n}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l151 lab=vdd}
T {state-independent load on out_n} 1520 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNINV11
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l152 lab=fell}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l153 lab=out_n}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l155 lab=vss}
T {state-independent load on out_n} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MPINV12
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l156 lab=rose_n}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l157 lab=rose}
C {devices/lab_pin.sym} 240 970 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l159 lab=vdd}
T {minimum size, low switched charge} 200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1000 0 0 {name=MNINV12
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 1 {name=l160 lab=rose_n}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l161 lab=rose}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l163 lab=vss}
T {minimum size, low switched charge} 420 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1000 0 0 {name=MPINV13
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l164 lab=fell_n}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l165 lab=fell}
C {devices/lab_pin.sym} 680 970 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l167 lab=vdd}
T {minimum size, low switched charge} 640 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=MNINV13
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 1 {name=l168 lab=fell_n}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l169 lab=fell}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l171 lab=vss}
T {minimum size, low switched charge} 860 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MPANAND2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l172 lab=done_raw}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l173 lab=rose_n}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l175 lab=vdd}
T {done: either side decided} 1080 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1000 0 0 {name=MPBNAND2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l176 lab=done_raw}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l177 lab=fell_n}
C {devices/lab_pin.sym} 1340 970 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l179 lab=vdd}
T {done: either side decided} 1300 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1000 0 0 {name=MNANAND2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l180 lab=done_raw}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l181 lab=rose_n}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l182 lab=nand2_mid}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l183 lab=vss}
T {done: either side decided} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNBNAND2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l184 lab=nand2_mid}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l185 lab=fell_n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l187 lab=vss}
T {done: either side decided} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1200 0 0 {name=MPINV7
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l188 lab=done_inv}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l189 lab=done_raw}
C {devices/lab_pin.sym} 240 1170 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l191 lab=vdd}
T {minimum size, low switched charge} 200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=MNINV7
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l192 lab=done_inv}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l193 lab=done_raw}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l195 lab=vss}
T {minimum size, low switched charge} 420 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1200 0 0 {name=MPINV8
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l196 lab=done}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l197 lab=done_inv}
C {devices/lab_pin.sym} 680 1170 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l199 lab=vdd}
T {done leaves through this inverter} 640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MNINV8
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l200 lab=done}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l201 lab=done_inv}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l203 lab=vss}
T {done leaves through this inverter} 860 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MPANAND3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l204 lab=hold}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l205 lab=rose_n}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l207 lab=vdd}
T {SR latch, set when the store rose} 1080 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1200 0 0 {name=MPBNAND3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l208 lab=hold}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l209 lab=hold_n}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l211 lab=vdd}
T {SR latch, set when the store rose} 1300 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1200 0 0 {name=MNANAND3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l212 lab=hold}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l213 lab=rose_n}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l214 lab=nand3_mid}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l215 lab=vss}
T {SR latch, set when the store rose} 1520 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNBNAND3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l216 lab=nand3_mid}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l217 lab=hold_n}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l219 lab=vss}
T {SR latch, set when the store rose} -20 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1400 0 0 {name=MPANAND4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 240 1430 0 1 {name=l220 lab=hold_n}
C {devices/lab_pin.sym} 200 1400 0 0 {name=l221 lab=fell_n}
C {devices/lab_pin.sym} 240 1370 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 240 1400 0 1 {name=l223 lab=vdd}
T {SR latch, reset when it fell} 200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1400 0 0 {name=MPBNAND4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l224 lab=hold_n}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l225 lab=hold}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l227 lab=vdd}
T {SR latch, reset when it fell} 420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1400 0 0 {name=MNANAND4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 1370 0 1 {name=l228 lab=hold_n}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l229 lab=fell_n}
C {devices/lab_pin.sym} 680 1430 0 1 {name=l230 lab=nand4_mid}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l231 lab=vss}
T {SR latch, reset when it fell} 640 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1400 0 0 {name=MNBNAND4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l232 lab=nand4_mid}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l233 lab=hold}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l235 lab=vss}
T {SR latch, reset when it fell} 860 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=MPINV9
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l236 lab=dec}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l237 lab=hold_n}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l239 lab=vdd}
T {dec leaves through this inverter} 1080 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1400 0 0 {name=MNINV9
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l240 lab=dec}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l241 lab=hold_n}
C {devices/lab_pin.sym} 1340 1430 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l243 lab=vss}
T {dec leaves through this inverter} 1300 1445 0 0 0.2 0.2 {}
