Neefil common-mode loops at v1 and v2, loop gain in the whole filter

.include netlist/ota.spice
.include netlist/neefil.spice

* whole filter with each cmfb sense broken at its gates
xdut vdd 0 inp inn outp outn iref fine0 fine1 fine2 fine3 en0 en1 en2 en3 en4 en5 vcm
+ v1p v1n vc1 vc1b vc2 vc2b s1p s1n s2p s2n neefil_core

* start the operating point with the filter nodes near vcm
.nodeset v(outp)=0.35 v(outn)=0.35 v(v1p)=0.35 v(v1n)=0.35

* loop breaks: a common-mode source in series with each sense, so every loop stays
* closed at DC and the operating point is the filter's own. The sense inputs are
* gates, so the ratio of the node to the sense voltage is the loop gain.
vi1p s1p v1p dc 0 ac 0
vi1n s1n v1n dc 0 ac 0
vi2p s2p outp dc 0 ac 0
vi2n s2n outn dc 0 ac 0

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
    alter vi1p acmag = 1
    alter vi1n acmag = 1
    alter vi2p acmag = 0
    alter vi2n acmag = 0
    ac dec 20 10 1g
    let loop = -(v(v1p) + v(v1n)) / (v(s1p) + v(s1n))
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
    alter vi1p acmag = 0
    alter vi1n acmag = 0
    alter vi2p acmag = 1
    alter vi2n acmag = 1
    ac dec 20 10 1g
    let loop = -(v(outp) + v(outn)) / (v(s2p) + v(s2n))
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
