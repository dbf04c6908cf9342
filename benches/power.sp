Neefil supply power at the top code, fine 15

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

* input held at the common mode
vinp srcp srccm dc 0
vinn srcn srccm dc 0

.save v(vdd) i(vdd) v(outp) v(outn)

.control
set num_threads=1

* fine 15
op
let level = v(vdd)
set supply = $&level
alter vfine0 dc = $supply
alter vfine1 dc = $supply
alter vfine2 dc = $supply
alter vfine3 dc = $supply

* average over the last 2 us of a 5 us transient
tran 5n 5u
meas tran current avg i(vdd) from=3u to=5u
let p_mw = -1000 * current * $supply
echo "p_mw = $&p_mw"
.endc

.end
