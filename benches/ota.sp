Neefil OTA with its common-mode loop and filter load, code 10 and 8

.include netlist/ota.spice
.include netlist/neefil.spice

* one OTA on the v1 load, with probes on the pair drains
xdac vdd 0 iref fine0 fine1 fine2 fine3 vtail vbn fine_dac
xbias vdd 0 vbn vcm vbp bias
xcore vdd 0 vtail inp inn d1p d2p pm1 pm2 outp outn t1 t2 vctl vctlb cs ota_core
vd1 d1p d1 0
vd2 d2p d2 0
xarray vdd 0 cs en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2 mirror_array
xcmfb vdd 0 vbp vcm outp outn vctl vctlb cmfb

* filter plates of C1 on their triode returns
xzero vdd 0 vtail vz zero_bias
xcp outp 0 vz plate_c1
xcn outn 0 vz plate_c1
* AC current probes, open at DC
vmp outp mp dc 0 ac 0
vmn outn mn dc 0 ac 0 180
cmp mp 0 1u
cmn mn 0 1u

* supply, reference and code pins
.include benches/pins.spice

* input from vcm through 1 kOhm on each side
ecm srccm 0 vcm 0 1
vinp srcp srccm dc 0 ac 0.5
vinn srcn srccm dc 0 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

.control
set num_threads=1

op
let level = v(vdd)
set supply = $&level

* gm, tail current and pair gm at fine 0 then 15
foreach fine 0 15
  let high = $supply * ($fine gt 0)
  alter vfine0 dc = high
  alter vfine1 dc = high
  alter vfine2 dc = high
  alter vfine3 dc = high
  op
  let itail = i(vd1) + i(vd2)
  set tail$fine = $&itail
  ac lin 1 10k 10k
  let gm = abs(i(vmp))
  let gmpair = abs(i(vd1) - i(vd2))
  set gm$fine = $&gm
  set pair$fine = $&gmpair
  destroy
end
let fine_span = $gm15 / $gm0
let gm_f0_us = 1e6 * $gm0
let gm_f15_us = 1e6 * $gm15
let it_gm_f0_mv = 1000 * $tail0 / $pair0
let it_gm_f15_mv = 1000 * $tail15 / $pair15
echo "fine_span = $&fine_span"
echo "gm_f0_us = $&gm_f0_us"
echo "gm_f15_us = $&gm_f15_us"
echo "it_gm_f0_mv = $&it_gm_f0_mv"
echo "it_gm_f15_mv = $&it_gm_f15_mv"

* DC gain at fine 15 from the output conductance
alter vinp acmag = 0
alter vinn acmag = 0
alter vmp acmag = 0.5
alter vmn acmag = 0.5
ac lin 1 10k 10k
let gout = abs(i(vmp))
let gain_c10_db = 20 * log10($gm15 / gout)
echo "gain_c10_db = $&gain_c10_db"
destroy

* excess phase of gm at the nominal cutoff of codes 10 and 8
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vmp acmag = 0
alter vmn acmag = 0
let fc10 = $gm15 / (2 * 3.14159265 * 1.41421356 * 2.5e-12)
set fc10 = $&fc10
ac lin 1 $fc10 $fc10
let phase_c10_deg = 180 - abs(ph(i(vmp))) * 180 / 3.14159265
echo "phase_c10_deg = $&phase_c10_deg"
destroy
alter ven1 dc = $supply
let fc8 = $fc10 / 2.618
set fc8 = $&fc8
ac lin 1 $fc8 $fc8
let phase_c8_deg = 180 - abs(ph(i(vmp))) * 180 / 3.14159265
echo "phase_c8_deg = $&phase_c8_deg"
.endc

.end
