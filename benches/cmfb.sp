Neefil common-mode loops at v1 and v2, loop gain in the whole filter

.include netlist/ota.spice
.include netlist/neefil.spice

* whole filter with each cmfb sense broken at its gates
xdut vdd 0 inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm
+ v1p v1n vc1 vc1b vc2 vc2b s1p s1n s2p s2n neefil_core

* start the operating point with the filter nodes near vcm
.nodeset v(outp)=0.35 v(outn)=0.35 v(v1p)=0.35 v(v1n)=0.35

* loop breaks, closed at DC, each shorted while the other loop is measured
l1p v1p s1p 1g
l1n v1n s1n 1g
r1p v1p s1p 1e12
r1n v1n s1n 1e12
l2p outp s2p 1g
l2n outn s2n 1g
r2p outp s2p 1e12
r2n outn s2n 1e12
vtest1 t1 0 dc 0 ac 1
vtest2 t2 0 dc 0 ac 0
ct1p t1 s1p 1
ct1n t1 s1n 1
ct2p t2 s2p 1
ct2n t2 s2n 1

* supply, reference and code pins
.include benches/pins.spice

* next stage and upstream stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p
ecm srccm 0 vcm 0 1
rinp srccm inp 1k
rinn srccm inn 1k

.control
set num_threads=1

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
set worst = 180
set worst_all = 180

* both code ends, and the middle code and fine code, by every fine edge
foreach code 10 5 0
  foreach fine 15 8 0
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

    * the locked row takes code 10 at fine 15 and code 0 at fine 0
    set ends = 0
    if ($code eq 10) & ($fine eq 15)
      set ends = 1
    end
    if ($code eq 0) & ($fine eq 0)
      set ends = 1
    end

    * trim margin and common-mode error
    op
    let margins = vector(4)
    let margins[0] = min(v(vc1), $supply - v(vc1))
    let margins[1] = min(v(vc1b), $supply - v(vc1b))
    let margins[2] = min(v(vc2), $supply - v(vc2))
    let margins[3] = min(v(vc2b), $supply - v(vc2b))
    let vctl_margin_mv = 1000 * vecmin(margins)
    let cm1_mv = 1000 * ((v(v1p) + v(v1n)) / 2 - v(vcm))
    let cm2_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
    echo "vctl_margin_c{$code}_f{$fine}_mv = $&vctl_margin_mv"
    echo "cm1_error_c{$code}_f{$fine}_mv = $&cm1_mv"
    echo "cm2_error_c{$code}_f{$fine}_mv = $&cm2_mv"

    * loop at v1, v2 loop closed
    alter r1p resistance = 1e12
    alter r1n resistance = 1e12
    alter r2p resistance = 1e-3
    alter r2n resistance = 1e-3
    alter vtest1 acmag = 1
    alter vtest2 acmag = 0
    ac dec 20 10 1g
    let loop = -(v(v1p) + v(v1n)) / 2
    meas ac ugf when vdb(loop)=0 fall=1
    meas ac phase find vp(loop) at=ugf
    let pm = 180 + phase * 180 / 3.14159265
    let pm = pm - 360 * floor(pm / 360)
    echo "ugf_v1_c{$code}_f{$fine}_hz = $&ugf"
    echo "pm_v1_c{$code}_f{$fine}_deg = $&pm"
    if pm lt $worst_all
      set worst_all = $&pm
    end
    if (pm lt $worst) & ($ends eq 1)
      set worst = $&pm
    end

    * loop at v2, v1 loop closed
    alter r1p resistance = 1e-3
    alter r1n resistance = 1e-3
    alter r2p resistance = 1e12
    alter r2n resistance = 1e12
    alter vtest1 acmag = 0
    alter vtest2 acmag = 1
    ac dec 20 10 1g
    let loop = -(v(outp) + v(outn)) / 2
    meas ac ugf when vdb(loop)=0 fall=1
    meas ac phase find vp(loop) at=ugf
    let pm = 180 + phase * 180 / 3.14159265
    let pm = pm - 360 * floor(pm / 360)
    echo "ugf_v2_c{$code}_f{$fine}_hz = $&ugf"
    echo "pm_v2_c{$code}_f{$fine}_deg = $&pm"
    if pm lt $worst_all
      set worst_all = $&pm
    end
    if (pm lt $worst) & ($ends eq 1)
      set worst = $&pm
    end
  end
end
echo "pm_deg = $worst"
echo "pm_all_deg = $worst_all"
.endc

.end
