* Neefil testbench surroundings of the filter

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
* the trim lines at mid-supply too: with the drawn array, one trim sample at ss_cold fell
* back to an unsettled transient operating point 46 mV off vcm without them
.nodeset v(xdut.vc1)={vdd/2} v(xdut.vc1b)={vdd/2} v(xdut.vc2)={vdd/2} v(xdut.vc2b)={vdd/2}
