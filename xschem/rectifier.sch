v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -560 0 1 {name=p_rf lab=rf}
N -160 -560 2800 -560 {}
C {devices/iopin.sym} 3320 -200 0 0 {name=p_vstore lab=vstore}
C {devices/iopin.sym} -160 80 0 1 {name=p_vss lab=vss}
N -160 80 3200 80 {}
N 0 -200 0 80 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -220 3 1 {name=MC1
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 0 -200 170 -200 {}
T {MC1 clamp from vss, as MR1;} 100 -350 0 0 0.22 0.22 {}
T {body on vss, the substrate} 100 -330 0 0 0.22 0.22 {}
N 200 -240 200 -260 {}
N 200 -260 140 -260 {}
N 140 -260 140 -200 {}
N 200 -200 200 -150 {}
N 200 -150 0 -150 {}
N 230 -200 570 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=\{coupling_side\} L=\{coupling_side\} MF=1 spiceprefix=X hide_texts=true}
T {C1 1.28 pF coupling: a high share} 420 -440 0 0 0.22 0.22 {}
T {of rf on pump1 for efficiency} 420 -420 0 0 0.22 0.22 {}
N 400 -560 400 -430 {}
N 400 -370 400 -200 {}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l1 sig_type=std_logic lab=pump1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -220 3 1 {name=MR1
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 400 -200 570 -200 {}
T {MR1 rectifying, 14/0.5 in 2 slices: L = 0.5} 500 -350 0 0 0.22 0.22 {}
T {conducts more per um; its well loads pump1} 500 -330 0 0 0.22 0.22 {}
N 600 -240 600 -260 {}
N 600 -260 540 -260 {}
N 540 -260 540 -200 {}
N 600 -200 600 -150 {}
C {devices/res.sym} 510 -150 1 0 {name=RWR1 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 540 -150 600 -150 {}
N 480 -150 480 -200 {}
C {devices/lab_pin.sym} 600 -175 0 1 {name=l2 sig_type=std_logic lab=wellr1 lvs_ignore=open}
T {RWR1 p-well spread,} 420 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 420 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 600 -120 0 0 {name=DWR1 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 600 -90 600 -60 {}
T {DWR1 p-well to} 615 -140 0 0 0.18 0.18 {}
T {deep n-well} 615 -124 0 0 0.18 0.18 {}
N 630 -200 800 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 10 0 0 {name=CS1 model=cap_mim_m3_1 W=\{store_side\} L=\{store_side\} MF=1 spiceprefix=X hide_texts=true}
T {CS1 0.8 pF stage store:} 820 -10 0 0 0.22 0.22 {}
T {about 14 mV ripple at 10 uA} 820 10 0 0 0.22 0.22 {}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l3 sig_type=std_logic lab=stage1}
N 800 -200 800 -20 {}
N 800 40 800 80 {}
N 600 -60 660 -60 {}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l4 sig_type=std_logic lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -220 3 1 {name=MC2
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 800 -200 970 -200 {}
T {MC2 clamp from stage1, as MR2;} 900 -350 0 0 0.22 0.22 {}
T {its well sits on a DC node} 900 -330 0 0 0.22 0.22 {}
N 1000 -240 1000 -260 {}
N 1000 -260 940 -260 {}
N 940 -260 940 -200 {}
N 1000 -200 1000 -150 {}
C {devices/res.sym} 910 -150 1 0 {name=RWC2 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 940 -150 1000 -150 {}
N 880 -150 880 -200 {}
C {devices/lab_pin.sym} 1000 -175 0 1 {name=l5 sig_type=std_logic lab=wellc2 lvs_ignore=open}
T {RWC2 p-well spread,} 820 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 820 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 1000 -120 0 0 {name=DWC2 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 1000 -90 1000 -60 {}
T {DWC2 p-well to} 1015 -140 0 0 0.18 0.18 {}
T {deep n-well} 1015 -124 0 0 0.18 0.18 {}
N 1030 -200 1370 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C2 model=cap_mim_m3_1 W=\{coupling_side\} L=\{coupling_side\} MF=1 spiceprefix=X hide_texts=true}
T {C2 1.28 pF coupling: a high share} 1220 -440 0 0 0.22 0.22 {}
T {of rf on pump2 for efficiency} 1220 -420 0 0 0.22 0.22 {}
N 1200 -560 1200 -430 {}
N 1200 -370 1200 -200 {}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l6 sig_type=std_logic lab=pump2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -220 3 1 {name=MR2
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 1200 -200 1370 -200 {}
T {MR2 rectifying, 14/0.5 in 2 slices: L = 0.5} 1300 -350 0 0 0.22 0.22 {}
T {conducts more per um; its well loads pump2} 1300 -330 0 0 0.22 0.22 {}
N 1400 -240 1400 -260 {}
N 1400 -260 1340 -260 {}
N 1340 -260 1340 -200 {}
N 1400 -200 1400 -150 {}
C {devices/res.sym} 1310 -150 1 0 {name=RWR2 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 1340 -150 1400 -150 {}
N 1280 -150 1280 -200 {}
C {devices/lab_pin.sym} 1400 -175 0 1 {name=l7 sig_type=std_logic lab=wellr2 lvs_ignore=open}
T {RWR2 p-well spread,} 1220 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 1220 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 1400 -120 0 0 {name=DWR2 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 1400 -90 1400 -60 {}
T {DWR2 p-well to} 1415 -140 0 0 0.18 0.18 {}
T {deep n-well} 1415 -124 0 0 0.18 0.18 {}
N 1430 -200 1600 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 10 0 0 {name=CS2 model=cap_mim_m3_1 W=\{store_side\} L=\{store_side\} MF=1 spiceprefix=X hide_texts=true}
T {CS2 0.8 pF stage store:} 1620 -10 0 0 0.22 0.22 {}
T {about 14 mV ripple at 10 uA} 1620 10 0 0 0.22 0.22 {}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l8 sig_type=std_logic lab=stage2}
N 1600 -200 1600 -20 {}
N 1600 40 1600 80 {}
N 1000 -60 1460 -60 {}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l9 sig_type=std_logic lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -220 3 1 {name=MC3
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 1600 -200 1770 -200 {}
T {MC3 clamp from stage2, as MR3;} 1700 -350 0 0 0.22 0.22 {}
T {its well sits on a DC node} 1700 -330 0 0 0.22 0.22 {}
N 1800 -240 1800 -260 {}
N 1800 -260 1740 -260 {}
N 1740 -260 1740 -200 {}
N 1800 -200 1800 -150 {}
C {devices/res.sym} 1710 -150 1 0 {name=RWC3 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 1740 -150 1800 -150 {}
N 1680 -150 1680 -200 {}
C {devices/lab_pin.sym} 1800 -175 0 1 {name=l10 sig_type=std_logic lab=wellc3 lvs_ignore=open}
T {RWC3 p-well spread,} 1620 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 1620 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 1800 -120 0 0 {name=DWC3 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 1800 -90 1800 -60 {}
T {DWC3 p-well to} 1815 -140 0 0 0.18 0.18 {}
T {deep n-well} 1815 -124 0 0 0.18 0.18 {}
N 1830 -200 2170 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=C3 model=cap_mim_m3_1 W=\{coupling_side\} L=\{coupling_side\} MF=1 spiceprefix=X hide_texts=true}
T {C3 1.28 pF coupling: a high share} 2020 -440 0 0 0.22 0.22 {}
T {of rf on pump3 for efficiency} 2020 -420 0 0 0.22 0.22 {}
N 2000 -560 2000 -430 {}
N 2000 -370 2000 -200 {}
C {devices/lab_pin.sym} 2000 -250 0 1 {name=l11 sig_type=std_logic lab=pump3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -220 3 1 {name=MR3
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 2000 -200 2170 -200 {}
T {MR3 rectifying, 14/0.5 in 2 slices: L = 0.5} 2100 -350 0 0 0.22 0.22 {}
T {conducts more per um; its well loads pump3} 2100 -330 0 0 0.22 0.22 {}
N 2200 -240 2200 -260 {}
N 2200 -260 2140 -260 {}
N 2140 -260 2140 -200 {}
N 2200 -200 2200 -150 {}
C {devices/res.sym} 2110 -150 1 0 {name=RWR3 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 2140 -150 2200 -150 {}
N 2080 -150 2080 -200 {}
C {devices/lab_pin.sym} 2200 -175 0 1 {name=l12 sig_type=std_logic lab=wellr3 lvs_ignore=open}
T {RWR3 p-well spread,} 2020 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 2020 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 2200 -120 0 0 {name=DWR3 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 2200 -90 2200 -60 {}
T {DWR3 p-well to} 2215 -140 0 0 0.18 0.18 {}
T {deep n-well} 2215 -124 0 0 0.18 0.18 {}
N 2230 -200 2400 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 10 0 0 {name=CS3 model=cap_mim_m3_1 W=\{store_side\} L=\{store_side\} MF=1 spiceprefix=X hide_texts=true}
T {CS3 0.8 pF stage store:} 2420 -10 0 0 0.22 0.22 {}
T {about 14 mV ripple at 10 uA} 2420 10 0 0 0.22 0.22 {}
C {devices/lab_pin.sym} 2300 -200 0 1 {name=l13 sig_type=std_logic lab=stage3}
N 2400 -200 2400 -20 {}
N 2400 40 2400 80 {}
N 1800 -60 2260 -60 {}
C {devices/lab_pin.sym} 2260 -60 0 1 {name=l14 sig_type=std_logic lab=vstore}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -220 3 1 {name=MC4
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 2400 -200 2570 -200 {}
T {MC4 clamp from stage3, as MR4;} 2500 -350 0 0 0.22 0.22 {}
T {its well sits on a DC node} 2500 -330 0 0 0.22 0.22 {}
N 2600 -240 2600 -260 {}
N 2600 -260 2540 -260 {}
N 2540 -260 2540 -200 {}
N 2600 -200 2600 -150 {}
C {devices/res.sym} 2510 -150 1 0 {name=RWC4 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 2540 -150 2600 -150 {}
N 2480 -150 2480 -200 {}
C {devices/lab_pin.sym} 2600 -175 0 1 {name=l15 sig_type=std_logic lab=wellc4 lvs_ignore=open}
T {RWC4 p-well spread,} 2420 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 2420 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 2600 -120 0 0 {name=DWC4 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 2600 -90 2600 -60 {}
T {DWC4 p-well to} 2615 -140 0 0 0.18 0.18 {}
T {deep n-well} 2615 -124 0 0 0.18 0.18 {}
N 2630 -200 2970 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=C4 model=cap_mim_m3_1 W=\{coupling_side\} L=\{coupling_side\} MF=1 spiceprefix=X hide_texts=true}
T {C4 1.28 pF coupling: a high share} 2820 -440 0 0 0.22 0.22 {}
T {of rf on pump4 for efficiency} 2820 -420 0 0 0.22 0.22 {}
N 2800 -560 2800 -430 {}
N 2800 -370 2800 -200 {}
C {devices/lab_pin.sym} 2800 -250 0 1 {name=l16 sig_type=std_logic lab=pump4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -220 3 1 {name=MR4
L=\{diode_length\}
W=\{diode_width\}
nf=\{diode_fingers\}
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
hide_texts=true}
N 2800 -200 2970 -200 {}
T {MR4 rectifying, 14/0.5 in 2 slices: L = 0.5} 2900 -350 0 0 0.22 0.22 {}
T {conducts more per um; its well loads pump4} 2900 -330 0 0 0.22 0.22 {}
N 3000 -240 3000 -260 {}
N 3000 -260 2940 -260 {}
N 2940 -260 2940 -200 {}
N 3000 -200 3000 -150 {}
C {devices/res.sym} 2910 -150 1 0 {name=RWR4 value=\{well_ohm\} m=1 lvs_ignore=short hide_texts=true}
N 2940 -150 3000 -150 {}
N 2880 -150 2880 -200 {}
C {devices/lab_pin.sym} 3000 -175 0 1 {name=l17 sig_type=std_logic lab=wellr4 lvs_ignore=open}
T {RWR4 p-well spread,} 2820 -125 0 0 0.18 0.18 {}
T {tapped on both sides} 2820 -109 0 0 0.18 0.18 {}
C {well_junction.sym} 3000 -120 0 0 {name=DWR4 area=\{well_area\} perim=\{well_perimeter\} spiceprefix=X lvs_ignore=open hide_texts=true}
N 3000 -90 3000 -60 {}
T {DWR4 p-well to} 3015 -140 0 0 0.18 0.18 {}
T {deep n-well} 3015 -124 0 0 0.18 0.18 {}
N 3030 -200 3200 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 10 0 0 {name=CS4 model=cap_mim_m3_1 W=\{output_store_side\} L=\{output_store_side\} MF=1 spiceprefix=X hide_texts=true}
T {CS4 0.5 pF local output store,} 3220 -10 0 0 0.22 0.22 {}
T {beside the 2 pF store} 3220 10 0 0 0.22 0.22 {}
N 3200 -200 3200 -20 {}
N 3200 40 3200 80 {}
N 2600 -60 3200 -60 {}
N 3200 -200 3320 -200 {}
N 3320 -200 3620 -200 {}
N 3620 -200 3820 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -80 0 0 {name=ML1
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
hide_texts=true}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l18 sig_type=std_logic lab=vss}
N 3580 -80 3580 -150 {}
N 3580 -150 3620 -150 {}
N 3620 -150 3620 -110 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 80 0 0 {name=ML2
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
hide_texts=true}
C {devices/lab_pin.sym} 3620 80 0 1 {name=l19 sig_type=std_logic lab=vss}
N 3580 80 3580 10 {}
N 3580 10 3620 10 {}
N 3620 10 3620 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=ML3
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
hide_texts=true}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l20 sig_type=std_logic lab=vss}
N 3580 240 3580 170 {}
N 3580 170 3620 170 {}
N 3620 170 3620 210 {}
N 3620 -200 3620 -150 {}
N 3620 -50 3620 10 {}
N 3620 110 3620 170 {}
N 3620 270 3620 320 {}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 10 0 0 {name=l22 sig_type=std_logic lab=limit1}
C {devices/lab_pin.sym} 3580 170 0 0 {name=l23 sig_type=std_logic lab=limit2}
C {sky130_fd_pr/nfet_01v8.sym} 3800 240 0 0 {name=MLS
L=0.5
W=40
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
hide_texts=true}
C {devices/lab_pin.sym} 3820 240 0 1 {name=l24 sig_type=std_logic lab=vss}
N 3620 170 3780 170 {}
N 3780 170 3780 240 {}
N 3820 -200 3820 210 {}
N 3820 270 3820 320 {}
C {devices/lab_pin.sym} 3820 320 0 1 {name=l25 sig_type=std_logic lab=vss}
T {ML1, ML2 sense stack,} 3640 -60 0 0 0.18 0.18 {}
T {0.42/2 for low leakage} 3640 -44 0 0 0.18 0.18 {}
T {ML3 mirror input} 3640 260 0 0 0.18 0.18 {}
T {MLS shunt 40/0.5,} 3840 260 0 0 0.18 0.18 {}
T {about 380x the sense current} 3840 276 0 0 0.18 0.18 {}
T {limiter: soft, clamps near 2.4 V at 0 dBm (open item)} 3560 -300 0 0 0.22 0.22 {}
T {rectifier: four Villard stages} -160 -1060 0 0 0.6 0.6 {}
T {rf drives every pump node through its coupling capacitor. Each stage clamps its pump node to the stage below} -160 -990 0 0 0.3 0.3 {}
T {and rectifies it onto its own store, so the stages add up to vstore. Every diode is a diode-connected} -160 -964 0 0 0.3 0.3 {}
T {nfet_01v8_lvt, anode on gate and drain, cathode on source.} -160 -938 0 0 0.3 0.3 {}
C {devices/code_shown.sym} -160 -860 0 0 {name=sizes only_toplevel=false place=header value="
.param diode_width=14 diode_length=0.5 diode_fingers=2
.param coupling_side=25 store_side=19.85 output_store_side=15.66
.param well_ohm=159 well_area=36.7 well_perimeter=24.9"
}
T {Sizes from the RF-path sweep in doc/design_notes.md; change them here only.} 1000 -880 0 0 0.26 0.26 {}
T {Diodes: 14/0.5, the best of the sweep for 10% at ss_cold with the wells in; each well loads its pump node (P1).} 1000 -856 0 0 0.26 0.26 {}
T {Well numbers follow the drawn well: diode_fingers slices of width diode_width / diode_fingers,} 1000 -832 0 0 0.26 0.26 {}
T {each between tap strips along its long sides. Change them with the diode size.} 1000 -808 0 0 0.26 0.26 {}
C {devices/code_shown.sym} 2300 -860 0 0 {name=well_model only_toplevel=false lvs_ignore=open value="
.include spice/well_junction.spice"
}
T {Each body-on-anode diode but MC1 sits in its own p-well inside a deep n-well tied to vstore (B5, P6).} 2300 -780 0 0 0.26 0.26 {}
T {lvs_ignore: the LVS netlist (make lvs) shorts the RW resistors and leaves out the DW junctions,} 2300 -756 0 0 0.26 0.26 {}
T {the well labels and this include, so every body joins its anode.} 2300 -732 0 0 0.26 0.26 {}
