gmneg operating point: xp/xn tied to vcm through 90 kOhm each, 18 dB, code 8
* The 90 kOhm per side stands in for the resistor network at 18 dB (R_F || R_in).
* Figures: vx_err_mv (worst |x - vcm|), i_total_ua (vdd current less the 100 nA of ib),
* vtail, vbl, cs0 (internal bias nodes), from a settled transient (idle current from a transient).
.param vcm = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn vcm ib g0 g1 g2 t0 t1 t2 t3 gmneg
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib ib 0 100n
rp xp vcm 90k
rn xn vcm 90k
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
.control
save v(xp) v(xn) v(vcm) i(vdd) v(xdut.vtail) v(xdut.vbl) v(xdut.cs0) v(xdut.csr)
tran 0.1u 40u
meas tran vxp find v(xp) at=39u
meas tran vxn find v(xn) at=39u
meas tran vc find v(vcm) at=39u
meas tran idd find i(vdd) at=39u
meas tran vt find v(xdut.vtail) at=39u
meas tran vb find v(xdut.vbl) at=39u
meas tran vcs find v(xdut.cs0) at=39u
meas tran vcsr find v(xdut.csr) at=39u
let errp = abs(vxp - vc)*1e3
let errn = abs(vxn - vc)*1e3
let err = errp
if errn > errp
  let err = errn
end
let itot = -idd*1e6 - 0.1
echo "vx_err_mv = $&err"
echo "i_total_ua = $&itot"
echo "vtail = $&vt"
echo "vbl = $&vb"
echo "vcs0 = $&vcs"
echo "vcsr = $&vcsr"
.endc
.end
