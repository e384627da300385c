v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@spiceprefix@name @pinlist @symname area=@area perim=@perim"
template="name=DW1 area=1 perim=1 spiceprefix=X lvs_ignore=open"
}
V {}
S {}
E {}
L 4 0 5 0 30 {}
L 4 0 -30 0 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=c dir=inout}
P 4 4 0 5 -10 -5 10 -5 0 5 {fill=true}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {area=@area perim=@perim} 15 -6.25 0 0 0.2 0.2 {layer=13}
