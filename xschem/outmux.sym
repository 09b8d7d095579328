v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* outmux.sym  Clock and reference gate of one output
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xmux_i"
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
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=ref dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=en_in dir=in pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=en_ref dir=in pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=en_out dir=out pinnumber=7}
B 5 97.5 17.5 102.5 22.5 {name=out dir=out pinnumber=8}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 67 0 0 0.2 0.2 {hcenter=true}
T {clk} -75 -6 0 0 0.2 0.2 {}
T {ref} -75 14 0 0 0.2 0.2 {}
T {en_in} -75 34 0 0 0.2 0.2 {}
T {en_ref} -75 54 0 0 0.2 0.2 {}
T {en_out} 75 -6 0 1 0.2 0.2 {}
T {out} 75 14 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 85 0 0 0.25 0.25 {}
