* ota_op: settled operating point of the OTA from a supply ramp
*------------------------------------------------------------------------------
* ota_op.sp  OTA operating point, body bias and headroom
*------------------------------------------------------------------------------

*---- Supplies and bias -------------------------------------------------------
vdd    vdd   0     pwl(0 0 10u {vdd})
bib    ib    0     i=100n*(temper+273.15)/300
btemp  ut4   0     v=4*8.617333e-5*(temper+273.15)

*---- Common-mode reference ---------------------------------------------------
* cgmref's replica inverter, diode-connected, bulks at the rails: vcm.
xrn    vcm   vcm   0     0     sky130_fd_pr__nfet_01v8_lvt  L=1 W=320  nf=16
+ ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
xrp    vcm   vcm   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  L=2 W=304  nf=16
+ ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
evcm   vcmb  0     vcm   0     1

*---- Device under test -------------------------------------------------------
xdut   vdd 0 xp xn outp outn vcm ib  ota

*---- Inputs and loads --------------------------------------------------------
vxp    xp    vcmb  0
vxn    xn    vcmb  0
rlp    outp  vcmb  800k
rln    outn  vcmb  800k
clp    outp  0     2p
cln    outn  0     2p
* kick at 150 us: 2 uA for 1 us into outp
ikp    0     outp  pwl(0 0 150u 0 150.01u 2u 151u 2u 151.01u 0)

.control
save v(ib) v(outn) v(outp) v(ut4) v(vcm) v(vdd) v(xdut.eb) v(xdut.nd) v(xdut.vbn) v(xdut.vbp) v(xdut.ve) v(xdut.vf) v(xdut.vh) v(xdut.vhr) v(xdut.vsn) v(xdut.vsp) i(vdd)
tran 0.2u 200u 0 0.2u

*---- Settled values ----------------------------------------------------------
meas tran n0 avg v(ib) from=140u to=150u
meas tran n1 avg v(outn) from=140u to=150u
meas tran n2 avg v(outp) from=140u to=150u
meas tran n3 avg v(ut4) from=140u to=150u
meas tran n4 avg v(vcm) from=140u to=150u
meas tran n5 avg v(vdd) from=140u to=150u
meas tran n6 avg v(xdut.eb) from=140u to=150u
meas tran n7 avg v(xdut.nd) from=140u to=150u
meas tran n8 avg v(xdut.vbn) from=140u to=150u
meas tran n9 avg v(xdut.vbp) from=140u to=150u
meas tran n10 avg v(xdut.ve) from=140u to=150u
meas tran n11 avg v(xdut.vf) from=140u to=150u
meas tran n12 avg v(xdut.vh) from=140u to=150u
meas tran n13 avg v(xdut.vhr) from=140u to=150u
meas tran n14 avg v(xdut.vsn) from=140u to=150u
meas tran n15 avg v(xdut.vsp) from=140u to=150u
meas tran ivdd avg i(vdd) from=140u to=150u
meas tran vop2 avg v(outp) from=190u to=200u
meas tran von2 avg v(outn) from=190u to=200u
let i_total_ua = -ivdd*1e6
let power_uw = i_total_ua*n5
let vocm_err_mv = ((n2+n1)/2 - n4)*1e3
let vod_mv = (n2-n1)*1e3
let kick_shift_mv = (abs((vop2+von2)/2 - (n2+n1)/2) + abs((vop2-von2) - (n2-n1)))*1e3

*---- Forward body bias -------------------------------------------------------
let fbb_n_mv = -1e3
let f = (n8-n14)*1e3
echo "# xmn1 forward bias $&f mV"
if f > fbb_n_mv
  let fbb_n_mv = f
end
let f = (n8-0)*1e3
echo "# xmf forward bias $&f mV"
if f > fbb_n_mv
  let fbb_n_mv = f
end
let f = (n8-0)*1e3
echo "# xmcn forward bias $&f mV"
if f > fbb_n_mv
  let fbb_n_mv = f
end
let f = (n8-0)*1e3
echo "# xmen1 forward bias $&f mV"
if f > fbb_n_mv
  let fbb_n_mv = f
end
let fbb_p_mv = -1e3
let f = (n15-n9)*1e3
echo "# xmp1 forward bias $&f mV"
if f > fbb_p_mv
  let fbb_p_mv = f
end
let f = (n5-n9)*1e3
echo "# xmh forward bias $&f mV"
if f > fbb_p_mv
  let fbb_p_mv = f
end
let f = (n13-n9)*1e3
echo "# xmpr forward bias $&f mV"
if f > fbb_p_mv
  let fbb_p_mv = f
