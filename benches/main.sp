Neefil channel select, tones at fc/4 and 4 fc in transient, top code

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

* wanted tone and blocker of equal size on each side, set after the AC sweep
vinp srcp midp dc 0 ac 0.5 sin(0 0.01 1meg)
vbp midp srccm dc 0 sin(0 0.01 16meg)
vinn srcn midn dc 0 ac 0.5 180 sin(0 -0.01 1meg)
vbn midn srccm dc 0 sin(0 -0.01 16meg)

.save v(outp) v(outn) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fine 8
op
let level = v(vdd)
set supply = $&level
alter vfine3 dc = $supply

* cutoff from an AC sweep
ac dec 50 100k 200meg
let gain = db(v(outp) - v(outn))
meas ac reference find gain at=300k
let edge = reference - 3.0103
meas ac fc when gain=edge fall=1
echo "fc_hz = $&fc"

* 25 mV differential peak for each tone
let wanted = fc / 4
let blocker = 16 * wanted
alter @vinp[sin] = [ 0 0.0125 $&wanted ]
alter @vinn[sin] = [ 0 -0.0125 $&wanted ]
alter @vbp[sin] = [ 0 0.0125 $&blocker ]
alter @vbn[sin] = [ 0 -0.0125 $&blocker ]

* 12 periods of the wanted tone, the last 8 analysed
let period = 1 / wanted
let stop = 12 * period
let step = period / 512
echo "f0 = $&wanted" > main.txt
echo "periods = 8" >> main.txt
echo "order = 16" >> main.txt
tran $&step $&stop 0 $&step
let out = v(outp) - v(outn)
wrdata main.dat out
echo "main transient done"
.endc

.end
