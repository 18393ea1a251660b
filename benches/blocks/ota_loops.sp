* ota block bench: loop gains of the CMFB (bulk vbp) and of the NMOS bulk loop (vbn)
* Both loops close on a bulk node inside the cell, driven by a high-impedance node whose load
* is the well itself, so a series voltage break there would unload the amplifier. The loop gain
* is read from the node impedance instead, with a 1 A/V AC current injected into the bulk node:
*  CMFB: T = Z_open/Z_closed - 1, Z_open with the outputs AC-shorted to vcm through 1 F (the
*        error amplifier then sees no common-mode change: loop open at its inputs, DC unchanged).
*  vbn:  return ratio of the replica's body transconductance (drain tied to bulk at vbn):
*        T = gmbs/(Y - gmbs), Y = 1/Z_closed at vbn.
* PM = 180 + phase at the first |T| = 1 (phase unwrapped from 0 at DC); 0 when |T(DC)| < 1.
.param vcmv = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn outp outn vcm ib ota
vdd vdd 0 {vdd}
vcm vcm 0 {vcmv}
iib ib 0 100n
vxp xp 0 {vcmv}
vxn xn 0 {vcmv}
rlp outp vcm 800k
rln outn vcm 800k
clp outp 0 2p
cln outn 0 2p
csp outp vcm 1e-18
csn outn vcm 1e-18
iinjp 0 xdut.vbp dc 0 ac 0
iinjn 0 xdut.vbn dc 0 ac 0
.control
save xdut.vbp xdut.vbn @m.xdut.xmr.msky130_fd_pr__nfet_01v8_lvt[gmbs]
op
let gmbs = @m.xdut.xmr.msky130_fd_pr__nfet_01v8_lvt[gmbs]
alter iinjp ac = 1
ac dec 40 0.1 1e8
let zcl = v(xdut.vbp)
alter csp 1
alter csn 1
ac dec 40 0.1 1e8
let t = v(xdut.vbp)/ac1.zcl - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
let cmfb_t0_db = 20*log10(tmag[0])
let cmfb_pm_deg = 0
let cmfb_fu_khz = 0
let n = length(tmag)
let k = 1
if tmag[0] > 1
  while k < n
    if tmag[k] < 1
      let cmfb_pm_deg = 180 + tph[k]
      let cmfb_fu_khz = frequency[k]/1e3
      let k = n
    end
    let k = k + 1
  end
end
echo "cmfb_t0_db = $&cmfb_t0_db"
echo "cmfb_fu_khz = $&cmfb_fu_khz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
alter csp 1e-18
alter csn 1e-18
alter iinjp ac = 0
alter iinjn ac = 1
ac dec 40 0.001 1e8
let y = 1/v(xdut.vbn)
let tn = op1.gmbs/(y - op1.gmbs)
let tnmag = mag(tn)
let tnph = 180/pi*cph(tn)
let vbn_t0_db = 20*log10(tnmag[0])
let vbn_loop_pm_deg = 0
let vbn_fu_khz = 0
let n = length(tnmag)
let k = 1
if tnmag[0] > 1
  while k < n
    if tnmag[k] < 1
      let vbn_loop_pm_deg = 180 + tnph[k]
      let vbn_fu_khz = frequency[k]/1e3
      let k = n
    end
    let k = k + 1
  end
end
echo "vbn_t0_db = $&vbn_t0_db"
echo "vbn_fu_khz = $&vbn_fu_khz"
echo "vbn_loop_pm_deg = $&vbn_loop_pm_deg"
.endc
.end
