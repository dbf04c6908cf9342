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
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
L 7 -80 -20 -60 -20 {}
T {iref} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fine0 dir=in}
L 7 -80 0 -60 0 {}
T {fine0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fine1 dir=in}
L 7 -80 20 -60 20 {}
T {fine1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=fine2 dir=in}
L 7 -80 40 -60 40 {}
T {fine2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=fine3 dir=in}
L 7 -80 60 -60 60 {}
T {fine3} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vtail dir=out}
L 7 60 -60 80 -60 {}
T {vtail} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
L 7 60 -40 80 -40 {}
T {vbn} 55 -46 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
