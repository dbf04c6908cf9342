* Bias and vcm block bench

* The cell netlists come from xschem with their .subckt and .ends lines
* uncommented, in /tmp/work_dacbias/netlist.
.include /tmp/work_dacbias/netlist/fine_dac.spice
.include /tmp/work_dacbias/netlist/bias.spice

.subckt fixture

* supply both cells and draw iref from them, ramped in the start-up run
vdut vdut 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdut iref 10u
xdac vdut 0 iref fine0 fine1 fine2 fine3 vtail vbn fine_dac
xbias vdut 0 vbn vtail vcm vbp bias

* drive the code pins through 1 kOhm, gain 0 or 1 sets each bit
efine0 fine0d 0 vdut 0 0
efine1 fine1d 0 vdut 0 0
efine2 fine2d 0 vdut 0 0
efine3 fine3d 0 vdut 0 0
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k

* load vtail with three OTA tails, drains at vdd - 0.25 V
vload vload 0 dc {vdd} pwl(0 0 10u {vdd})
vdrain drain 0 dc {vdd - 0.25} pwl(0 0 10u {vdd - 0.25})
xtail1 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xtail2 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xtail3 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
cwire vtail 0 50f

* add the fourth OTA at code 10 with its inputs and one output unit at vcm
xtail4 common vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xpair1 side1 vcm common vload sg13_lv_pmos w=16u l=1u ng=4
xpair2 side2 vcm common vload sg13_lv_pmos w=16u l=1u ng=4
xdiode1 side1 side1 0 0 sg13_lv_nmos w=10.5u l=1.1u ng=5
xdiode2 side2 side2 0 0 sg13_lv_nmos w=10.5u l=1.1u ng=5
eout out 0 vcm 0 1
xout out side1 0 0 sg13_lv_nmos w=10.5u l=1.1u ng=5

* load vcm with the CMFB sense gates and the upstream reference input
cvcm vcm 0 1p
xsense1 vload vcm vload vload sg13_lv_pmos w=8u l=1u ng=2
xsense2 vload vcm vload vload sg13_lv_pmos w=8u l=1u ng=2
xsense3 vload vcm vload vload sg13_lv_pmos w=8u l=1u ng=2
xsense4 vload vcm vload vload sg13_lv_pmos w=8u l=1u ng=2

* load vbp with one CMFB bias device per cell, drains at vdd - 0.3 V
vbpdrain bpdrain 0 dc {vdd - 0.3} pwl(0 0 10u {vdd - 0.3})
xcmfb1 bpdrain vbp vload vload sg13_lv_pmos w=4u l=2u ng=1
xcmfb2 bpdrain vbp vload vload sg13_lv_pmos w=4u l=2u ng=1
.ends

.control
* This file is also included by the per-corner decks below, so its control
* block must do nothing on those passes.
if $?corner_pass
else
set corner_pass
set num_threads=1

set corners = ( tt ss_cold ff_hot ss_hot ff_cold )
set processes = ( tt ss ff ss ff )
set supplies = ( 1.20 1.08 1.32 1.08 1.32 )
set temps = ( 27 -40 85 85 -40 )
set passives = ( typ wcs bcs wcs bcs )
let failures = 0
let vcm_dc = 0
let vbp_dc = 0
let vtail_dc = 0

let index = 1
while index <= 5
  set i = "$&index"
  set corner = $corners[$i]
  echo "corner $corner"

  * Each corner needs its own model library, so load it in a small deck
  * that includes this file and instantiates the fixture.
  set deck = bias_bench_{$corner}.cir
  echo "* bias at $corner" > $deck
  echo ".lib cornerMOSlv.lib mos_$processes[$i]" >> $deck
  echo ".lib cornerRES.lib res_$passives[$i]" >> $deck
  echo ".lib cornerCAP.lib cap_$passives[$i]" >> $deck
  echo ".param vdd = $supplies[$i]" >> $deck
  echo ".temp $temps[$i]" >> $deck
  echo ".option method=gear reltol=1e-4" >> $deck
  echo ".include $inputdir/bias_bench.sp" >> $deck
  echo "xbench fixture" >> $deck
  echo ".end" >> $deck
  source $deck

  foreach code 0 15
    let bit = $code / 15
    alter e.xbench.efine0 gain = bit
    alter e.xbench.efine1 gain = bit
    alter e.xbench.efine2 gain = bit
    alter e.xbench.efine3 gain = bit

    * measure the tail and output margins against the model's VDS,sat
    save all
    op
    let margin_tail = -1e9
    let margin_out = -1e9
    let vcm = v(xbench.vcm)
    let tail_vsd = v(xbench.vload) - v(xbench.common)
    let margin_tail = 1000 * (tail_vsd - @n.xbench.xtail4.nsg13_lv_pmos[vdss])
    let margin_out = 1000 * (vcm - @n.xbench.xout.nsg13_lv_nmos[vdss])
    let tail = 1e6 * @n.xbench.xtail4.nsg13_lv_pmos[ids]
    echo "vcm_v_{$corner}_f$code = $&vcm"
    echo "margin_tail_mv_{$corner}_f$code = $&margin_tail"
    echo "margin_out_mv_{$corner}_f$code = $&margin_out"
    echo "tail_ua_{$corner}_f$code = $&tail"
    if margin_tail < -1e6 | margin_out < -1e6
      echo "ERROR: margins at $corner fine $code could not be computed"
      let const.failures = const.failures + 1
    end
    if $code = 15
      let vbp_load = 1e6 * i(v.xbench.vbpdrain) / 2
      let supply_ua = -1e6 * i(v.xbench.vdut)
      echo "vbp_load_ua_$corner = $&vbp_load"
      echo "supply_ua_{$corner}_f15 = $&supply_ua"
    end
    let const.vcm_dc = v(xbench.vcm)
    let const.vbp_dc = v(xbench.vbp)
    let const.vtail_dc = v(xbench.vtail)
    destroy

    * ramp the supply over 10 us from 0 at tt and ss_cold
    if index < 3
      save xbench.vcm xbench.vbp xbench.vtail
      tran 20n 60u uic
      * settled once vcm, vbp and vtail together stay within 5 mV of their DC values
      let away = abs(v(xbench.vcm) - vcm_dc)
      let away = away + abs(v(xbench.vbp) - vbp_dc) + abs(v(xbench.vtail) - vtail_dc)
      let outside = away - 5m
      let settled_at = -1
      meas tran settled_at when outside=0 fall=last
      let final = outside[length(outside) - 1]
      if settled_at > 0 & final < 0
        let startup = 1e6 * settled_at
        echo "startup_us_{$corner}_f$code = $&startup"
      else
        echo "startup_us_{$corner}_f$code = failed"
        let const.failures = const.failures + 1
      end
      destroy
    end
  end
  remcirc
  let const.index = const.index + 1
end

echo "failures = $&failures"
if failures > 0
  echo "ERROR: $&failures measurements could not be made"
  quit 1
end
end
.endc

.end
