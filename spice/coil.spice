* Matching coil
* Off-chip coil, 80 nH nominal, with the series resistance of Q = 20 at 900 MHz.
.subckt coil a b lscale=1
lcoil a middle {80n*lscale}
rloss middle b {2*3.14159265*900e6*80n*lscale/20}
.ends coil
