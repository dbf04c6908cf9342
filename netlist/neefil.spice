* Neefil filter

.subckt neefil vdd vss inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm

* bias and fine code
xdac vdd vss iref fine0 fine1 fine2 fine3 vtail vbn fine_dac
xbias vdd vss vbn vcm vbp bias

* input transconductor gm1, damping gm3, feedback gm4 onto v1
xgm1 vdd vss vtail inp inn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota
xgm3 vdd vss vtail v1p v1n v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota
xgm4 vdd vss vtail outp outn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota

* integrator gm2 onto v2, inputs crossed for the loop sign
xgm2 vdd vss vtail v1n v1p outp outn vc2 vc2b en0 en1 en2 en3 en4 en5 ota

* one common-mode loop per node
xcm1 vdd vss vbp vcm v1p v1n vc1 vc1b cmfb
xcm2 vdd vss vbp vcm outp outn vc2 vc2b cmfb

* C1 of 2.5 pF and C2 of 5 pF differential, each plate behind rppd
* The series resistors put a zero near the code-10 mirror pole (R C near 2.4 ns).
xc1p c1p vss cap_cmim w=57u l=57u m=1
xr1p v1p c1p vss rppd w=2u l=4.5u m=1 b=0
xc1n c1n vss cap_cmim w=57u l=57u m=1
xr1n v1n c1n vss rppd w=2u l=4.5u m=1 b=0
xc2p c2p vss cap_cmim w=81u l=81u m=1
xr2p outp c2p vss rppd w=2u l=2.1u m=1 b=0
xc2n c2n vss cap_cmim w=81u l=81u m=1
xr2n outn c2n vss rppd w=2u l=2.1u m=1 b=0

.ends neefil
