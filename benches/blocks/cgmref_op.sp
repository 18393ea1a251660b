* cgmref_op: I_B, vcm, supply current, gm*R_S and headroom of cgmref
*------------------------------------------------------------------------------
* cgmref_op.sp  Constant-gm reference operating point
*------------------------------------------------------------------------------

*---- Supplies and loads ------------------------------------------------------
* Sources model the ota's and gmneg's PMOS diode inputs near vdd - 0.3 V.
vdd   vdd  0  {vdd}
vio   io   0  {vdd-0.3}
vig   ig   0  {vdd-0.3}

*---- Device under test -------------------------------------------------------
xdut  vdd 0 vcm io ig  cgmref

.control
save v(vdd) v(io) v(vcm) i(vdd) i(vio) i(vig) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.kdrain) v(xdut.s)
set tnow = $temp

*---- Corner point ------------------------------------------------------------
op
let ib_ota_na  = -i(vio)*1e9
let ib_gm_na   = -i(vig)*1e9
let vcm_mv     = v(vcm)*1e3
let i_total_ua = (-i(vdd) - i(vio) - i(vig))*1e6
* The gm device is two instances, MP1 and MP1B.
let i1         = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmp1b.msky130_fd_pr__pfet_01v8_lvt[id])
let r_s_kohm   = (v(vdd) - v(xdut.b))/i1/1e3
let gm1        = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xmp1b.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_rs      = gm1*r_s_kohm*1e3
let density    = i1*1e9/300
echo "ib_ota_na = $&ib_ota_na"
echo "ib_gm_na = $&ib_gm_na"
echo "vcm_mv = $&vcm_mv"
echo "i_total_ua = $&i_total_ua"
echo "r_s_kohm = $&r_s_kohm"
echo "gm_rs_unit = $&gm_rs"
echo "mp1_na_per_square = $&density"

*---- Headroom against 4 U_T --------------------------------------------------
* MP0 and MN3 are diodes (V_DS = V_GS).
let ut4 = 4*1.380649e-23*($tnow + 273.15)/1.602177e-19*1e3
let mp1_vsd  = (v(vdd) - v(xdut.c))*1e3
let mpk_vsd  = (v(xdut.b) - v(xdut.kdrain))*1e3
let mn3_vds  = v(xdut.c)*1e3
let mn4_vds  = v(xdut.kdrain)*1e3
let mnx_vds  = v(xdut.a)*1e3
let out_vds  = v(io)*1e3
let vds_min  = mpk_vsd
if mp1_vsd < vds_min
  let vds_min = mp1_vsd
end
if mn4_vds < vds_min
  let vds_min = mn4_vds
end
if mnx_vds < vds_min
  let vds_min = mnx_vds
end
let vds_margin = vds_min - ut4
let start_s  = v(xdut.s)*1e3
echo "four_ut_mv = $&ut4"
echo "mp1_vsd_mv = $&mp1_vsd"
echo "mpk_vsd_mv = $&mpk_vsd"
echo "mn3_vds_mv = $&mn3_vds"
echo "mn4_vds_mv = $&mn4_vds"
echo "mnx_vds_mv = $&mnx_vds"
echo "out_vds_mv = $&out_vds"
echo "vds_margin_mv = $&vds_margin"
echo "startup_node_mv = $&start_s"

*---- Supply sensitivity at the corner temperature ----------------------------
alter vdd dc = 0.55
alter vio dc = 0.25
alter vig dc = 0.25
op
let ibn = -i(vio)*1e9
set ib055 = $&ibn
alter vdd dc = 0.6
alter vio dc = 0.3
alter vig dc = 0.3
op
let ibn = -i(vio)*1e9
set ib060 = $&ibn
alter vdd dc = 0.65
alter vio dc = 0.35
alter vig dc = 0.35
op
let ibn = -i(vio)*1e9
set ib065 = $&ibn
let ib055 = $ib055
let ib060 = $ib060
let ib065 = $ib065
let lo = 100*(ib055/ib060 - 1)
let hi = 100*(ib065/ib060 - 1)
let sens = abs(lo)
if abs(hi) > sens
  let sens = abs(hi)
end
echo "ib_055_pct = $&lo"
echo "ib_065_pct = $&hi"
echo "ib_supply_pct = $&sens"

*---- I_B against temperature at 0.6 V ----------------------------------------
alter vdd dc = 0.6
alter vio dc = 0.3
alter vig dc = 0.3
set temp = 0
op
let ib0 = -i(vio)*1e9
echo "ib_ota_0c_na = $&ib0"
set temp = 70
op
let ib70 = -i(vio)*1e9
echo "ib_ota_70c_na = $&ib70"
.endc
.end
