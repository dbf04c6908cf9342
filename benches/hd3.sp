Neefil HD3 at fc/4, top coarse code, 100 mVpp differential output

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

* fine code from the row's parameter
vfinecode finecode 0 {fine}
rfinecode finecode 0 1meg

* differential sine, amplitude and frequency set after the AC sweep
vinp srcp srccm dc 0 ac 0.5 sin(0 0.01 1meg)
vinn srcn srccm dc 0 ac 0.5 180 sin(0 -0.01 1meg)

.save v(outp) v(outn) v(vdd) v(finecode)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* set the fine code bits
op
let level = v(vdd)
set supply = $&level
let code = v(finecode)
let bit = code - 2 * floor(code / 2)
let level = $supply * bit
alter vfine0 dc = level
let bit = floor(code / 2) - 2 * floor(code / 4)
let level = $supply * bit
alter vfine1 dc = level
let bit = floor(code / 4) - 2 * floor(code / 8)
let level = $supply * bit
alter vfine2 dc = level
let bit = floor(code / 8) - 2 * floor(code / 16)
let level = $supply * bit
alter vfine3 dc = level

* find the cutoff and the gain at fc/4
ac dec 50 100k 200meg
let gain = db(v(outp) - v(outn))
meas ac reference find gain at=300k
let edge = reference - 3.0103
meas ac fc when gain=edge fall=1
let f0 = fc / 4
meas ac gain_f0 find gain at=f0
let amplitude = 0.025 / (10 ^ (gain_f0 / 20))
let minus = -amplitude
alter @vinp[sin] = [ 0 $&amplitude $&f0 ]
alter @vinn[sin] = [ 0 $&minus $&f0 ]
echo "fc_hz = $&fc"

* 16 periods, the last 8 analysed
let period = 1 / f0
let stop = 16 * period
let step = period / 256
echo "f0 = $&f0" > hd3.txt
echo "periods = 8" >> hd3.txt
tran $&step $&stop 0 $&step
let out = v(outp) - v(outn)
wrdata hd3.dat out
echo "hd3 transient done"
.endc

.end
