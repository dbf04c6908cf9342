v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias and vcm} 0 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=10u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {7 units of the fine_dac diode, 2.5 uA.} 40 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M2 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 100 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 130 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5u/2u at 2.5 uA, so a 4u/2u load carries 2.0 uA.
l=2u matches the load and keeps its VSD error small.} 460 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=M5 l=10u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 units, 1.43 uA, below the pair's 2.0 uA per 1/16 at fine 15,
so vcm sits about 30 mV higher for the NMOS outputs at ss_hot.
A fixed current keeps vcm off the fine code, so the
output devices see the same VDS at every fine code.} 880 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1340 100 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 130 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Pair replica, 1/16 of a 16u/1u pair device at 1.43 uA,
so its VSG is the pair VSG a little below fine 15.} 1300 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=M7 l=4u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 100 0 0 {name=l18 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1800 130 0 1 {name=l19 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1800 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Triode top of a self-cascode. Its VSD sets the tail headroom,
about the tail VDS,sat plus 50 to 85 mV over the corners.
Width trimmed for a 50 mV tail margin at ss_cold, fine 15.} 1720 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l21 sig_type=std_logic lab=shift}
C {lab_pin.sym} 80 460 0 0 {name=l22 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 120 490 0 1 {name=l23 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 120 460 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Saturated bottom of the self-cascode, wide and short
so that M7 stays well inside triode.} 40 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=M9 l=10u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l25 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 500 460 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {8 units, 2.86 uA fixed through the self-cascode,
so the headroom follows the pair current only weakly.} 460 520 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 940 460 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 430 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 940 490 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Wire estimate, vcm.} 880 520 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1360 460 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 430 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 490 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Wire estimate, vbp.} 1300 520 0 0 0.18 0.18 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 90 0 0 {name=p4 lab=vcm}
C {opin.sym} -300 120 0 0 {name=p5 lab=vbp}
