Mirror array alone: output current at the 11 coarse codes and the code-10 mirror pole, one mismatch sample a run

* supply
vdd vdd 0 {vdd}

* code pins from CMOS drivers through 1 kOhm, code 10 until the control block alters them
ven0 en0d 0 {vdd}
ven1 en1d 0 0
ven2 en2d 0 0
ven3 en3d 0 0
ven4 en4d 0 0
ven5 en5d 0 0
ren0 en0d en0 1k
ren1 en1d en1 1k
ren2 en2d en2 1k
ren3 en3d en3 1k
ren4 en4d en4 1k
ren5 en5d en5 1k

* the pair's drain current, about 28 uA a side at fine 8, into each diode; the ac current
* differential, as the pair's signal, so that the coupling between the two gate lines counts
id1 vdd d1 dc 28u ac 1
id2 vdd d2 dc 28u ac 1 180

* outputs held near 0.35 V, where the filter holds the sinks; feed cascodes on the
* PMOS mirror diodes and their gate on the pair's common source, limiters on the
* steering tails (levels of the filter at tt, code 10, fine 8)
voutp outp 0 0.35
voutn outn 0 0.35
vpm1 pm1 0 {vdd - 0.52}
vpm2 pm2 0 {vdd - 0.52}
vcas vcas 0 {vdd - 0.23}
vt1 t1 0 0.28
vt2 t2 0 0.28

xdut vdd 0 vcas en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array

.save v(vdd) i(voutp) i(voutn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enable patterns of coarse codes 0 to 10 (code 10 is the top cutoff, one unit)
compose en0v values 1 0 1 0 1 0 1 0 1 0 1
compose en1v values 1 0 1 0 1 0 1 0 1 1 0
compose en2v values 1 0 1 0 1 0 1 1 0 0 0
compose en3v values 1 0 1 0 1 1 0 0 0 0 0
compose en4v values 1 0 1 1 0 0 0 0 0 0 0
compose en5v values 1 1 0 0 0 0 0 0 0 0 0

op
let level = v(vdd)
set supply = $&level
destroy

* each code's operating point, as a one-point sweep of the output level so that the
* file has a scale; the post script checks that all 11 files are there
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
  dc voutp 0.35 0.35 0.1
  let ioutp = -i(voutp)
  let ioutn = -i(voutn)
  wrdata array_c{$code}.dat ioutp ioutn
  destroy
end

* code 10 is still set: differential output current over differential input current
* (side 1 sinks outn, side 2 outp)
ac dec 50 10k 10g
let transfer = (i(voutp) - i(voutn)) / 2
wrdata array_ac.dat transfer
destroy
echo "array runs done"
.endc

.end
