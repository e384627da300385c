* Well junction
* P-well to deep n-well junction of a body-on-anode diode, area in um2 and
* perimeter in um as drawn.
* Model the junction with two level-1 diodes, bottom and edge, because the
* kit's level-3 model (sky130_fd_pr__model__parasitic__diode_pw2dn) gives
* stepped DC currents in ngspice and stops transients with "timestep too
* small". The values are the kit's, so its corners still move them. A level-1
* sidewall (jsw, cjsw with pj) or a series rs also stops the transient, so the
* edge is its own diode and the well's lateral resistance is drawn outside.
.subckt well_junction a c area=1 perim=1
dbottom a c well_bottom area={area}
dedge a c well_edge area={perim}
.model well_bottom d level=1 is=1.4693e-17 n=1.0791 cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ eg=1.17 xti=3 tnom=30 tlevc=1 cta=0.0016157 tpb=0.0025003
.model well_edge d level=1 is=7.41e-18 n=1.0791 cjo={3.743e-16*sw_func_pw_dnw_cj} m=0.23357 vj=0.5348
+ eg=1.17 xti=3 tnom=30 tlevc=1 cta=0.0008 tpb=0.001675
.ends well_junction
