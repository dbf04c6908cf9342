Neefil start-up from a supply ramp, code 0 fine 0 and code 10 fine 15

.include netlist/ota.spice
.include netlist/neefil.spice

* supply ramp of 10 us, reference current from the supply
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref 10u

* code pins follow the supply through 1 kOhm
een0 en0d 0 vdd 0 1
een1 en1d 0 vdd 0 0
een2 en2d 0 vdd 0 0
een3 en3d 0 vdd 0 0
een4 en4d 0 vdd 0 0
een5 en5d 0 vdd 0 0
efine0 fine0d 0 vdd 0 1
efine1 fine1d 0 vdd 0 1
efine2 fine2d 0 vdd 0 1
efine3 fine3d 0 vdd 0 1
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

* next stage and upstream stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p
ecm srccm 0 vcm 0 1
rinp srccm inp 1k
rinn srccm inn 1k

xdut vdd 0 inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm neefil

.save v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 10, fine 15
tran 50n 300u 0 200n uic
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
wrdata startup_c10.dat reference cm1 cm2
destroy

* code 0, fine 0
alter een1 gain = 1
alter een2 gain = 1
alter een3 gain = 1
alter een4 gain = 1
alter een5 gain = 1
alter efine0 gain = 0
alter efine1 gain = 0
alter efine2 gain = 0
alter efine3 gain = 0
tran 50n 300u 0 200n uic
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let reference = v(vcm)
wrdata startup_c0.dat reference cm1 cm2
echo "start-up runs done"
.endc

.end
