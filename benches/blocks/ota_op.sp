* ota block bench: settled operating point from a supply ramp, then a kick (latch check)
* Outputs loaded as in the amplifier: R_F = 800 kOhm to vcm and the 2 pF ADC load per side.
* cgmref is modelled by an ideal 100 nA sink on ib; vcm by an ideal source at the corner's value.
.param vcmv = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn outp outn vcm ib ota
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcm 0 {vcmv}
iib ib 0 100n
* inputs at vcm (the transconductor's replica holds the virtual grounds there)
vxp xp 0 {vcmv}
vxn xn 0 {vcmv}
rlp outp vcm 800k
rln outn vcm 800k
clp outp 0 2p
cln outn 0 2p
* kick at 120 us: 1 uA for 1 us into outp and out of outn plus 1 uA common mode into both
ikp 0 outp pwl(0 0 120u 0 120.01u 2u 121u 2u 121.01u 0)
ikn 0 outn pwl(0 0 120u 0 120.01u 0 121u 0 121.01u 0)
.control
save v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd) v(vdd) v(vcm)
tran 20n 200u 0 200n
meas tran ivdd avg i(vdd) from=100u to=110u
meas tran vop1 avg v(outp) from=105u to=110u
meas tran von1 avg v(outn) from=105u to=110u
meas tran vbn1 avg v(xdut.vbn) from=105u to=110u
meas tran vbp1 avg v(xdut.vbp) from=105u to=110u
meas tran vcm1 avg v(vcm) from=105u to=110u
meas tran vdd1 avg v(vdd) from=105u to=110u
meas tran vop2 avg v(outp) from=195u to=200u
meas tran von2 avg v(outn) from=195u to=200u
meas tran vbnmax max v(xdut.vbn) from=0 to=200u
let i_total_ua = -ivdd*1e6
let vocm_err_mv = ((vop1+von1)/2 - vcm1)*1e3
let vod_mv = (vop1-von1)*1e3
let fbb_n_mv = vbn1*1e3
let fbb_p_mv = (vdd1 - vbp1)*1e3
let fbb_n_peak_mv = vbnmax*1e3
let kick_shift_mv = abs((vop2+von2)/2 - (vop1+von1)/2)*1e3 + abs((vop2-von2) - (vop1-von1))*1e3
echo "i_total_ua = $&i_total_ua"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vod_mv = $&vod_mv"
echo "fbb_n_mv = $&fbb_n_mv"
echo "fbb_p_mv = $&fbb_p_mv"
echo "fbb_n_peak_mv = $&fbb_n_peak_mv"
echo "kick_shift_mv = $&kick_shift_mv"
.endc
.end
