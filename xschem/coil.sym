v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* coil.sym  Centre-tapped tank coil, pi model
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xcoil"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 40 -80 40 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 40 40 60 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tank_p dir=inout pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=tank_n dir=inout pinnumber=2}
B 5 37.5 -42.5 42.5 -37.5 {name=ct dir=inout pinnumber=3}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout pinnumber=4}
T {ct} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 27 0 0 0.2 0.2 {hcenter=true}
T {tank_p} -75 -6 0 0 0.2 0.2 {}
T {tank_n} -75 14 0 0 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 45 0 0 0.25 0.25 {}
