* OTA

* The feed cascodes of the mirror array take their gate from the pair's common
* source, which sits one pair VSG above the input common mode.
.subckt ota vdd vss vtail inp inn outp outn vctl vctlb en0 en1 en2 en3 en4 en5
xcore vdd vss vtail inp inn d1 d2 pm1 pm2 outp outn t1 t2 vctl vctlb cs ota_core
xarray vdd vss cs en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array
.ends ota

* The input OTA runs 5 tail fingers over the 38 of the others, so its gm is about 8 %
* higher. That sets the DC gain gm1/gm4 against the loss to the outputs' DIBL, which
* is largest at code 0, fine 15.
.subckt ota_input vdd vss vtail inp inn outp outn vctl vctlb en0 en1 en2 en3 en4 en5
xcore vdd vss vtail inp inn d1 d2 pm1 pm2 outp outn t1 t2 vctl vctlb cs ota_core
xarray vdd vss cs en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array
xmtx cs vtail vdd vdd sg13_lv_pmos w=30u l=1u ng=5 m=1
.ends ota_input
