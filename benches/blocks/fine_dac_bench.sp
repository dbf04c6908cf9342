* Fine DAC block bench

* The cell netlist comes from xschem with its .subckt and .ends lines
* uncommented, in /tmp/work_dacbias/netlist.
.include /tmp/work_dacbias/netlist/fine_dac.spice

.subckt fixture

* supply the cell and draw iref from it
vdut vdut 0 {vdd}
iref vdut iref 10u
xdut vdut 0 iref fine0 fine1 fine2 fine3 vtail vbn fine_dac

* drive the code pins through 1 kOhm
vfine0 fine0d 0 0
vfine1 fine1d 0 0
vfine2 fine2d 0 0
vfine3 fine3d 0 0
rfine0 fine0d fine0 1k
rfine1 fine1d fine1 1k
rfine2 fine2d fine2 1k
rfine3 fine3d fine3 1k

* load vtail with four OTA tails, drains at vdd - 0.25 V
vload vload 0 {vdd}
vdrain drain 0 {vdd - 0.25}
xtail1 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xtail2 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xtail3 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
xtail4 drain vtail vload vload sg13_lv_pmos w=96u l=1u ng=16
cwire vtail 0 50f

* load vbn with the 15 unit gates of the bias cell
xbngates 0 vbn 0 0 sg13_lv_nmos w=4.5u l=10u ng=15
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
let unit_ua = 20 / 7

let index = 1
while index <= 5
  set i = "$&index"
  set corner = $corners[$i]
  set supply = $supplies[$i]
  echo "corner $corner"

  * Each corner needs its own model library, so load it in a small deck
  * that includes this file and instantiates the fixture.
  set deck = fine_dac_bench_{$corner}.cir
  echo "* fine_dac at $corner" > $deck
  echo ".lib cornerMOSlv.lib mos_$processes[$i]" >> $deck
  echo ".lib cornerRES.lib res_$passives[$i]" >> $deck
  echo ".lib cornerCAP.lib cap_$passives[$i]" >> $deck
  echo ".param vdd = $supply" >> $deck
  echo ".temp $temps[$i]" >> $deck
  echo ".option method=gear reltol=1e-4" >> $deck
  echo ".include $inputdir/fine_dac_bench.sp" >> $deck
  echo "xbench fixture" >> $deck
  echo ".end" >> $deck
  source $deck

  * compare the tail current with (6 + fine) x 2.857 uA
  if index = 1
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set codes = ( 0 15 )
  end
  let worst = 0
  foreach code $codes
    alter v.xbench.vfine0 dc = $supply * ($code % 2)
    alter v.xbench.vfine1 dc = $supply * (floor($code / 2) % 2)
    alter v.xbench.vfine2 dc = $supply * (floor($code / 4) % 2)
    alter v.xbench.vfine3 dc = $supply * (floor($code / 8) % 2)
    op
    let tail = 1e6 * i(v.xbench.vdrain) / 4
    let error = 100 * (tail / ((6 + $code) * unit_ua) - 1)
    if abs(error) > worst
      let const.worst = abs(error)
    end
    echo "tail_ua_{$corner}_f$code = $&tail"
    echo "tail_err_pct_{$corner}_f$code = $&error"
    if $code eq 15
      let supply_ua = -1e6 * i(v.xbench.vdut)
      echo "dac_supply_ua_{$corner}_f15 = $&supply_ua"
    end
    destroy
  end
  echo "tail_err_max_pct_$corner = $&worst"

  * step the code from 0 to 15 at 1 us and back at 4 us
  alter v.xbench.vfine0 dc = 0
  alter v.xbench.vfine1 dc = 0
  alter v.xbench.vfine2 dc = 0
  alter v.xbench.vfine3 dc = 0
  alter @v.xbench.vfine0[pulse] = [ 0 $supply 1u 1n 1n 3u 10u ]
  alter @v.xbench.vfine1[pulse] = [ 0 $supply 1u 1n 1n 3u 10u ]
  alter @v.xbench.vfine2[pulse] = [ 0 $supply 1u 1n 1n 3u 10u ]
  alter @v.xbench.vfine3[pulse] = [ 0 $supply 1u 1n 1n 3u 10u ]
  save i(v.xbench.vdrain) xbench.vtail
  tran 1n 7u
  let tail = i(v.xbench.vdrain) / 4
  meas tran high avg tail from=3.5u to=4u
  meas tran low avg tail from=6.5u to=7u

  * time the settling to 1 percent of the final tail current
  let outside_up = abs(tail - high) - 0.01 * high
  let outside_down = abs(tail - low) - 0.01 * low
  let up_at = -1
  let down_at = -1
  meas tran up_at when outside_up=0 fall=last from=1u to=4u
  meas tran down_at when outside_down=0 fall=last from=4u to=7u
  if up_at > 1u
    let settle_up = 1e9 * (up_at - 1u)
    echo "settle_up_ns_$corner = $&settle_up"
  else
    echo "settle_up_ns_$corner = failed"
    let const.failures = const.failures + 1
  end
  if down_at > 4u
    let settle_down = 1e9 * (down_at - 4u)
    echo "settle_down_ns_$corner = $&settle_down"
  else
    echo "settle_down_ns_$corner = failed"
    let const.failures = const.failures + 1
  end
  destroy all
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
