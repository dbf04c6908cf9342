v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbp dir=in}
L 7 -80 -60 -60 -60 {}
T {vbp} -55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcm dir=in}
L 7 -80 -20 -60 -20 {}
T {vcm} -55 -25 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outp dir=in}
L 7 -80 20 -60 20 {}
T {outp} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=in}
L 7 -80 60 -60 60 {}
T {outn} -55 55 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vctl dir=out}
L 7 60 -20 80 -20 {}
T {vctl} 55 -25 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vctlb dir=out}
L 7 60 20 80 20 {}
T {vctlb} 55 15 0 1 0.2 0.2 {}
T {@symname} -25 -45 0 0 0.25 0.25 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
