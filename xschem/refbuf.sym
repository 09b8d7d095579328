v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* refbuf.sym  Reference input buffer
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xrefbuf"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 20 -80 20 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 20 40 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 37.5 42.5 42.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=ref_buf dir=out pinnumber=4}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 7 0 0 0.2 0.2 {hcenter=true}
T {ref} -75 -6 0 0 0.2 0.2 {}
T {ref_buf} 75 -6 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 25 0 0 0.25 0.25 {}
