v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* outmux_enable.sym  Shared clock and reference enables
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xmux_en"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
L 4 40 -40 40 -20 {}
L 4 40 140 40 160 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout pinnumber=1}
B 5 37.5 157.5 42.5 162.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk_i dir=in pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=clk_q dir=in pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=ref dir=in pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=sel0 dir=in pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=sel1 dir=in pinnumber=7}
B 5 -102.5 97.5 -97.5 102.5 {name=lor dir=in pinnumber=8}
B 5 -102.5 117.5 -97.5 122.5 {name=en_q dir=in pinnumber=9}
B 5 97.5 -2.5 102.5 2.5 {name=q2 dir=out pinnumber=10}
B 5 97.5 17.5 102.5 22.5 {name=en_q_in dir=out pinnumber=11}
B 5 97.5 37.5 102.5 42.5 {name=en_ref dir=out pinnumber=12}
T {vdd} 40 -17 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 127 0 0 0.2 0.2 {hcenter=true}
T {clk_i} -75 -6 0 0 0.2 0.2 {}
T {clk_q} -75 14 0 0 0.2 0.2 {}
T {ref} -75 34 0 0 0.2 0.2 {}
T {sel0} -75 54 0 0 0.2 0.2 {}
T {sel1} -75 74 0 0 0.2 0.2 {}
T {lor} -75 94 0 0 0.2 0.2 {}
T {en_q} -75 114 0 0 0.2 0.2 {}
T {q2} 75 -6 0 1 0.2 0.2 {}
T {en_q_in} 75 14 0 1 0.2 0.2 {}
T {en_ref} 75 34 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 145 0 0 0.25 0.25 {}
