v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 7 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 7 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
L 7 -80 20 -60 20 {}
T {vbn} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcm dir=out}
L 7 60 -20 80 -20 {}
T {vcm} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=out}
L 7 60 0 80 0 {}
T {vbp} 55 -6 0 1 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
