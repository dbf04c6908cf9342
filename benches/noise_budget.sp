Neefil output noise by device, top code, fine 15

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180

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

* cutoff for the band edge
ac dec 50 100k 200meg
let gain = db(v(outp) - v(outn))
meas ac reference find gain at=300k
let edge = reference - 3.0103
meas ac fc when gain=edge fall=1
let stop = 2 * fc
echo "fc = $&fc" > budget.txt

* noise of each device, integrated from 1 kHz to 2 fc
noise v(outp,outn) vinp dec 20 1k $&stop 1
setplot noise2
print all >> budget.txt
echo "noise budget done"
.endc

.end
