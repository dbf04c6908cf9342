v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Fine DAC} 0 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=vbn}
T {About 10 kOhm between the pin and the gate line.
With the DAC and bias gates on vbn the diode loop
stays overdamped (no overshoot on an iref step).} 40 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M1 l=10u w=8.4u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 100 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 130 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Diode, 28 unit fingers of 0.3u/10u at 0.357 uA each.
Long L holds the drain-voltage error near 3 percent.} 460 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=M2 l=10u w=1.28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l7 sig_type=std_logic lab=base}
C {lab_pin.sym} 920 100 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Base of 4.27 units in five narrow fingers, so fine 15 carries
4.5 times fine 0 and the bottom cutoff stays under 100 kHz
at ff_cold with HD3 at fine 0 still 1 dB inside -40 dBc.} 880 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=M3 l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l11 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1340 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 130 0 1 {name=l13 sig_type=std_logic lab=base}
C {lab_pin.sym} 1380 100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Always on. Gives the base the same series drop as a weight.} 1300 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=M4 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 100 0 0 {name=l16 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1800 130 0 1 {name=l17 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1800 100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {Four 6u/1u tail fingers, so each 38-finger tail mirrors it 9.5:1
and carries (4.27 + fine) x 3.39 uA.} 1720 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l19 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 80 460 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 490 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 460 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Weight 1, one unit finger.} 40 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l23 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 500 460 0 0 {name=l24 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 540 490 0 1 {name=l25 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 540 460 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Switch to vtail, 1u/0.5u per unit.
Drop stays below 10 mV at ss_cold.} 460 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 460 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 430 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 460 0 0 {name=l28 sig_type=std_logic lab=fine0}
C {lab_pin.sym} 960 490 0 1 {name=l29 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 960 460 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {Steers the weight to vdd when the bit is low.
The off switch then sees a negative VGS and does not leak.} 880 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 460 0 0 {name=M8 l=10u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 430 0 1 {name=l31 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1340 460 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 490 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 460 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Weight 2.} 1300 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 460 0 0 {name=M9 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 430 0 1 {name=l35 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1760 460 0 0 {name=l36 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 1800 490 0 1 {name=l37 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1800 460 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Switch, scaled with the weight.} 1720 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 820 0 0 {name=M10 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 820 0 0 {name=l40 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 120 850 0 1 {name=l41 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 120 820 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Steering device, scaled with the weight.} 40 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 820 0 0 {name=M11 l=10u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l43 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 500 820 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 850 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 820 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Weight 4.} 460 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 820 0 0 {name=M12 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 790 0 1 {name=l47 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 920 820 0 0 {name=l48 sig_type=std_logic lab=fine2}
C {lab_pin.sym} 960 850 0 1 {name=l49 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 960 820 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Switch, scaled with the weight.} 880 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 820 0 0 {name=M13 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 790 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 820 0 0 {name=l52 sig_type=std_logic lab=fine2}
C {lab_pin.sym} 1380 850 0 1 {name=l53 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1380 820 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {Steering device, scaled with the weight.} 1300 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 820 0 0 {name=M14 l=10u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 790 0 1 {name=l55 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1760 820 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1800 850 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 820 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Weight 8.} 1720 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1180 0 0 {name=M15 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 1 {name=l59 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 80 1180 0 0 {name=l60 sig_type=std_logic lab=fine3}
C {lab_pin.sym} 120 1210 0 1 {name=l61 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 120 1180 0 1 {name=l62 sig_type=std_logic lab=vss}
T {Switch, scaled with the weight.} 40 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1180 0 0 {name=M16 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1180 0 0 {name=l64 sig_type=std_logic lab=fine3}
C {lab_pin.sym} 540 1210 0 1 {name=l65 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 540 1180 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {Steering device, scaled with the weight.} 460 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 940 1180 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1150 0 1 {name=l67 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 940 1210 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Wire estimate, vtail inside the cell.} 880 1240 0 0 0.18 0.18 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 90 0 0 {name=p4 lab=fine0}
C {ipin.sym} -300 120 0 0 {name=p5 lab=fine1}
C {ipin.sym} -300 150 0 0 {name=p6 lab=fine2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=fine3}
C {opin.sym} -300 210 0 0 {name=p8 lab=vtail}
C {opin.sym} -300 240 0 0 {name=p9 lab=vbn}
