* ota block bench: gm, g_o, A0 and the error sensitivity S at 18 dB
* gm: differential drive, outputs AC-shorted to vcm through 1 F, current read in 0 V sources.
* A0: differential gain with the outputs unloaded (CMFB present, it only sees the common mode);
* g_o = gm/A0. S = 11.25 uS/gm + 9/A0 (architecture, error at 18 dB).
* a0_loaded_db: same with 800 kOhm to vcm and 2 pF per side (the R_F load).
.param vcmv = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn outp outn vcm ib ota
vdd vdd 0 {vdd}
vcm vcm 0 {vcmv}
iib ib 0 100n
vxp xp 0 {vcmv} ac 0.5
vxn xn 0 {vcmv} ac -0.5
vsp outp sp 0
vsn outn sn 0
csp sp vcm 1
csn sn vcm 1
rlp outp vcm 800k
rln outn vcm 800k
clp outp 0 2p
cln outn 0 2p
.control
save v(outp) v(outn) i(vsp) i(vsn)
op
ac lin 1 10 10
let gm = -real(i(vsn)-i(vsp))
let gm_us = gm*1e6
alter csp 1e-18
alter csn 1e-18
ac lin 1 10 10
let adl = mag(v(outp)-v(outn))
let a0_loaded_db = 20*log10(adl)
alter rlp 1e15
alter rln 1e15
ac lin 1 10 10
let ad = mag(v(outp)-v(outn))
let a0 = ad
let a0_db = 20*log10(a0)
let gm_us = ac1.gm_us
let a0_loaded_db = ac2.a0_loaded_db
let go_us = gm_us/a0
let s = 11.25/gm_us + 9/a0
echo "gm_us = $&gm_us"
echo "go_us = $&go_us"
echo "a0_db = $&a0_db"
echo "a0_loaded_db = $&a0_loaded_db"
echo "s = $&s"
.endc
.end
