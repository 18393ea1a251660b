* gmneg_rs: g_n R_S and eps of gmneg on cgmref's own I_B and vcm
*------------------------------------------------------------------------------
* gmneg_rs.sp  g_n R_S drift and eps at 18 dB, code 8
*------------------------------------------------------------------------------

*---- Supplies and bias -------------------------------------------------------
vdd   vdd  0  {vdd}
* the ota's ib input sits near vdd - 0.3 V
bio   io   0  v = v(vdd) - 0.3
xref  vdd 0 vcm io ib  cgmref

*---- Device under test -------------------------------------------------------
xdut  vdd 0 xp xn vcm ib g0 g1 g2 t0 t1 t2 t3  gmneg
* xp, xn held at a buffered copy of vcm: no DC current into cgmref's replica
evcm  vcmb 0   vcm 0 1
vxp   xp  vcmb dc 0  ac 0.5
vxn   xn  vcmb dc 0  ac 0.5 180
vg0   g0  0    {vdd}
vg1   g1  0    {vdd}
vg2   g2  0    {vdd}
vt0   t0  0    0
vt1   t1  0    0
vt2   t2  0    0
vt3   t3  0    {vdd}

*---- R_F: the rnet always-on feedback branch, rebuilt ------------------------
* 19 units W 0.69/L 86, tail L 37.83, native switch at the virtual-ground end
vfo   fo   vcmb dc 0  ac 0
xrf1  f1  fo  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf2  f2  f1  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf3  f3  f2  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf4  f4  f3  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf5  f5  f4  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf6  f6  f5  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf7  f7  f6  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf8  f8  f7  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf9  f9  f8  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf10 f10 f9  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf11 f11 f10 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf12 f12 f11 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf13 f13 f12 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf14 f14 f13 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf15 f15 f14 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf16 f16 f15 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf17 f17 f16 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf18 f18 f17 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrf19 f19 f18 0 sky130_fd_pr__res_high_po W=0.69 L=86
xrft  fm  f19 0 sky130_fd_pr__res_high_po W=0.69 L=37.83
xsw   fm  vdd fx 0 sky130_fd_pr__nfet_03v3_nvt W=1 L=0.6 nf=1 m=5
vfx   fx   vcmb dc 0

*---- R_S: cgmref's chain, rebuilt at the same potential ----------------------
* 10 units and a tail L 82.3, from vdd to a copy of cgmref's node b
vso   so   vdd  dc 0  ac 0
xrs1  s1  so  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs2  s2  s1  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs3  s3  s2  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs4  s4  s3  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs5  s5  s4  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs6  s6  s5  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs7  s7  s6  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs8  s8  s7  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs9  s9  s8  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrs10 s10 s9  0 sky130_fd_pr__res_high_po W=0.69 L=86
xrst  sx  s10 0 sky130_fd_pr__res_high_po W=0.69 L=82.3
esx   sx   0    xref.b 0 1

*---- Sweep handles: pair well bias and I_B -----------------------------------
* rwf is 1 TOhm until a sweep forces vwell through it
vwf   wf   0    dc 0
rwf   wf   xdut.vwell  1e12
iib   ib   0    dc 0

.control
save i(vxp) i(vfx) i(esx) v(vdd) v(vcm) v(xp) v(xdut.vwell) v(xdut.cs0) v(xdut.cs3) v(xdut.csr) v(xdut.vtail) v(xdut.vbl) v(xdut.satsense) v(xdut.rd) v(xdut.rpush) v(ib)
set tnow = $temp
op
let vnow = v(vdd)
set vnow = $&vnow

