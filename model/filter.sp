Neefil filter at every coarse code, fine 8, against the model

.include $ROOT/netlist/ota.spice
.include $ROOT/netlist/neefil.spice
.include $ROOT/benches/fixture.spice

* differential test signal of 1 V
vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180

.save v(outp) v(outn) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enable patterns of coarse codes 0 to 10
compose en0v values 1 0 1 0 1 0 1 0 1 0 1
compose en1v values 1 0 1 0 1 0 1 0 1 1 0
compose en2v values 1 0 1 0 1 0 1 1 0 0 0
compose en3v values 1 0 1 0 1 1 0 0 0 0 0
compose en4v values 1 0 1 1 0 0 0 0 0 0 0
compose en5v values 1 1 0 0 0 0 0 0 0 0 0

op
let level = v(vdd)
set supply = $&level
alter vfine3 dc = $supply

* 50 points a decade from a twentieth to three times the code's cutoff
foreach code 0 1 2 3 4 5 6 7 8 9 10
  let level = $supply * en0v[$code]
  alter ven0 dc = level
  let level = $supply * en1v[$code]
  alter ven1 dc = level
  let level = $supply * en2v[$code]
  alter ven2 dc = level
  let level = $supply * en3v[$code]
  alter ven3 dc = level
  let level = $supply * en4v[$code]
  alter ven4 dc = level
  let level = $supply * en5v[$code]
  alter ven5 dc = level
  let nominal = 11e6 / 1.618 ^ (10 - $code)
  let start = nominal / 20
  let stop = nominal * 3
  ac dec 50 $&start $&stop
  let transfer = v(outp) - v(outn)
  wrdata filter_c{$code}.dat transfer
  destroy
end
echo "filter sweeps done"
.endc

.end
