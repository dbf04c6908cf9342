Neefil recovery from outputs preset at a rail, code 0 fine 0 and code 10 fine 15

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

vinp srcp srccm dc 0
vinn srcn srccm dc 0

* both filter nodes held at the preset rail for the operating point, then let go
.param rail=0
.ic v(outp)={rail*vdd} v(outn)={rail*vdd} v(xdut.v1p)={rail*vdd} v(xdut.v1n)={rail*vdd}

.save v(vdd) v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)
set supply = $&level

* code 10, fine 15, from vss then vdd; reset undoes every alter, so set the code after it
foreach rail 0 1
  alterparam rail = $rail
  reset
  alter vfine0 dc = $supply
  alter vfine1 dc = $supply
  alter vfine2 dc = $supply
  alter vfine3 dc = $supply
  tran 50n 300u 0 200n
  let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let reference = v(vcm)
  wrdata presets_c10_rail{$rail}.dat reference cm1 cm2
  destroy
end

* code 0, fine 0, from vss then vdd, over 1 ms
foreach rail 0 1
  alterparam rail = $rail
  reset
  alter ven1 dc = $supply
  alter ven2 dc = $supply
  alter ven3 dc = $supply
  alter ven4 dc = $supply
  alter ven5 dc = $supply
  tran 100n 1m 0 500n
  let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
  let cm2 = (v(outp) + v(outn)) / 2
  let reference = v(vcm)
  wrdata presets_c0_rail{$rail}.dat reference cm1 cm2
  destroy
end
echo "preset runs done"
.endc

.end
