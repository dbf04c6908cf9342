Neefil OTA block bench at every fine code

* The filter's ota (a) and its input ota_input (b), each with its own DAC, bias and
* common-mode loop. Each loop senses its outputs through 1 MOhm into 1 uF, so it sets the
* operating point and is open at every AC frequency; the fit takes the 1 MOhm off the
* output admittance. The resistor is kept low because the loop's start-up charger
* drives the sense pins: through 1 GOhm its leakage at ff_hot lifted the sensed level
* and held the outputs 330 mV under vcm.
.include $ROOT/netlist/ota.spice
.include $ROOT/netlist/neefil.spice
.include $ROOT/benches/pins.spice

* ota
xdaca vdd 0 iref fine0 fine1 fine2 fine3 vtaila vbna fine_dac
xbiasa vdd 0 vbna vcma vbpa bias
xduta vdd 0 vtaila inpa inna outpa outna vca vcba en0 en1 en2 en3 en4 en5 ota
xcma vdd 0 vbpa vcma spa sna vca vcba cmfb
rspa outpa spa 1meg
rsna outna sna 1meg
cspa spa sxpa 1u
csna sna sxna 1u
vsxpa sxpa 0 dc 0 ac 0
vsxna sxna 0 dc 0 ac 0 180

* ota_input
irefb vdd irefb 10u
xdacb vdd 0 irefb fine0 fine1 fine2 fine3 vtailb vbnb fine_dac
xbiasb vdd 0 vbnb vcmb vbpb bias
xdutb vdd 0 vtailb inpb innb outpb outnb vcb vcbb en0 en1 en2 en3 en4 en5 ota_input
xcmb vdd 0 vbpb vcmb spb snb vcb vcbb cmfb
rspb outpb spb 1meg
rsnb outnb snb 1meg
cspb spb 0 1u
csnb snb 0 1u

* inputs at vcm through 1 kOhm on each side
ecma srccma 0 vcma 0 1
vinpa srcpa srccma dc 0 ac 0.5 sin(0 0 100k)
vinna srcna srccma dc 0 ac 0.5 180 sin(0 0 100k 0 0 180)
rinpa srcpa inpa 1k
rinna srcna inna 1k
ecmb srccmb 0 vcmb 0 1
vinpb srcpb srccmb dc 0 ac 0.5 sin(0 0 100k)
vinnb srcnb srccmb dc 0 ac 0.5 180 sin(0 0 100k 0 0 180)
rinpb srcpb inpb 1k
rinnb srcnb innb 1k

* outputs held at their operating point by 1 uF, through probes that drive them in AC
vmpa outpa mpa dc 0 ac 0
vmna outna mna dc 0 ac 0 180
cmpa mpa 0 1u
cmna mna 0 1u
vmpb outpb mpb dc 0 ac 0
vmnb outnb mnb dc 0 ac 0 180
cmpb mpb 0 1u
cmnb mnb 0 1u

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

* transconductance and admittances at fine 0 and 15 at every coarse code
foreach fine 0 15
  let high = $supply * ($fine gt 0)
  alter vfine0 dc = high
  alter vfine1 dc = high
  alter vfine2 dc = high
  alter vfine3 dc = high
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
    let start = nominal / 30
    let stop = nominal * 4

    * inputs driven, outputs shorted
    ac dec 10 $&start $&stop
    let gma = -i(vmpa) / (v(inpa) - v(inna))
    let gmb = -i(vmpb) / (v(inpb) - v(innb))
    let yina = -i(vinpa) / v(inpa)
    let yinb = -i(vinpb) / v(inpb)
    wrdata gm_c{$code}_f{$fine}.dat gma gmb yina yinb
    destroy

    * outputs driven, inputs at rest
    alter vinpa acmag = 0
    alter vinna acmag = 0
    alter vinpb acmag = 0
    alter vinnb acmag = 0
    alter vmpa acmag = 0.5
    alter vmna acmag = 0.5
    alter vmpb acmag = 0.5
    alter vmnb acmag = 0.5
    ac dec 10 $&start $&stop
    let youta = -i(vmpa) / v(outpa)
    let youtb = -i(vmpb) / v(outpb)
    wrdata yout_c{$code}_f{$fine}.dat youta youtb
    destroy
    alter vinpa acmag = 0.5
    alter vinna acmag = 0.5
    alter vinpb acmag = 0.5
    alter vinnb acmag = 0.5
    alter vmpa acmag = 0
    alter vmna acmag = 0
    alter vmpb acmag = 0
    alter vmnb acmag = 0
  end
end

* transconductance at every fine code, code 10, from a thirtieth to four times the cutoff
alter ven0 dc = $supply
alter ven1 dc = 0
alter ven2 dc = 0
alter ven3 dc = 0
alter ven4 dc = 0
alter ven5 dc = 0
let start = 11e6 / 30
let stop = 11e6 * 4
foreach fine 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  ac dec 10 $&start $&stop
  let gma = -i(vmpa) / (v(inpa) - v(inna))
  let gmb = -i(vmpb) / (v(inpb) - v(innb))
  wrdata gm_f{$fine}.dat gma gmb
  destroy
end

* third-order coefficient at fine 0 and 15, coarse code 10: 100 mV peak differential
* at 100 kHz, 2 periods, the last analysed
alter @vinpa[sin] = [ 0 0.05 100k ]
alter @vinna[sin] = [ 0 0.05 100k 0 0 180 ]
alter @vinpb[sin] = [ 0 0.05 100k ]
alter @vinnb[sin] = [ 0 0.05 100k 0 0 180 ]
foreach fine 0 15
  let high = $supply * ($fine gt 0)
  alter vfine0 dc = high
  alter vfine1 dc = high
  alter vfine2 dc = high
  alter vfine3 dc = high
  tran 156.25n 20u 10u 156.25n
  linearize
  let vda = v(inpa) - v(inna)
  let ioa = (i(vmpa) - i(vmna)) / 2
  let vdb = v(inpb) - v(innb)
  let iob = (i(vmpb) - i(vmnb)) / 2
  wrdata a3_f{$fine}.dat vda ioa vdb iob
  destroy
end
echo "fine bench done"
.endc

.end
