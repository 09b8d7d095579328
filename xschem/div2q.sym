v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* div2q.sym  Quadrature CML divide-by-2 on the tank
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xdiv2q"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 80 40 100 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=tank_p dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=tank_n dir=in pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=i_p dir=out pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=i_n dir=out pinnumber=7}
B 5 97.5 37.5 102.5 42.5 {name=q_p dir=out pinnumber=8}
B 5 97.5 57.5 102.5 62.5 {name=q_n dir=out pinnumber=9}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 67 0 0 0.2 0.2 {hcenter=true}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {tank_p} -75 14 0 0 0.2 0.2 {}
T {tank_n} -75 34 0 0 0.2 0.2 {}
T {i_p} 75 -6 0 1 0.2 0.2 {}
T {i_n} 75 14 0 1 0.2 0.2 {}
T {q_p} 75 34 0 1 0.2 0.2 {}
T {q_n} 75 54 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 85 0 0 0.25 0.25 {}
