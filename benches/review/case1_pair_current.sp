* Second review, case 1: the transconductor pair's current at gate = drain = vcm.
* A comparison circuit for the review, not product IP: one unit device of gmneg's pair
* (pfet_01v8_lvt W = 64 um, L = 0.5 um) with its source on vdd and no tail, gate and drain
* at vcm (the trip point that cgmref's replica gives: 0.286, 0.231, 0.338 V at tt,
* ss_cold, ff_hot), its bulk first on vdd (no body bias), then 0.3 V below (the most
* forward bias allowed). The unit current gmneg needs is about 58 nA at every corner.
* Figures: i_nobias_na, i_fbb300_na.
.param vcmv = {vdd < 0.575 ? 0.231 : (vdd > 0.625 ? 0.338 : 0.286)}
vdd vdd 0 {vdd}
vcm x 0 {vcmv}
vb b 0 {vdd}
xm x x vdd b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=4
.control
op
let i0 = i(vcm)*1e9
echo "i_nobias_na = $&i0"
let vbf = v(vdd) - 0.3
alter vb dc = $&vbf
op
let i3 = i(vcm)*1e9
echo "i_fbb300_na = $&i3"
.endc
.end
