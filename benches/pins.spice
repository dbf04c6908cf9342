* Neefil testbench supply, reference and code pins
* Code 10, fine 0 until a deck's control block alters the drivers.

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
