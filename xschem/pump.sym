v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* pump.sym  Four-unit charge pump
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xpump"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 240 40 260 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 80 0 100 0 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 257.5 42.5 262.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=up0 dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=up1 dir=in pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=up2 dir=in pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=up3 dir=in pinnumber=7}
B 5 -102.5 97.5 -97.5 102.5 {name=dn0 dir=in pinnumber=8}
B 5 -102.5 117.5 -97.5 122.5 {name=dn1 dir=in pinnumber=9}
B 5 -102.5 137.5 -97.5 142.5 {name=dn2 dir=in pinnumber=10}
B 5 -102.5 157.5 -97.5 162.5 {name=dn3 dir=in pinnumber=11}
B 5 -102.5 177.5 -97.5 182.5 {name=pump_en dir=in pinnumber=12}
B 5 -102.5 197.5 -97.5 202.5 {name=park dir=in pinnumber=13}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=out pinnumber=14}
B 5 -102.5 217.5 -97.5 222.5 {name=vpark dir=in pinnumber=15}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 227 0 0 0.2 0.2 {hcenter=true}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {up0} -75 14 0 0 0.2 0.2 {}
T {up1} -75 34 0 0 0.2 0.2 {}
T {up2} -75 54 0 0 0.2 0.2 {}
T {up3} -75 74 0 0 0.2 0.2 {}
T {dn0} -75 94 0 0 0.2 0.2 {}
T {dn1} -75 114 0 0 0.2 0.2 {}
T {dn2} -75 134 0 0 0.2 0.2 {}
T {dn3} -75 154 0 0 0.2 0.2 {}
T {pump_en} -75 174 0 0 0.2 0.2 {}
T {park} -75 194 0 0 0.2 0.2 {}
T {vpark} -75 214 0 0 0.2 0.2 {}
T {vctrl} 75 -6 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 245 0 0 0.25 0.25 {}
