gmneg output noise current per side at 10 kHz, 18 dB, code 8
* xp and xn held at vcm by 0 V sources; CCVSs turn the short-circuit currents into the output
* (i_xp - i_xn)/sqrt(2): the differential noise per side (common-mode noise of tails, vtail
* and vbl cancels, as it does in the amplifier). S_i = 4kT*gamma*(gm1 + gm2) = 4kT*gamma*gm1*(1 + gm2/gm1): noise_factor =
* S_i/(4kT*gm1), gm1 = gm of the pair devices that drive xp (all cells on). Flicker included.
.param vcm = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
xdut vdd 0 xp xn vcm ib g0 g1 g2 t0 t1 t2 t3 gmneg
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib ib 0 100n
vxp xp vcm dc 0 ac 1
vxn xn vcm dc 0
hsp np 0 vxp 0.70710678
hsn nn 0 vxn 0.70710678
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
.control
op
let gm1 = @m.xdut.xm0a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm2 = @m.xdut.xml0a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xml1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xml2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xml3a.msky130_fd_pr__nfet_01v8_lvt[gm]
let r21 = gm2/gm1
set g1s = $&gm1
set r21s = $&r21
noise v(np,nn) vxp lin 1 10k 10k
setplot noise1
let sn = onoise_spectrum
let kt4 = 4*1.380649e-23*($temp + 273.15)
let inpa = sn*1e12
let nf = sn^2/(kt4*$g1s)
echo "in_pa_rthz = $&inpa"
echo "noise_factor = $&nf"
echo "gm2_over_gm1 = $r21s"
.endc
.end
