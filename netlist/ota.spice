* OTA

* The feed cascodes of the mirror array take their gate from the pair's common
* source, which sits one pair VSG above the input common mode.
.subckt ota vdd vss vtail inp inn outp outn vctl vctlb en0 en1 en2 en3 en4 en5
xcore vdd vss vtail inp inn d1 d2 pm1 pm2 outp outn t1 t2 vctl vctlb cs ota_core
xarray vdd vss cs en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array
xwires vdd vss d1 d2 pm1 pm2 outp outn t1 t2 cs ota_wires
.ends ota

* The input OTA runs 5 tail fingers over the 38 of the others, so its gm is about 8 %
* higher. That sets the DC gain gm1/gm4 against the loss to the outputs' DIBL, which
* is largest at code 0, fine 15.
.subckt ota_input vdd vss vtail inp inn outp outn vctl vctlb en0 en1 en2 en3 en4 en5
xcore vdd vss vtail inp inn d1 d2 pm1 pm2 outp outn t1 t2 vctl vctlb cs ota_core
xarray vdd vss cs en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array
xwires vdd vss d1 d2 pm1 pm2 outp outn t1 t2 cs ota_wires
xmtx cs vtail vdd vdd sg13_lv_pmos w=30u l=1u ng=5 m=1
.ends ota_input

* Estimated wires between the core and the drawn array
* The core is placed along the array's 204 um side, with the pair drains and the PMOS
* mirrors at the Metal3 columns of d1, d2, pm1 and pm2, about 60 um of Metal2 each at
* about 0.2 fF/um with neighbours. The outputs run about 150 um further to the plates.
.subckt ota_wires vdd vss d1 d2 pm1 pm2 outp outn t1 t2 cs
xcd1 d1 vss cparasitic C=12f
xcd2 d2 vss cparasitic C=12f
xcp1 pm1 vss cparasitic C=12f
xcp2 pm2 vss cparasitic C=12f
xco1 outp vss cparasitic C=40f
xco2 outn vss cparasitic C=40f
xct1 t1 vss cparasitic C=12f
xct2 t2 vss cparasitic C=12f
xccs cs vss cparasitic C=12f
.ends ota_wires
