* Neefil model filter and its fixture

* four model OTAs on the plates and triode returns of the filter, with the sense load
* of each common-mode loop
.subckt neefil_model inp inn outp outn vz
ngm1 inp inn v1p v1n ota_input
ngm3 v1p v1n v1p v1n ota
ngm4 outp outn v1p v1n ota
ngm2 v1n v1p outp outn ota
csense1p v1p 0 {csense}
csense1n v1n 0 {csense}
csense2p outp 0 {csense}
csense2n outn 0 {csense}
xc1p v1p 0 vz plate_c1
xc1n v1n 0 vz plate_c1
xc2p outp 0 vz plate_c2
xc2n outn 0 vz plate_c2
.ends neefil_model

* supply and fine code pins from CMOS drivers through 1 kOhm
vdd vdd 0 {vdd}
vfine0 fine0d 0 0
vfine1 fine1d 0 0
vfine2 fine2d 0 0
vfine3 fine3d 0 0
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k

* gate line of the plates' triode returns, from the filter's own DAC and replica
iref vdd iref 10u
xdac vdd 0 iref fine0 fine1 fine2 fine3 vtail vbn fine_dac
xzero vdd 0 vtail vz zero_bias

* next stage, 0.5 pF on each output
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* upstream stage at vcm, 1 kOhm on each side; each deck adds its sources
vcm srccm 0 {vcm}
rinp srcp inp 1k
rinn srcn inn 1k

xdut inp inn outp outn vz neefil_model