end
let f = (n10-n9)*1e3
echo "# xme1a forward bias $&f mV"
if f > fbb_p_mv
  let fbb_p_mv = f
end

*---- Drain-source headroom against 4 U_T -------------------------------------
let ut4_mv = n3*1e3
let vds_margin_mv = 1e3
let m = abs(n1-n15)*1e3 - ut4_mv
echo "# xmp1 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n1-n14)*1e3 - ut4_mv
echo "# xmn1 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n2-n15)*1e3 - ut4_mv
echo "# xmp2 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n2-n14)*1e3 - ut4_mv
echo "# xmn2 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n0-n5)*1e3 - ut4_mv
echo "# xmb0 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n8-n5)*1e3 - ut4_mv
echo "# xmb1 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n8-0)*1e3 - ut4_mv
echo "# xmcn vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n7-n5)*1e3 - ut4_mv
echo "# xmb2 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n7-0)*1e3 - ut4_mv
echo "# xmnd vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n12-0)*1e3 - ut4_mv
echo "# xmns vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n12-n13)*1e3 - ut4_mv
echo "# xmpr vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n9-0)*1e3 - ut4_mv
echo "# xmnp vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n9-n5)*1e3 - ut4_mv
echo "# xmcp vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n6-n10)*1e3 - ut4_mv
echo "# xme1a vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n6-n10)*1e3 - ut4_mv
echo "# xme1b vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n11-n10)*1e3 - ut4_mv
echo "# xme2a vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n11-n10)*1e3 - ut4_mv
echo "# xme2b vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n6-0)*1e3 - ut4_mv
echo "# xmen1 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
let m = abs(n11-0)*1e3 - ut4_mv
echo "# xmen2 vds margin $&m mV"
if m < vds_margin_mv
  let vds_margin_mv = m
end
* header, footer and their slices may enter triode
let m = abs(n15-n5)*1e3
echo "# xmh vds $&m mV (may enter triode)"
let m = abs(n14-0)*1e3
echo "# xmf vds $&m mV (may enter triode)"
let m = abs(n13-n5)*1e3
echo "# xmhr vds $&m mV (may enter triode)"
let m = abs(n10-n5)*1e3
echo "# xmte vds $&m mV (may enter triode)"

*---- Figures -----------------------------------------------------------------
echo "i_total_ua = $&i_total_ua"
echo "power_uw = $&power_uw"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vod_mv = $&vod_mv"
echo "fbb_n_mv = $&fbb_n_mv"
echo "fbb_p_mv = $&fbb_p_mv"
echo "ut4_mv = $&ut4_mv"
echo "vds_margin_mv = $&vds_margin_mv"
echo "kick_shift_mv = $&kick_shift_mv"

*---- Control nodes against the rails -----------------------------------------
let vh_rail_mv = n12*1e3
if (n5 - n12)*1e3 < vh_rail_mv
  let vh_rail_mv = (n5 - n12)*1e3
end
let vf_rail_mv = n11*1e3
if (n5 - n11)*1e3 < vf_rail_mv
  let vf_rail_mv = (n5 - n11)*1e3
end
echo "vh_rail_mv = $&vh_rail_mv"
echo "vf_rail_mv = $&vf_rail_mv"
let x = n8
echo "# xdut.vbn $&x V"
let x = n9
echo "# xdut.vbp $&x V"
let x = n12
echo "# xdut.vh $&x V"
let x = n11
echo "# xdut.vf $&x V"
let x = n6
echo "# xdut.eb $&x V"
let x = n4
echo "# vcm $&x V"

*---- Start-up: time to stay within 2% of the settled value -------------------
linearize v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(xdut.eb) v(xdut.vf) v(xdut.vh)
let cm = (v(outp)+v(outn))/2
let settle_us = 0
let nt = 750
* 0.2 us steps: sample 750 is 150 us, before the kick
let y = cm
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# cm settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
let y = v(xdut.vbn)
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# v(xdut.vbn) settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
let y = v(xdut.vbp)
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# v(xdut.vbp) settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
let y = v(xdut.eb)
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# v(xdut.eb) settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
let y = v(xdut.vf)
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# v(xdut.vf) settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
let y = v(xdut.vh)
let fin = y[nt-1]
let k = nt-1
while k > 0
  if abs(y[k]-fin) > 0.02*abs(fin)
    break
  end
  let k = k-1
end
let ts = time[k]*1e6
echo "# v(xdut.vh) settles at $&ts us"
if ts > settle_us
  let settle_us = ts
end
echo "settle_us = $&settle_us"
.endc
.end
