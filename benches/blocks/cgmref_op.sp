* cgmref operating point: output currents, vcm, supply current (outputs included), R_S (poly + replica switch),
* gm*R_S of the unit device (ln K = 1.386 in weak inversion), headroom; I_B at 0 and 70 C at 0.6 V
* The ota's and gmneg's PMOS diode ports sit near vdd - 0.3 V: modelled by sources there.
vdd vdd 0 {vdd}
vio io 0 {vdd-0.3}
vig ig 0 {vdd-0.3}
xdut vdd 0 vcm io ig cgmref
.control
save v(vdd) v(vcm) i(vdd) i(vio) i(vig) v(xdut.a) v(xdut.b) v(xdut.c) @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let ib_ota_na = -i(vio)*1e9
let ib_gm_na = -i(vig)*1e9
let vcm_mv = v(vcm)*1e3
let i_total_ua = (-i(vdd) - i(vio) - i(vig))*1e6
let imp1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let r_s_kohm = (v(xdut.b) - v(xdut.a))/imp1/1e3
let gm_rs = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]*r_s_kohm*1e3
* headroom: MP1's V_SD equals MPK's V_SG (it must stay above ~4 U_T); MN4 sinks at V_DS = v(a)
let mp1_vsd_mv = (v(vdd) - v(xdut.b))*1e3
let mn4_vds_mv = v(xdut.a)*1e3
let mpk_vsd_mv = (v(vdd) - v(xdut.c))*1e3
echo "ib_ota_na = $&ib_ota_na"
echo "ib_gm_na = $&ib_gm_na"
echo "vcm_mv = $&vcm_mv"
echo "i_total_ua = $&i_total_ua"
echo "r_s_kohm = $&r_s_kohm"
echo "gm_rs_unit = $&gm_rs"
echo "mp1_vsd_mv = $&mp1_vsd_mv"
echo "mn4_vds_mv = $&mn4_vds_mv"
echo "mpk_vsd_mv = $&mpk_vsd_mv"
* the constant-gm current against temperature at vdd 0.6 V (corner's process)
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
