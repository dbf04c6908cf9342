Neefil coarse steps at fine 8, one mismatch sample a run

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

* differential test signal of 1 V
vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180

.save v(outp) v(outn) v(vdd) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.vc1) v(xdut.vc1b) v(xdut.vc2) v(xdut.vc2b)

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

* check the trim range at code 0, fine 0
alter ven0 dc = $supply
alter ven1 dc = $supply
alter ven2 dc = $supply
alter ven3 dc = $supply
alter ven4 dc = $supply
alter ven5 dc = $supply
op
let margins = vector(4)
let margins[0] = min(v(xdut.vc1), $supply - v(xdut.vc1))
let margins[1] = min(v(xdut.vc1b), $supply - v(xdut.vc1b))
let margins[2] = min(v(xdut.vc2), $supply - v(xdut.vc2))
let margins[3] = min(v(xdut.vc2b), $supply - v(xdut.vc2b))
let vctl_margin_mv = 1000 * vecmin(margins)
let cm1_error_mv = 1000 * abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm2_error_mv = 1000 * abs((v(outp) + v(outn))/2 - v(vcm))
echo "vctl_margin_mv = $&vctl_margin_mv"
echo "cm1_error_c0_mv = $&cm1_error_mv"
echo "cm2_error_c0_mv = $&cm2_error_mv"
destroy

* fine 8
alter vfine3 dc = $supply
foreach code 0 1 2 3 4 5 6 7 8 9 10
  * set the coarse code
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

  ac dec 50 3k 200meg
  let transfer = v(outp) - v(outn)
  wrdata steps_c{$code}.dat transfer
  destroy
end
echo "step sweeps done"
.endc

.end
