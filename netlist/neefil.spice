* Neefil filter

.subckt neefil vdd vss inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm
xcore vdd vss inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm
+ v1p v1n vc1 vc1b vc2 vc2b v1p v1n outp outn neefil_core
.ends neefil

* The filter with each common-mode sense as a port, so that a testbench can break
* the loops at the cmfb inputs
.subckt neefil_core vdd vss inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm
+ v1p v1n vc1 vc1b vc2 vc2b sense1p sense1n sense2p sense2n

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
xcm1 vdd vss vbp vcm sense1p sense1n vc1 vc1b cmfb_v1
xcm2 vdd vss vbp vcm sense2p sense2n vc2 vc2b cmfb

* C1 of 2.7 pF and C2 of 4.45 pF differential, each plate behind its series resistor.
* C1/C2 of 0.61 rather than 0.5 sets the nominal pole Q to 0.78, because the output
* conductance of the weak-inversion sinks damps the Q to about 0.6 in the lower bands.
xc1p v1p vss fine0 fine1 fine2 fine3 plate_c1
xc1n v1n vss fine0 fine1 fine2 fine3 plate_c1
xc2p outp vss fine0 fine1 fine2 fine3 plate_c2
xc2n outn vss fine0 fine1 fine2 fine3 plate_c2

.ends neefil_core

* Integrating plates
* The series rppd puts a zero near the code-10 mirror pole of the drawn array (about
* 32 MHz at tt), R C near 3.3 ns at fine 15. The pole falls with the tail current, so four
* binary segments, each shorted by an NMOS switch on its fine bit, add resistance in
* equal steps as the fine code falls, and the zero follows the pole down.
.subckt plate_c1 top vss fine0 fine1 fine2 fine3
* Every segment and every switch resistance is 1.7 times the value the schematic's
* 54 MHz pole needed, because the drawn array's wiring lowers the pole by that factor;
* each closed switch leaves its on resistance (about 100 Ohm) in place of its segment
xr0 top r1 vss rppd w=2u l=2.12u m=1 b=0
xr1 r1 r2 vss rppd w=2u l=0.935u m=1 b=0
xs1 r1 fine0 r2 vss sg13_lv_nmos w=11.8u l=0.13u ng=4 m=1
xr2 r2 r3 vss rppd w=2u l=1.87u m=1 b=0
xs2 r2 fine1 r3 vss sg13_lv_nmos w=11.8u l=0.13u ng=4 m=1
xr3 r3 r4 vss rppd w=2u l=3.74u m=1 b=0
xs3 r3 fine2 r4 vss sg13_lv_nmos w=11.8u l=0.13u ng=4 m=1
xr4 r4 plate vss rppd w=2u l=7.48u m=1 b=0
xs4 r4 fine3 plate vss sg13_lv_nmos w=11.8u l=0.13u ng=4 m=1
* 60 um square, 5.4 pF
xc plate vss cap_cmim w=60u l=60u m=1
.ends plate_c1

* The larger plate takes 4 um wide resistors and switches twice as wide
.subckt plate_c2 top vss fine0 fine1 fine2 fine3
xr0 top r1 vss rppd w=4u l=1.78u m=1 b=0
xr1 r1 r2 vss rppd w=4u l=0.867u m=1 b=0
xs1 r1 fine0 r2 vss sg13_lv_nmos w=23.5u l=0.13u ng=8 m=1
xr2 r2 r3 vss rppd w=4u l=1.76u m=1 b=0
xs2 r2 fine1 r3 vss sg13_lv_nmos w=23.5u l=0.13u ng=8 m=1
xr3 r3 r4 vss rppd w=4u l=3.48u m=1 b=0
xs3 r3 fine2 r4 vss sg13_lv_nmos w=23.5u l=0.13u ng=8 m=1
xr4 r4 plate vss rppd w=4u l=6.98u m=1 b=0
xs4 r4 fine3 plate vss sg13_lv_nmos w=23.5u l=0.13u ng=8 m=1
* 77 um square, 8.9 pF
xc plate vss cap_cmim w=77u l=77u m=1
.ends plate_c2
