* Second review, case 2: the textbook 1:K constant-gm loop with a shared bulk.
* A comparison circuit for the review, not product IP: the same pfet_01v8_lvt unit as
* cgmref (W = 2 um, L = 0.5 um), K = 4, both bulks on vdd, R_S = 360 kOhm in the source
* of the K device (about 140 nA at tt), an NMOS mirror below. In weak inversion
* I*R_S = U_T*ln K (no n), so gm*R_S = ln K / n for the unit device and n stays in g_n;
* cgmref's gate-drain R_S gives gm*R_S = ln K instead (cgmref_op.gm_rs_unit).
* Figures: i_ref_na, gm_rs_textbook, n_implied = ln 4 / (gm*R_S).
vdd vdd 0 {vdd}
xm1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1
xm2 d2 d1 s2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4
rs vdd s2 {rs}
xn1 d1 d2 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1
xn2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1
* bench start-up: a 1 nA kick out of the zero-current state
ikick d1 0 1n
.param rs = 360k
.control
op
let i1 = abs(@m.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let gm1 = @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmrs = gm1 * 360e3
let nimp = 1.386294 / gmrs
let ina = i1 * 1e9
echo "i_ref_na = $&ina"
echo "gm_rs_textbook = $&gmrs"
echo "n_implied = $&nimp"
.endc
.end