*---- Headroom and well bias at the point -------------------------------------
let ut4        = 4*1.380649e-23*($tnow + 273.15)/1.602177e-19*1e3
let pair_vsd   = (v(xdut.cs3) - v(xp))*1e3
let tail_vsd   = (v(vdd) - v(xdut.cs3))*1e3
let load_vds   = v(xp)*1e3
let rep_vsd    = (v(xdut.csr) - v(xdut.rd))*1e3
let rep_tail   = (v(vdd) - v(xdut.csr))*1e3
let sense_vsd  = (v(vdd) - v(xdut.satsense))*1e3
let dac_vsd    = (v(vdd) - v(xdut.vbl))*1e3
let push_vsd   = (v(vdd) - v(xdut.vtail))*1e3
let sink_vds   = v(xdut.vtail)*1e3
let mirror_vds = v(xdut.rpush)*1e3
let well_fwd   = (v(xdut.cs3) - v(xdut.vwell))*1e3
let others_min = load_vds
if rep_vsd < others_min
  let others_min = rep_vsd
end
if sense_vsd < others_min
  let others_min = sense_vsd
end
if dac_vsd < others_min
  let others_min = dac_vsd
end
if push_vsd < others_min
  let others_min = push_vsd
end
if sink_vds < others_min
  let others_min = sink_vds
end
if mirror_vds < others_min
  let others_min = mirror_vds
end
let others_margin = others_min - ut4
let clamp_fwd  = (v(vdd) - v(xdut.vwell))*1e3
let vw0        = v(xdut.vwell)
set vw0 = $&vw0
echo "four_ut_mv = $&ut4"
echo "pair_vsd_mv = $&pair_vsd"
echo "tail_vsd_mv = $&tail_vsd"
echo "load_vds_mv = $&load_vds"
echo "replica_vsd_mv = $&rep_vsd"
echo "replica_tail_vsd_mv = $&rep_tail"
echo "dac_vsd_mv = $&dac_vsd"
echo "sense_vsd_mv = $&sense_vsd"
echo "push_vsd_mv = $&push_vsd"
echo "sink_vds_mv = $&sink_vds"
echo "mirror_vds_mv = $&mirror_vds"
echo "others_margin_mv = $&others_margin"
echo "clamp_forward_mv = $&clamp_fwd"
echo "well_forward_mv = $&well_fwd"
let vtail_rail = v(xdut.vtail)*1e3
if (v(vdd) - v(xdut.vtail))*1e3 < vtail_rail
  let vtail_rail = (v(vdd) - v(xdut.vtail))*1e3
end
echo "vtail_rail_mv = $&vtail_rail"
* the well's rails: vdd above, and 0.3 V of forward bias on the pairs below
let vwell_rail = clamp_fwd
if (0.3 - (v(xdut.cs3) - v(xdut.vwell)))*1e3 < vwell_rail
  let vwell_rail = (0.3 - (v(xdut.cs3) - v(xdut.vwell)))*1e3
end
echo "vwell_rail_mv = $&vwell_rail"
let ut      = 1.380649e-23*($tnow + 273.15)/1.602177e-19
let ib_gm   = abs(@m.xref.xmn6.msky130_fd_pr__nfet_01v8_lvt[id])
let i_unit  = abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])/4
let ib_na   = ib_gm*1e9
let iu_na   = i_unit*1e9
let iu_ratio = i_unit/ib_gm
echo "ib_na = $&ib_na"
echo "unit_current_na = $&iu_na"
echo "unit_over_ib = $&iu_ratio"
set iunit = $&i_unit
set ibgm = $&ib_gm
set utv = $&ut

*---- g_n, R_S and R_F at the point -------------------------------------------
ac lin 1 1k 1k
let gn = real(i(vxp))/0.5
set gn = $&gn
alter vxp acmag = 0
alter vxn acmag = 0
alter vfo acmag = 1
alter vso acmag = 1
ac lin 1 1k 1k
let rf = 1/real(i(vfx))
let rs = 1/real(i(esx))
set rf = $&rf
set rs = $&rs
let gn_rs   = $gn*$rs
let eps_pct = 100*(1 - $gn*$rf/9)
let gn_us   = $gn*1e6
let rs_k    = $rs/1e3
let rf_k    = $rf/1e3
echo "gn_18db_us = $&gn_us"
echo "r_s_kohm = $&rs_k"
echo "r_f_kohm = $&rf_k"
echo "gn_rs = $&gn_rs"
echo "eps_pct = $&eps_pct"
let ref_n_lnk = $ibgm*$rs/$utv
let pair_gm_ut = $gn*$utv/(9*$iunit)
echo "ib_rs_over_ut = $&ref_n_lnk"
echo "gn_ut_over_i = $&pair_gm_ut"
set gnrs = $&gn_rs

