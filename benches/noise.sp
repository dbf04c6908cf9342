Neefil output noise at the top code, fine 15

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
echo "fc = $&fc" > noise.txt

* output noise density
noise v(outp,outn) vinp dec 50 500 100meg
setplot noise1
wrdata noise.dat onoise_spectrum
echo "noise done"
.endc

.end
