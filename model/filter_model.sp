Neefil model filter at every coarse code

.include $ROOT/netlist/neefil.spice

* FITTED VALUES

* four model OTAs on the plates and series resistors of the filter, with the sense load
* of each common-mode loop
.subckt neefil_model inp inn outp outn fine0 fine1 fine2 fine3
ngm1 inp inn v1p v1n ota_input
ngm3 v1p v1n v1p v1n ota
ngm4 outp outn v1p v1n ota
ngm2 v1n v1p outp outn ota
csense1p v1p 0 {csense}
csense1n v1n 0 {csense}
csense2p outp 0 {csense}
csense2n outn 0 {csense}
xc1p v1p 0 fine0 fine1 fine2 fine3 plate_c1
xc1n v1n 0 fine0 fine1 fine2 fine3 plate_c1
xc2p outp 0 fine0 fine1 fine2 fine3 plate_c2
xc2n outn 0 fine0 fine1 fine2 fine3 plate_c2
.ends neefil_model

.model ota neefil_ota
.model ota_input neefil_ota

* supply and fine code pins from CMOS drivers through 1 kOhm
vdd vdd 0 {vdd}
vfine0 fine0d 0 0
vfine1 fine1d 0 0
vfine2 fine2d 0 0
vfine3 fine3d 0 0
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k

* next stage, 0.5 pF on each output
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* upstream stage at vcm, 1 kOhm on each side, differential test signal of 1 V
vcm srccm 0 {vcm}
vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

xdut inp inn outp outn fine0 fine1 fine2 fine3 neefil_model

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the fitted parameters, one value for each run
* FITTED PARAMETERS

op
let level = v(vdd)
set supply = $&level

* every run at its fine code, 50 points a decade from a fiftieth to three times the
* nominal cutoff of its coarse code, wide enough for fine 0 and 15 at every corner
foreach run $runs
  let bits = fine_v[$run]
  let bit = bits % 2
  alter vfine0 dc = $supply * bit
  let bits = floor(bits / 2)
  let bit = bits % 2
  alter vfine1 dc = $supply * bit
  let bits = floor(bits / 2)
  let bit = bits % 2
  alter vfine2 dc = $supply * bit
  let bits = floor(bits / 2)
  alter vfine3 dc = $supply * bits
  foreach name gm a3 fx fp fq go co ci vcm
    let value = ota_{$name}_v[$run]
    altermod ota $name = $&value
    let value = ota_input_{$name}_v[$run]
    altermod ota_input $name = $&value
  end
  let code = code_v[$run]
  let nominal = 11e6 / 1.618 ^ (10 - code)
  let start = nominal / 50
  let stop = nominal * 3
  ac dec 50 $&start $&stop
  let transfer = v(outp) - v(outn)
  wrdata model_r{$run}.dat transfer
  destroy
end
echo "model sweeps done"
.endc

.end
