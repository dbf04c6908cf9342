Neefil passband gain at the band edges, one mismatch sample a run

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

op
let level = v(vdd)
set supply = $&level

* code 10, fine 15
alter vfine0 dc = $supply
alter vfine1 dc = $supply
alter vfine2 dc = $supply
alter vfine3 dc = $supply
ac dec 40 100k 100meg
let transfer = v(outp) - v(outn)
wrdata gain_c10_f15.dat transfer
destroy

* code 0, fine 0
alter vfine0 dc = 0
alter vfine1 dc = 0
alter vfine2 dc = 0
alter vfine3 dc = 0
alter ven1 dc = $supply
alter ven2 dc = $supply
alter ven3 dc = $supply
alter ven4 dc = $supply
alter ven5 dc = $supply
ac dec 40 1k 1meg
let transfer = v(outp) - v(outn)
wrdata gain_c0_f0.dat transfer
destroy
echo "gain sweeps done"
.endc

.end
