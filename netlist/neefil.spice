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
xzero vdd vss vtail vz zero_bias

* input transconductor gm1, damping gm3, feedback gm4 onto v1
xgm1 vdd vss vtail inp inn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota_input
xgm3 vdd vss vtail v1p v1n v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota
xgm4 vdd vss vtail outp outn v1p v1n vc1 vc1b en0 en1 en2 en3 en4 en5 ota

* integrator gm2 onto v2, inputs crossed for the loop sign
xgm2 vdd vss vtail v1n v1p outp outn vc2 vc2b en0 en1 en2 en3 en4 en5 ota

* one common-mode loop per node
xcm1 vdd vss vbp vcm sense1p sense1n vc1 vc1b cmfb_v1
xcm2 vdd vss vbp vcm sense2p sense2n vc2 vc2b cmfb

* C1 of 2.7 pF and C2 of 4.45 pF differential, each plate on its triode return.
* C1/C2 of 0.61 rather than 0.5 sets the nominal pole Q to 0.78, because the output
* conductance of the weak-inversion sinks damps the Q to about 0.7 in the lower bands.
xc1p v1p vss vz plate_c1
xc1n v1n vss vz plate_c1
xc2p outp vss vz plate_c2
xc2n outn vss vz plate_c2

.ends neefil_core

* Integrating plates
* Each plate returns to vss through an NMOS in triode, which puts a zero on the code-10
* mirror pole of every OTA. The pole runs from 3.6 to 12.5 times the top cutoff over the
* corners, which no passive resistor follows. The triode's gate vz comes from a replica
* of the code-10 diode at its current density, so its conductance follows the diode's
* gm over fine code, process and temperature.
.subckt plate top vss vz side=60 fingers=17
xc top bottom cap_cmim w={side*1u} l={side*1u} m=1
xt bottom vz vss vss sg13_lv_nmos w={fingers*2.1u} l=1.1u ng={fingers} m=1
.ends plate

* C1 plate, 60 um square (5.4 pF), 17 fingers of the weights' 2.1/1.1 um, about
* 0.6 kOhm at tt, fine 15
.subckt plate_c1 top vss vz
xp top vss vz plate side=60 fingers=17
.ends plate_c1

* C2 plate, 77 um square (8.9 pF), with the same R C: 28 fingers, 17 times 8.9 over 5.4
.subckt plate_c2 top vss vz
xp top vss vz plate side=77 fingers=28
.ends plate_c2

* Gate line of the plates' triode returns
.subckt zero_bias vdd vss vtail vz
* 0.105 of the tail current, 24 um against the tail's 228 um
xmp vz vtail vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1
* one weight finger at the current density of x^0 at code 10, half the tail in 5 fingers
xmn vz vz vss vss sg13_lv_nmos w=2.1u l=1.1u ng=1 m=1
* 1.4 pF against the common-mode swing that the plates' bottom nodes couple onto vz
xc vz vss cap_cmim w=30u l=30u m=1
.ends zero_bias
