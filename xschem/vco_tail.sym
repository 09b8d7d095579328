v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* vco_tail.sym  VCO tail current DAC and swing comparator
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xvtail"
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
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 177.5 42.5 182.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=pbias dir=in pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=tank_p dir=in pinnumber=5}
B 5 97.5 17.5 102.5 22.5 {name=tank_n dir=in pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=amp0 dir=in pinnumber=7}
B 5 -102.5 57.5 -97.5 62.5 {name=amp1 dir=in pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=amp2 dir=in pinnumber=9}
B 5 -102.5 97.5 -97.5 102.5 {name=amp3 dir=in pinnumber=10}
B 5 -102.5 117.5 -97.5 122.5 {name=amp4 dir=in pinnumber=11}
B 5 -102.5 137.5 -97.5 142.5 {name=amp5 dir=in pinnumber=12}
B 5 97.5 37.5 102.5 42.5 {name=swing_high dir=out pinnumber=13}
B 5 97.5 57.5 102.5 62.5 {name=nbias_vco dir=out pinnumber=14}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 147 0 0 0.2 0.2 {hcenter=true}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {pbias} -75 14 0 0 0.2 0.2 {}
T {amp0} -75 34 0 0 0.2 0.2 {}
T {amp1} -75 54 0 0 0.2 0.2 {}
T {amp2} -75 74 0 0 0.2 0.2 {}
T {amp3} -75 94 0 0 0.2 0.2 {}
T {amp4} -75 114 0 0 0.2 0.2 {}
T {amp5} -75 134 0 0 0.2 0.2 {}
T {tank_p} 75 -6 0 1 0.2 0.2 {}
T {tank_n} 75 14 0 1 0.2 0.2 {}
T {swing_high} 75 34 0 1 0.2 0.2 {}
T {nbias_vco} 75 54 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 165 0 0 0.25 0.25 {}
