gmneg replica loop: return ratio of the self-biased replica (vtail) loop, 18 dB, code 8
* The loop is vtail -> replica tail MRT -> csr -> replica device MR -> its drain = vtail.
* Broken in the bench by Blackman's rule at the node vtail: an AC current into vtail gives the
* closed-loop impedance Zc; the loop's controlled source (MRT's current into MR) is then killed
* by a 1 F capacitor from the replica's source csr to vdd, which gives Zk. T = Zk/Zc - 1;
* phase margin = 180 + arg T at |T| = 1. xp/xn tied to vcm through 90 kOhm as in gmneg_op.
* Also a step of I_B (100 -> 110 nA) in a transient: settling of vtail to 1% of its step
* (settle_us; the step passes ib, the DAC and vbl first).
.param vcm = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn vcm ib g0 g1 g2 t0 t1 t2 t3 gmneg
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib ib 0 dc 100n pwl(0 100n 20u 100n 20.01u 110n)
rp xp vcm 90k
rn xn vcm 90k
iinj 0 xdut.vtail dc 0 ac 1
ck xdut.csr vdd 1e-21
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
.control
save v(xdut.vtail)
ac dec 40 1 1g
let zc = v(xdut.vtail)
set acc = $curplot
alter ck = 1
ac dec 40 1 1g
let zk = v(xdut.vtail)
let t = zk/{$acc}.zc - 1
let tm = mag(t)
let tp = 180*cph(t)/pi
let t0 = tm[0]
meas ac fu when tm=1 fall=1
meas ac ph find tp at=fu
let pm = 180 + ph
let t0db = 20*log10(t0)
let fuk = fu/1e3
echo "loop_t0_db = $&t0db"
echo "loop_fu_khz = $&fuk"
echo "loop_pm_deg = $&pm"
alter ck = 1e-21
tran 20n 40u
meas tran v1 find v(xdut.vtail) at=19.9u
meas tran v2 find v(xdut.vtail) at=39.9u
let tol = 0.01*abs(v2 - v1)
let verr = abs(v(xdut.vtail) - v2) - tol
meas tran tset when verr=0 cross=LAST
let st = (tset - 20.01u)*1e6
echo "settle_us = $&st"
.endc
.end
