cmfb block bench in the prototype filter

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcmv=0.30
.param fine=15 b0=1 b1=0 b2=0 b3=0 b4=0 b5=0
.param mode=0 ramp=0 preset=0
.csparam mode={mode}

.include /tmp/briefs/ota_proto.spice
.include /tmp/briefs/filter_proto.spice
.include /tmp/work_cmfb/net/cmfb_cell.spice

.option method=gear reltol=1e-4

* Loop break around the cell. The cell netlist is renamed cmfb_cell so that
* this wrapper can take the name that filt_proto instantiates. By default the
* break is shorted and the 1 F injection capacitors are disconnected; the
* control block opens one node's break at a time.
.subckt cmfb vdd vss vbp vcm outp outn vctl vctlb
Lbp outp sp 1G
Lbn outn sn 1G
Rbp outp sp 1m
Rbn outn sn 1m
Cip inj sp 1a
Cin inj sn 1a
Vinj inj 0 dc 0 ac 0
xcell vdd vss vbp vcm sp sn vctl vctlb cmfb_cell
.ends

* supply
Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd})
Vss vss 0 0

* tail, cascode and cmfb bias stand-ins
XMtl vtail vtail vdd vdd sg13_lv_pmos w=96u l=1u ng=16
Itl vtail 0 dc {(6+fine)*2.857u} pwl(0 {(6+fine)*2.857u*(1-ramp)} 10u {(6+fine)*2.857u})
Vcas vcas 0 dc 0.65 pwl(0 {0.65*(1-ramp)} 10u 0.65)
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
Ibp vbp 0 dc 2u pwl(0 {2u*(1-ramp)} 10u 2u)

* common-mode reference and inputs
Vcm vcm 0 dc {vcmv} pwl(0 {vcmv*(1-ramp)} 10u {vcmv})
Eci vci 0 vcm 0 1
Vdp vci vip dc 0
Vdn vci vin dc 0
Rip vip inp 1k
Rin vin inn 1k

* coarse enables
Ee0 ed0 0 vdd 0 {b0}
Ee1 ed1 0 vdd 0 {b1}
Ee2 ed2 0 vdd 0 {b2}
Ee3 ed3 0 vdd 0 {b3}
Ee4 ed4 0 vdd 0 {b4}
Ee5 ed5 0 vdd 0 {b5}
Re0 ed0 en0 1k
Re1 ed1 en1 1k
Re2 ed2 en2 1k
Re3 ed3 en3 1k
Re4 ed4 en4 1k
Re5 ed5 en5 1k

xf vdd vss vtail vcas vcm vbp inp inn outp outn en0 en1 en2 en3 en4 en5 filt_proto

* output preset, used by the transient only
.ic v(xf.v1p)={preset} v(xf.v1n)={preset} v(outp)={preset} v(outn)={preset}

.control
set num_threads=1

if mode = 0
  save v(xf.v1p) v(xf.v1n) v(outp) v(outn) v(vcm) v(vdd) v(xf.vc1) v(xf.vc1b) v(xf.vc2) v(xf.vc2b) v(xf.xgm1.t1) v(xf.xgm2.t1)

* print the operating point
  op
  echo "progress: operating point"
  let cm_err_v1 = (v(xf.v1p)+v(xf.v1n))/2-v(vcm)
  let cm_err_v2 = (v(outp)+v(outn))/2-v(vcm)
  let vctl_v1 = v(xf.vc1)
  let vctlb_v1 = v(xf.vc1b)
  let vctl_v2 = v(xf.vc2)
  let vctlb_v2 = v(xf.vc2b)
  let supply = v(vdd)
  let t_margin_v1 = v(xf.xgm1.t1)-@n.xf.xgm1.xarr.xmlim1.nsg13_lv_nmos[vdss]
  let t_margin_v2 = v(xf.xgm2.t1)-@n.xf.xgm2.xarr.xmlim1.nsg13_lv_nmos[vdss]
  let cell_current = abs(@n.xf.xcm1.xcell.xmtp.nsg13_lv_pmos[ids])+abs(@n.xf.xcm1.xcell.xmtn.nsg13_lv_pmos[ids])
  print cm_err_v1 cm_err_v2 vctl_v1 vctlb_v1 vctl_v2 vctlb_v2 supply t_margin_v1 t_margin_v2 cell_current

* repeat with 50 mV differential at the input (100 mVpp at the output)
  alter vdp dc=-0.025
  alter vdn dc=0.025
  op
  let cm_err_v2_swing = (v(outp)+v(outn))/2-v(vcm)
  let diff_v2_swing = v(outp)-v(outn)
  print cm_err_v2_swing diff_v2_swing
  alter vdp dc=0
  alter vdn dc=0

* open the v1 break and inject on both sense gates
  alter @r.xf.xcm1.rbp[resistance]=1e12
  alter @r.xf.xcm1.rbn[resistance]=1e12
  alter @c.xf.xcm1.cip[capacitance]=1
  alter @c.xf.xcm1.cin[capacitance]=1
  alter @v.xf.xcm1.vinj[acmag]=1
  ac dec 40 1k 2G
  echo "progress: loop gain at v1"
  let loop_v1 = -(v(xf.v1p)+v(xf.v1n))/2
  let phase_v1 = 180+cph(loop_v1)*180/pi
  meas ac gain_v1 find vdb(loop_v1) at=1k
  meas ac ugf_v1 when vdb(loop_v1)=0 fall=1
  meas ac pm_v1 find phase_v1 when vdb(loop_v1)=0 fall=1
  alter @r.xf.xcm1.rbp[resistance]=1m
  alter @r.xf.xcm1.rbn[resistance]=1m
  alter @c.xf.xcm1.cip[capacitance]=1e-18
  alter @c.xf.xcm1.cin[capacitance]=1e-18
  alter @v.xf.xcm1.vinj[acmag]=0

* open the v2 break
  alter @r.xf.xcm2.rbp[resistance]=1e12
  alter @r.xf.xcm2.rbn[resistance]=1e12
  alter @c.xf.xcm2.cip[capacitance]=1
  alter @c.xf.xcm2.cin[capacitance]=1
  alter @v.xf.xcm2.vinj[acmag]=1
  ac dec 40 1k 2G
  echo "progress: loop gain at v2"
  let loop_v2 = -(v(outp)+v(outn))/2
  let phase_v2 = 180+cph(loop_v2)*180/pi
  meas ac gain_v2 find vdb(loop_v2) at=1k
  meas ac ugf_v2 when vdb(loop_v2)=0 fall=1
  meas ac pm_v2 find phase_v2 when vdb(loop_v2)=0 fall=1
else
  save v(xf.v1p) v(xf.v1n) v(outp) v(outn) v(vcm)

* Settling counts from t = 0 to the last sample that is more than 20 mV
* from vcm on either node, so a run that never settles reads 300 us.
  tran 20n 300u
  echo "progress: transient"
  let err_v1 = abs((v(xf.v1p)+v(xf.v1n))/2-v(vcm))
  let err_v2 = abs((v(outp)+v(outn))/2-v(vcm))
  let outside = (err_v1 gt 0.02) + (err_v2 gt 0.02)
  let settle = vecmax(time*(outside gt 0))
  let last = length(time)-1
  let end_err_v1 = err_v1[last]
  let end_err_v2 = err_v2[last]
  print settle end_err_v1 end_err_v2
end
.endc

.end
