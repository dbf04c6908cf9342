Neefil model filter in transient, HD3 against amplitude and a long output spectrum

.include $ROOT/netlist/neefil.spice

* FITTED VALUES

.include $ROOT/model/model_fixture.spice

* sine on each side, set for each run
vinp srcp srccm dc 0 sin(0 0.025 1meg)
vinn srcn srccm dc 0 sin(0 0.025 1meg 0 0 180)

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
