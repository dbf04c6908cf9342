* Neefil filter

.subckt neefil vdd vss inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm

* bias and fine code
xdac vdd vss iref fine0 fine1 fine2 fine3 vtail vbn fine_dac
xbias vdd vss vbn vcm vbp bias

* input transconductor gm1, damping gm3, feedback gm4 onto v1
xgm1 vdd vss vtail inp inn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota_input
xgm3 vdd vss vtail v1p v1n v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota
xgm4 vdd vss vtail outp outn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota

* integrator gm2 onto v2, inputs crossed for the loop sign
xgm2 vdd vss vtail v1n v1p outp outn vc2 vc2b en0 en1 en2 en3 en4 en5 ota

* one common-mode loop per node
xcm1 vdd vss vbp vcm v1p v1n vc1 vc1b cmfb
xcm2 vdd vss vbp vcm outp outn vc2 vc2b cmfb

* C1 of 2.5 pF and C2 of 5 pF differential, each plate behind rppd
* The series resistors put a zero near the code-10 mirror pole (R C near 2 ns at
* fine 8 to 15). Below fine 8 the pole falls with the tail current, so a second
* segment is switched in by fine3 and the zero follows it down.
xc1p c1p vss cap_cmim w=57u l=57u m=1
xr1p v1p m1p vss rppd w=2u l=3.6u m=1 b=0
xr1pb m1p c1p vss rppd w=2u l=3.6u m=1 b=0
xs1p m1p fine3 c1p vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xc1n c1n vss cap_cmim w=57u l=57u m=1
xr1n v1n m1n vss rppd w=2u l=3.6u m=1 b=0
xr1nb m1n c1n vss rppd w=2u l=3.6u m=1 b=0
xs1n m1n fine3 c1n vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xc2p c2p vss cap_cmim w=81u l=81u m=1
xr2p outp m2p vss rppd w=2u l=1.7u m=1 b=0
xr2pb m2p c2p vss rppd w=2u l=1.68u m=1 b=0
xs2p m2p fine3 c2p vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xc2n c2n vss cap_cmim w=81u l=81u m=1
xr2n outn m2n vss rppd w=2u l=1.7u m=1 b=0
xr2nb m2n c2n vss rppd w=2u l=1.68u m=1 b=0
xs2n m2n fine3 c2n vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1

.ends neefil
