v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota_core} -600 -800 0 0 0.4 0.4 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=vtail}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=inp}
C {iopin.sym} -600 -620 0 0 {name=p5 lab=inn}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=d1}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=d2}
C {iopin.sym} -600 -560 0 0 {name=p8 lab=pm1}
C {iopin.sym} -600 -540 0 0 {name=p9 lab=pm2}
C {iopin.sym} -600 -520 0 0 {name=p10 lab=outp}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=outn}
C {iopin.sym} -600 -480 0 0 {name=p12 lab=t1}
C {iopin.sym} -600 -460 0 0 {name=p13 lab=t2}
C {iopin.sym} -600 -440 0 0 {name=p14 lab=vctl}
C {iopin.sym} -600 -420 0 0 {name=p15 lab=vctlb}
C {iopin.sym} -600 -400 0 0 {name=p16 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mt l=1u w=228u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=cs}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {tail: 65 uA at fine 15, 38 fingers for a VDS,sat near 0.11 V at ss_cold} 60 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -230 0 1 {name=l7 lab=cs}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=cs}
T {pair: I_T/gm of 132 mV at fine 0 (tt), HD3 at ff_cold sets it, bulk at source for headroom} -140 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -230 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=cs}
T {matched to M1} 360 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=Mp1d l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l13 lab=pm1}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=pm1}
C {lab_pin.sym} -180 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=vdd}
T {1:2 mirror diode, half the output device, saves half the feed current} -140 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mp1o l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=pm1}
C {lab_pin.sym} 320 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vdd}
T {sources I1/A plus trim into outp} 360 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=Mp2d l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l21 lab=pm2}
C {lab_pin.sym} -220 300 0 0 {name=l22 lab=pm2}
C {lab_pin.sym} -180 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -180 300 0 1 {name=l24 lab=vdd}
T {matched to Mp1d} -140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mp2o l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=pm2}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vdd}
T {sources I2/A plus trim into outn} 360 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=Ms1a l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l29 lab=pm1}
C {lab_pin.sym} -220 600 0 0 {name=l30 lab=vctl}
C {lab_pin.sym} -180 630 0 1 {name=l31 lab=t1}
C {lab_pin.sym} -180 600 0 1 {name=l32 lab=vss}
T {steering pair in weak inversion, full share over about 0.1 V} -140 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Ms1b l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=vctlb}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=vss}
T {matched to Ms1a, dumps the unused share} 360 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=Ms2a l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l37 lab=pm2}
C {lab_pin.sym} -220 800 0 0 {name=l38 lab=vctl}
C {lab_pin.sym} -180 830 0 1 {name=l39 lab=t2}
C {lab_pin.sym} -180 800 0 1 {name=l40 lab=vss}
T {matched to Ms1a} -140 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Ms2b l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l42 lab=vctlb}
C {lab_pin.sym} 320 830 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 320 800 0 1 {name=l44 lab=vss}
T {matched to Ms1a} 360 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 -400 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l45 lab=cs}
C {lab_pin.sym} 700 -370 0 1 {name=l46 lab=vss}
T {estimated wire load} 720 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l47 lab=t1}
C {lab_pin.sym} 900 -370 0 1 {name=l48 lab=vss}
T {estimated wire load} 920 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l49 lab=t2}
C {lab_pin.sym} 1100 -370 0 1 {name=l50 lab=vss}
T {estimated wire load} 1120 -400 0 0 0.15 0.15 {}
