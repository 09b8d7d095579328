v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lpf.sym  Passive third-order loop filter
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=Xlpf"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 20 -80 20 -80 -20 {}
L 4 40 20 40 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=inout pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=vtune dir=out pinnumber=2}
B 5 37.5 37.5 42.5 42.5 {name=vss dir=inout pinnumber=3}
T {vss} 40 7 0 0 0.2 0.2 {hcenter=true}
T {vctrl} -75 -6 0 0 0.2 0.2 {}
T {vtune} 75 -6 0 1 0.2 0.2 {}
T {@name} -80 -45 0 0 0.25 0.25 {}
T {@symname} -80 25 0 0 0.25 0.25 {}
