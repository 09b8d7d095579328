v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pfd.sym  Phase-frequency detector
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xpfd"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 60 40 80 {}
L 4 -100 40 -80 40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=dn dir=out pinnumber=7}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 47 0 0 0.2 0.2 {hcenter=true}
T {ref} -75 -6 0 0 0.2 0.2 {}
T {fb} -75 14 0 0 0.2 0.2 {}
T {en} -75 34 0 0 0.2 0.2 {}
T {up} 75 -6 0 1 0.2 0.2 {}
T {dn} 75 14 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
