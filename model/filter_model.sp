Neefil model filter at every coarse code

.include $ROOT/netlist/neefil.spice

* FITTED VALUES

.include $ROOT/model/model_fixture.spice

* differential test signal of 1 V
vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180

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