*---- Pair well bias swept +-150 mV about its own value -----------------------
alter vfo acmag = 0
alter vso acmag = 0
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter rwf = 1m
let vwlo = $vw0 - 0.15
alter vwf dc = $&vwlo
ac lin 1 1k 1k
let gnwlo = real(i(vxp))/0.5
set gnwlo = $&gnwlo
let vwhi = $vw0 + 0.15
alter vwf dc = $&vwhi
ac lin 1 1k 1k
let gnwhi = real(i(vxp))/0.5
set gnwhi = $&gnwhi
alter rwf = 1e12
alter vwf dc = 0
let well_lo = 100*($gnwlo/$gn - 1)
let well_hi = 100*($gnwhi/$gn - 1)
echo "gn_rs_well_fwd150_pct = $&well_lo"
echo "gn_rs_well_rev150_pct = $&well_hi"

*---- I_B swept +-40 %, R_S held ----------------------------------------------
* iib adds to the current cgmref sinks from ib; the figures compare g_n with
* the current MB carries, so g_n/I_B is what moves (R_S held)
let ibsweep = 0.4*$ibgm
alter iib dc = $&ibsweep
ac lin 1 1k 1k
let gnibhi = real(i(vxp))/0.5
let ibhi = abs(@m.xdut.xmb.msky130_fd_pr__pfet_01v8_lvt[id])
set gnibhi = $&gnibhi
set ibhi = $&ibhi
let ibsweep = -0.4*$ibgm
alter iib dc = $&ibsweep
ac lin 1 1k 1k
let gniblo = real(i(vxp))/0.5
let iblo = abs(@m.xdut.xmb.msky130_fd_pr__pfet_01v8_lvt[id])
set gniblo = $&gniblo
set iblo = $&iblo
alter iib dc = 0
ac lin 1 1k 1k
let ibmid = abs(@m.xdut.xmb.msky130_fd_pr__pfet_01v8_lvt[id])
set ibmid = $&ibmid
let ib_hi_pct = 100*($ibhi/$ibmid - 1)
let ib_lo_pct = 100*($iblo/$ibmid - 1)
let gn_ib_hi = 100*(($gnibhi/$ibhi)/($gn/$ibmid) - 1)
let gn_ib_lo = 100*(($gniblo/$iblo)/($gn/$ibmid) - 1)
let gn_raw_hi = 100*($gnibhi/$gn - 1)
let gn_raw_lo = 100*($gniblo/$gn - 1)
echo "ib_sweep_hi_pct = $&ib_hi_pct"
echo "ib_sweep_lo_pct = $&ib_lo_pct"
echo "gn_over_ib_hi_pct = $&gn_ib_hi"
echo "gn_over_ib_lo_pct = $&gn_ib_lo"
echo "gn_rs_ib_hi_pct = $&gn_raw_hi"
echo "gn_rs_ib_lo_pct = $&gn_raw_lo"

*---- The same at 27 C, 0.6 V: drift of g_n R_S -------------------------------
set temp = 27
alter vdd dc = 0.6
alter vg0 dc = 0.6
alter vg1 dc = 0.6
alter vg2 dc = 0.6
alter vt3 dc = 0.6
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vfo acmag = 0
alter vso acmag = 0
ac lin 1 1k 1k
let gn0 = real(i(vxp))/0.5
set gn0 = $&gn0
alter vxp acmag = 0
alter vxn acmag = 0
alter vso acmag = 1
ac lin 1 1k 1k
let rs0 = 1/real(i(esx))
let drift = 100*($gnrs/($gn0*rs0) - 1)
echo "gn_rs_drift_pct = $&drift"
.endc
.end
