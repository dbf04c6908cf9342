Neefil trim range at code 0, fine 0

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

vinp srcp srccm dc 0
vinn srcn srccm dc 0

.save v(vdd) v(vcm) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.vc1) v(xdut.vc1b) v(xdut.vc2) v(xdut.vc2b)

.control
set num_threads=1
op
let level = v(vdd)
set supply = $&level

* code 0, fine 0
alter ven1 dc = $supply
alter ven2 dc = $supply
alter ven3 dc = $supply
alter ven4 dc = $supply
alter ven5 dc = $supply
op

* distance of the trim lines from the rails
let margins = vector(4)
let margins[0] = min(v(xdut.vc1), $supply - v(xdut.vc1))
let margins[1] = min(v(xdut.vc1b), $supply - v(xdut.vc1b))
let margins[2] = min(v(xdut.vc2), $supply - v(xdut.vc2))
let margins[3] = min(v(xdut.vc2b), $supply - v(xdut.vc2b))
let vctl_margin_mv = 1000 * vecmin(margins)

* common-mode error of both nodes
let errors = vector(2)
let errors[0] = abs((v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm))
let errors[1] = abs((v(outp) + v(outn)) / 2 - v(vcm))
let cm_error_mv = 1000 * vecmax(errors)
let steer1_mv = 1000 * (v(xdut.vc1) - v(xdut.vc1b))
let steer2_mv = 1000 * (v(xdut.vc2) - v(xdut.vc2b))
echo "vctl_margin_mv = $&vctl_margin_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "steer1_mv = $&steer1_mv"
echo "steer2_mv = $&steer2_mv"
.endc

.end
