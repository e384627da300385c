* two cells
.subckt pair rf out vss
XM1 rf rf inner vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
XC1 rf inner sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM2 inner
+ inner out inner sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends pair
.subckt other a b
XM9 a a b b sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends other
