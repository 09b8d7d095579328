v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* interp.sym  Four-tap pulse interpolator
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xinterp"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 160 40 180 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 177.5 42.5 182.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=up dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=up0 dir=out pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=up1 dir=out pinnumber=7}
B 5 97.5 37.5 102.5 42.5 {name=up2 dir=out pinnumber=8}
B 5 97.5 57.5 102.5 62.5 {name=up3 dir=out pinnumber=9}
B 5 97.5 77.5 102.5 82.5 {name=dn0 dir=out pinnumber=10}
B 5 97.5 97.5 102.5 102.5 {name=dn1 dir=out pinnumber=11}
B 5 97.5 117.5 102.5 122.5 {name=dn2 dir=out pinnumber=12}
B 5 97.5 137.5 102.5 142.5 {name=dn3 dir=out pinnumber=13}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 147 0 0 0.2 0.2 {hcenter=true}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {up} -75 14 0 0 0.2 0.2 {}
T {dn} -75 34 0 0 0.2 0.2 {}
T {up0} 75 -6 0 1 0.2 0.2 {}
T {up1} 75 14 0 1 0.2 0.2 {}
T {up2} 75 34 0 1 0.2 0.2 {}
T {up3} 75 54 0 1 0.2 0.2 {}
T {dn0} 75 74 0 1 0.2 0.2 {}
T {dn1} 75 94 0 1 0.2 0.2 {}
T {dn2} 75 114 0 1 0.2 0.2 {}
T {dn3} 75 134 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 165 0 0 0.25 0.25 {}
