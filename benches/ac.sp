Neefil AC response at every coarse code, fine 0 and 15

.include netlist/ota.spice
.include netlist/neefil.spice
.include benches/fixture.spice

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

* every coarse code at fine 0 and 15; the inner fine codes, where the plate
* resistors switch, at the top code only
foreach fine 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * set the fine code, bit by bit
  let bits = $fine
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
  foreach code 0 1 2 3 4 5 6 7 8 9 10
    * a positive test: continue inside an if skips the rest of the outer loop in ngspice
    if ($fine eq 0) | ($fine eq 15) | ($code eq 10)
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

      * sweep 50 points a decade for the cutoff interpolation
      ac dec 50 3k 200meg
      let transfer = v(outp) - v(outn)
      wrdata ac_c{$code}_f{$fine}.dat transfer
      destroy
    end
  end
end

* code 0, fine 0 again with nothing on the outputs, where the bottom cutoff sits highest
alter vfine0 dc = 0
alter vfine1 dc = 0
alter vfine2 dc = 0
alter vfine3 dc = 0
alter ven0 dc = $supply
alter ven1 dc = $supply
alter ven2 dc = $supply
alter ven3 dc = $supply
alter ven4 dc = $supply
alter ven5 dc = $supply
alter cloadp 0
alter cloadn 0
ac dec 50 3k 200meg
let transfer = v(outp) - v(outn)
wrdata ac_c0_f0_unloaded.dat transfer
destroy
echo "ac sweeps done"
.endc

.end
