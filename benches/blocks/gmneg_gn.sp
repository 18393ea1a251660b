gmneg negative conductance: xp/xn driven differentially around vcm, AC at 1 kHz
* g_n per side = Re(current the cell pushes into xp)/v(xp), from the source's current.
* Settings 0/6/12/18 dB at code 8; common-mode conductance per side at 18 dB (gcm > 0);
* cx_18db_ff: differential capacitance per side at 18 dB (includes the 20 fF wire estimate); codes 0..15 at 18 dB (worst and least LSB step, % of code 8).
.param vcm = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn vcm ib g0 g1 g2 t0 t1 t2 t3 gmneg
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib ib 0 100n
vxp xp vcm dc 0 ac 0.5
vxn xn vcm dc 0 ac 0.5 180
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
.control
save i(vxp) v(vdd)
op
let vddv = v(vdd)
set vs = $&vddv
* gain settings at code 8 (thermometer g<2:0>)
ac lin 1 1k 1k
let gn = 1e6*real(i(vxp))/0.5
echo "gn_0db_us = $&gn"
alter vg0 dc = $vs
ac lin 1 1k 1k
let gn = 1e6*real(i(vxp))/0.5
echo "gn_6db_us = $&gn"
alter vg1 dc = $vs
ac lin 1 1k 1k
let gn = 1e6*real(i(vxp))/0.5
echo "gn_12db_us = $&gn"
alter vg2 dc = $vs
ac lin 1 1k 1k
let gn = 1e6*real(i(vxp))/0.5
echo "gn_18db_us = $&gn"
set g8 = $&gn
let cx = -1e15*imag(i(vxp))/(2*pi*1e3*0.5)
echo "cx_18db_ff = $&cx"
* common mode at 18 dB, code 8: both sides in phase; conductance the cell presents (must be > 0)
alter vxn acphase = 0
ac lin 1 1k 1k
let gcm = -1e6*real(i(vxp))/0.5
echo "gcm_18db_us = $&gcm"
alter vxn acphase = 180
* trim sweep at 18 dB; values carried in variables (vectors die with their plot)
set lmax = -100
set lmin = 100
let c = 0
set cc = 0
while $cc < 16
  let c = $cc
  let b0 = c % 2
  let b1 = floor(c/2) % 2
  let b2 = floor(c/4) % 2
  let b3 = floor(c/8) % 2
  if b0 > 0.5
    alter vt0 dc = $vs
  else
    alter vt0 dc = 0
  end
  if b1 > 0.5
    alter vt1 dc = $vs
  else
    alter vt1 dc = 0
  end
  if b2 > 0.5
    alter vt2 dc = $vs
  else
    alter vt2 dc = 0
  end
  if b3 > 0.5
    alter vt3 dc = $vs
  else
    alter vt3 dc = 0
  end
  ac lin 1 1k 1k
  let gnow = 1e6*real(i(vxp))/0.5
  if $cc > 0
    let st = 100*(gnow - $gprev)/$g8
    let lmx = $lmax
    let lmn = $lmin
    if st > lmx
      set lmax = $&st
    end
    if st < lmn
      set lmin = $&st
    end
  end
  if $cc = 0
    echo "gn_code0_us = $&gnow"
  end
  if $cc = 15
    echo "gn_code15_us = $&gnow"
  end
  set gprev = $&gnow
  let cn = c + 1
  set cc = $&cn
end
echo "lsb_pct = $lmax"
echo "lsb_min_pct = $lmin"
.endc
.end
