v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 120 -20 {}
L 4 -20 320 120 320 {}
L 4 -20 -20 -20 320 {}
L 4 120 -20 120 320 {}
T {@symname} 0 -40 0 0 0.25 0.25 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
L 7 -40 0 -20 0 {}
T {vdd} -15 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
L 7 -40 20 -20 20 {}
T {vss} -15 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vtail dir=inout}
L 7 -40 40 -20 40 {}
T {vtail} -15 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=inp dir=inout}
L 7 -40 60 -20 60 {}
T {inp} -15 54 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=inn dir=inout}
L 7 -40 80 -20 80 {}
T {inn} -15 74 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=d1 dir=inout}
L 7 -40 100 -20 100 {}
T {d1} -15 94 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=d2 dir=inout}
L 7 -40 120 -20 120 {}
T {d2} -15 114 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=pm1 dir=inout}
L 7 -40 140 -20 140 {}
T {pm1} -15 134 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=pm2 dir=inout}
L 7 -40 160 -20 160 {}
T {pm2} -15 154 0 0 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=outp dir=inout}
L 7 -40 180 -20 180 {}
T {outp} -15 174 0 0 0.15 0.15 {}
B 5 -42.5 197.5 -37.5 202.5 {name=outn dir=inout}
L 7 -40 200 -20 200 {}
T {outn} -15 194 0 0 0.15 0.15 {}
B 5 -42.5 217.5 -37.5 222.5 {name=t1 dir=inout}
L 7 -40 220 -20 220 {}
T {t1} -15 214 0 0 0.15 0.15 {}
B 5 -42.5 237.5 -37.5 242.5 {name=t2 dir=inout}
L 7 -40 240 -20 240 {}
T {t2} -15 234 0 0 0.15 0.15 {}
B 5 -42.5 257.5 -37.5 262.5 {name=vctl dir=inout}
L 7 -40 260 -20 260 {}
T {vctl} -15 254 0 0 0.15 0.15 {}
B 5 -42.5 277.5 -37.5 282.5 {name=vctlb dir=inout}
L 7 -40 280 -20 280 {}
T {vctlb} -15 274 0 0 0.15 0.15 {}
B 5 -42.5 297.5 -37.5 302.5 {name=cs dir=inout}
L 7 -40 300 -20 300 {}
T {cs} -15 294 0 0 0.15 0.15 {}
