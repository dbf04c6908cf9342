Neefil model filter in transient, HD3 against amplitude and a long output spectrum

.include $ROOT/netlist/neefil.spice

* FITTED VALUES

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

* upstream stage at vcm, 1 kOhm on each side
vcm srccm 0 {vcm}
vinp srcp srccm dc 0 sin(0 0.025 1meg)
vinn srcn srccm dc 0 sin(0 0.025 1meg 0 0 180)
rinp srcp inp 1k
rinn srcn inn 1k

xdut inp inn outp outn fine0 fine1 fine2 fine3 neefil_model

.save v(outp) v(outn) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FITTED PARAMETERS

op
let level = v(vdd)
set supply = $&level

* each run at its fine code, tone and input amplitude, for its number of periods with
* the last periods analysed and a tenth of a period more kept, 64 points a period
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
  let tone = tone_v[$run]
  let peak = peak_v[$run]
  alter @vinp[sin] = [ 0 $&peak $&tone ]
  alter @vinn[sin] = [ 0 $&peak $&tone 0 0 180 ]
  let step = 1 / (64 * tone)
  let stop = periods_v[$run] / tone
  let start = (periods_v[$run] - analysed_v[$run] - 0.1) / tone
  tran $&step $&stop $&start $&step
  linearize
  let out = v(outp) - v(outn)
  wrdata tran_r{$run}.dat out
  destroy
end
echo "model transients done"
.endc

.end
