* Neefil testbench fixture

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 10u

* code pins from CMOS drivers through 1 kOhm
ven0 en0d 0 {vdd}
ven1 en1d 0 0
ven2 en2d 0 0
ven3 en3d 0 0
ven4 en4d 0 0
ven5 en5d 0 0
vfine0 fine0d 0 0
vfine1 fine1d 0 0
vfine2 fine2d 0 0
vfine3 fine3d 0 0
ren0 en0d en0 1k
ren1 en1d en1 1k
ren2 en2d en2 1k
ren3 en3d en3 1k
ren4 en4d en4 1k
ren5 en5d en5 1k
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k

* next stage, 0.5 pF on each output
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* upstream stage, common mode copied from vcm, 1 kOhm on each side
ecm srccm 0 vcm 0 1
rinp srcp inp 1k
rinn srcn inn 1k

xdut vdd 0 inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm neefil

* start every operating point with the filter nodes near vcm; at code 0 and ss_cold
* Newton otherwise can fail, and the transient fallback stops before the common-mode
* loops settle (up to 200 mV off vcm)
.nodeset v(outp)=0.35 v(outn)=0.35 v(xdut.v1p)=0.35 v(xdut.v1n)=0.35
