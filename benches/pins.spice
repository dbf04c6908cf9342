* Neefil testbench supply, reference and code pins
* Code 10, fine 0 until a deck's control block alters the drivers.

.include benches/supply.spice
.include benches/pin_resistors.spice

* CMOS drivers of the code pins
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
