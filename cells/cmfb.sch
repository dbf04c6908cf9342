v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback for one filter node} -440 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=outp}
C {ipin.sym} -400 -380 0 0 {name=p6 lab=outn}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vctl}
C {opin.sym} -400 -340 0 0 {name=p8 lab=vctlb}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mtp l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail_p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {Two fingers of the 2 uA vbp unit give 4 uA.
With the four 1 uA lead tails the cell draws
the same 12 uA budget as before.} 70 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mtn l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=tail_n}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {Same as Mtp, for the outn pair.} 470 -320 0 0 0.2 0.2 {}

T {Lead pairs} -440 -760 0 0 0.3 0.3 {}
T {M5 to M8 copy M1 to M4 at half their current, each on its own tail.
Cfp and Cfn join the tails, so these pairs pass the output common mode only
above about 10 MHz, where they add about 45 % to the transconductance of the
main pairs. The loop gets a zero near 7 MHz, and the code-10 crossovers keep
their phase without the lead of the plate resistors. At DC the lead tails fix
their currents, so the DC gain follows gm of the main pairs over the corners
as before. Resistor degeneration of the main pairs gave the same lead, but its
DC gain stopped tracking gm and fell 16 % at ss_cold.} -440 -720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -550 0 0 {name=Mfp1 l=8u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -580 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} -120 -550 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} -80 -520 0 1 {name=l132 lab=lead_p1}
C {lab_pin.sym} -80 -550 0 1 {name=l133 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -550 0 0 {name=Mfp2 l=8u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -580 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 80 -550 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} 120 -520 0 1 {name=l136 lab=lead_p2}
C {lab_pin.sym} 120 -550 0 1 {name=l137 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=Mfn1 l=8u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 280 -550 0 0 {name=l139 lab=vbp}
C {lab_pin.sym} 320 -520 0 1 {name=l140 lab=lead_n1}
C {lab_pin.sym} 320 -550 0 1 {name=l141 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=Mfn2 l=8u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 480 -550 0 0 {name=l143 lab=vbp}
C {lab_pin.sym} 520 -520 0 1 {name=l144 lab=lead_n2}
C {lab_pin.sym} 520 -550 0 1 {name=l145 lab=vdd}
T {Half a unit each, 1.02 uA, so the cell draws
what it drew with 6 uA tails. A mismatch between
the two tails of a lead pair reaches vctl - vctlb
as offset, so they are long and wide. Drawn at a
quarter of this area they gave within 0.05 mV the
same common-mode error under mismatch.} 560 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 1 {name=l146 lab=lead_p1}
C {lab_pin.sym} -120 -450 0 0 {name=l147 lab=outp}
C {lab_pin.sym} -80 -420 0 1 {name=l148 lab=vctl}
C {lab_pin.sym} -80 -450 0 1 {name=l149 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l150 lab=lead_p2}
C {lab_pin.sym} 80 -450 0 0 {name=l151 lab=vcm}
C {lab_pin.sym} 120 -420 0 1 {name=l152 lab=vctlb}
C {lab_pin.sym} 120 -450 0 1 {name=l153 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l154 lab=lead_n1}
C {lab_pin.sym} 280 -450 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 320 -420 0 1 {name=l156 lab=vctl}
C {lab_pin.sym} 320 -450 0 1 {name=l157 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 1 {name=l158 lab=lead_n2}
C {lab_pin.sym} 480 -450 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 520 -420 0 1 {name=l160 lab=vctlb}
C {lab_pin.sym} 520 -450 0 1 {name=l161 lab=vdd}
T {Same length as M1 to M4. Each adds about
5 fF to its filter node.} 560 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=Cfp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l162 lab=lead_p1}
C {lab_pin.sym} 800 -470 0 1 {name=l163 lab=lead_p2}

C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=Cfn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l164 lab=lead_n1}
C {lab_pin.sym} 900 -470 0 1 {name=l165 lab=lead_n2}
T {About 0.15 pF between the sources of a
1 uA pair puts its corner near 10 MHz.} 760 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l9 lab=tail_p}
C {lab_pin.sym} -120 -150 0 0 {name=l10 lab=outp}
C {lab_pin.sym} -80 -120 0 1 {name=l11 lab=vctl}
C {lab_pin.sym} -80 -150 0 1 {name=l12 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l13 lab=tail_p}
C {lab_pin.sym} 80 -150 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 120 -120 0 1 {name=l15 lab=vctlb}
C {lab_pin.sym} 120 -150 0 1 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l17 lab=tail_n}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 320 -120 0 1 {name=l19 lab=vctl}
C {lab_pin.sym} 320 -150 0 1 {name=l20 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M4 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l21 lab=tail_n}
C {lab_pin.sym} 480 -150 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 520 -120 0 1 {name=l23 lab=vctlb}
C {lab_pin.sym} 520 -150 0 1 {name=l24 lab=vdd}
T {M1 to M4 run at 2 uA in weak to moderate inversion. The wells sit at vdd,
so body effect raises VSG and the drains keep 0.13 V
of VSD with vctl at 0.67 V (ss_hot, code 10).
6 um x 0.5 um keeps the drain load on vctl small.} 600 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=Mla l=5.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l25 lab=vctl}
C {lab_pin.sym} -120 150 0 0 {name=l26 lab=sense_cm}
C {lab_pin.sym} -80 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -80 150 0 1 {name=l28 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=Mlb l=5.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l29 lab=vctlb}
C {lab_pin.sym} 80 150 0 0 {name=l30 lab=sense_cm}
C {lab_pin.sym} 120 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l32 lab=vss}
T {Long loads (W/L 0.29) set the vctl level one Vov
above the steering pair VGS, so the pair tail t stays
56 mV or more above the limiter VDS,sat at code 10
and the level follows the NMOS corners. Gates on
sense_cm make them diodes for common mode only.
At 7.9 um2 the inner common-mode loop keeps 65 degrees.} -240 230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 50 0 0 {name=Ra w=0.5u l=340u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 20 0 1 {name=l33 lab=vctl}
C {lab_pin.sym} 300 80 0 1 {name=l34 lab=sense_cm}

C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=Rb w=0.5u l=340u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 20 0 1 {name=l35 lab=vctlb}
C {lab_pin.sym} 400 80 0 1 {name=l36 lab=sense_cm}
T {About 175 kOhm each. They set the DC gain
from output common mode to vctl - vctlb at 7 to 11
with the main pairs at 2 uA. No DC current flows
in them, so they add no offset.} 250 230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 50 0 0 {name=R2a w=0.5u l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 20 0 1 {name=l37 lab=vctl}
C {lab_pin.sym} 600 80 0 1 {name=l38 lab=lag_a}

C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=Ca model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l39 lab=lag_a}
C {lab_pin.sym} 600 180 0 1 {name=l40 lab=sense_cm}

C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=R2b w=0.5u l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 20 0 1 {name=l41 lab=vctlb}
C {lab_pin.sym} 800 80 0 1 {name=l42 lab=lag_b}

C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=Cb model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l43 lab=lag_b}
C {lab_pin.sym} 800 180 0 1 {name=l44 lab=sense_cm}
T {Lag network. About 57 kOhm and 1 pF per side
cut the gain to 3 to 4 at 10 MHz, so the loop at
code 10 keeps its phase while the DC gain stays
at 7 to 11. Returning the capacitors to sense_cm
also speeds up the inner common-mode loop.} 560 230 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1000 50 0 0 {name=Cwa model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 20 0 1 {name=l45 lab=vctl}
C {lab_pin.sym} 1000 80 0 1 {name=l46 lab=vss}

C {sg13g2_pr/cap_cpara.sym} 1100 50 0 0 {name=Cwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 20 0 1 {name=l47 lab=vctlb}
C {lab_pin.sym} 1100 80 0 1 {name=l48 lab=vss}
T {Wire estimate to the
trim branches.} 960 110 0 0 0.2 0.2 {}

T {Start-up charger} -440 400 0 0 0.3 0.3 {}
T {At code 0 the trim branches carry tens of nA, too little to charge the plates after power-up.
Msp, Msn and Msr compare the output common mode with vcm. Once the outputs sit 45 to 70 mV
below vcm, the sense side carries more than Mf, and the excess is mirrored into both outputs
(0.57 to 0.85 uA each). Nearer vcm, Mf holds charge_gate near vdd and the chargers are off.
Outputs above vcm are never charged.} -440 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 650 0 0 {name=Mst l=2u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 620 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -120 650 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} -80 680 0 1 {name=l51 lab=start_tail}
C {lab_pin.sym} -80 650 0 1 {name=l52 lab=vdd}
T {Three 0.5u/2u fingers from vbp,
about 0.9 uA.} -60 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 650 0 0 {name=Msp l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l53 lab=start_tail}
C {lab_pin.sym} 180 650 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 220 680 0 1 {name=l55 lab=start_sense}
C {lab_pin.sym} 220 650 0 1 {name=l56 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=Msn l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l57 lab=start_tail}
C {lab_pin.sym} 380 650 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 420 680 0 1 {name=l59 lab=start_sense}
C {lab_pin.sym} 420 650 0 1 {name=l60 lab=vdd}
T {Msp and Msn run in moderate inversion, so the
chargers stay off for differential swings up to
about 340 mVpp. They add about 1 fF to each
filter node.} 160 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=Msr l=0.5u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l61 lab=start_tail}
C {lab_pin.sym} 680 650 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 720 680 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 650 0 1 {name=l64 lab=vdd}
T {Four fingers of the sense device, twice the pair,
so at vcm the sense side carries a third of the tail
against Mf's two thirds. Kept this small because any
gate on vcm moves the margin of the v1 loop at code 10
(a 12u/1u device added 2.5 degrees).} 600 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 950 0 0 {name=Mna l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 1 {name=l65 lab=start_sense}
C {lab_pin.sym} 80 950 0 0 {name=l66 lab=start_sense}
C {lab_pin.sym} 120 980 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 950 0 1 {name=l68 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=Mnm l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l69 lab=charge_gate}
C {lab_pin.sym} 380 950 0 0 {name=l70 lab=start_sense}
C {lab_pin.sym} 420 980 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 950 0 1 {name=l72 lab=vss}
T {Mna and Mnm are long, so the copy holds from a
diode VDS near 0.1 V to a drain near vdd. At 2u,
DIBL nearly doubled it at ff_hot and ate the off
margin.} 140 1000 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 950 0 0 {name=Mf l=2u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 680 950 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 720 980 0 1 {name=l75 lab=charge_gate}
C {lab_pin.sym} 720 950 0 1 {name=l76 lab=vdd}
T {Two fingers of Mst, about 0.6 uA.
Only sense current above it reaches Mpd.} 760 1000 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 950 0 0 {name=Mpd l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 980 950 0 0 {name=l78 lab=charge_gate}
C {lab_pin.sym} 1020 980 0 1 {name=l79 lab=charge_gate}
C {lab_pin.sym} 1020 950 0 1 {name=l80 lab=vdd}
T {Long and narrow, so with charge_gate held
near vdd each charger leaks 0.35 nA or less
at ff_hot.} 1060 1000 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=Mcp l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 980 650 0 0 {name=l82 lab=charge_gate}
C {lab_pin.sym} 1020 680 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 1020 650 0 1 {name=l84 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=Mcn l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 650 0 0 {name=l86 lab=charge_gate}
C {lab_pin.sym} 1220 680 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 1220 650 0 1 {name=l88 lab=vdd}
T {Mcp and Mcn are twice Mpd and matched,
so both outputs get the same current.} 960 700 0 0 0.2 0.2 {}
