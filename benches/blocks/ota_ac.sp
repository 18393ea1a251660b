* ota_ac: gm, A0, S and capacitances of the OTA
*------------------------------------------------------------------------------
* ota_ac.sp  OTA small-signal testbench
*------------------------------------------------------------------------------

*---- Supplies and bias -------------------------------------------------------
vdd    vdd   0     {vdd}
bib    ib    0     i=100n*(temper+273.15)/300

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
vxp    xp    vcmb  0  ac  0.5
vxn    xn    vcmb  0  ac -0.5
vsp    outp  sp    0
vsn    outn  sn    0
* 1 F holds the outputs at vcm for the gm run only; not a circuit element.
csp    sp    vcmb  1
csn    sn    vcmb  1
rlp    outp  vcmb  800k
rln    outn  vcmb  800k
clp    outp  0     2p
cln    outn  0     2p
* Start near the working point: the CMFB has a second, latched solution with
* the footer off.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.vf)=0.35 v(xdut.vsn)=0.03 v(xdut.vsp)={vdd-0.03}

.control
save v(outp) v(outn) v(vcm) v(xp) i(vsp) i(vsn) i(vxp)
op
let vocm_err_mv = ((v(outp)+v(outn))/2 - v(vcm))*1e3

*---- Transconductance, outputs held ------------------------------------------
ac lin 1 10 10
let gm_us = -real(i(vsn)-i(vsp))*1e6
ac lin 1 100k 100k
let cin_pf = -imag(i(vxp))/(2*pi*100e3)/0.5*1e12

*---- Gain, outputs free ------------------------------------------------------
alter csp 1e-18
alter csn 1e-18
ac lin 1 10 10
let a0_loaded_db = 20*log10(mag(v(outp)-v(outn)))
alter rlp 1e15
alter rln 1e15
ac lin 1 10 10
let a0 = mag(v(outp)-v(outn))
let a0_db = 20*log10(a0)

*---- Output-to-input capacitance ---------------------------------------------
* Outputs driven differentially, inputs held: the input current flows in C_gd.
alter vxp acmag=0
alter vxn acmag=0
alter csp 1
alter csn 1
alter vsp acmag=0.5
alter vsn acmag=-0.5
ac lin 1 100k 100k
let cgd_pf = -imag(i(vxp))/(2*pi*100e3)/0.5*1e12

*---- Figures -----------------------------------------------------------------
let gm_us = ac1.gm_us
let cin_pf = ac2.cin_pf
let a0_loaded_db = ac3.a0_loaded_db
let a0 = ac4.a0
let a0_db = ac4.a0_db
let go_us = gm_us/a0
let s = 11.25/gm_us + 9/a0
* second pole with 2.3 pF at the output and C_F = 1 pF
let p2_khz = gm_us*1e-6/(2.3e-12 + cin_pf*1e-12 + cin_pf*2.3e-12)/(2*pi)/1e3
echo "vocm_err_mv = $&op1.vocm_err_mv"
echo "gm_us = $&gm_us"
echo "go_us = $&go_us"
echo "a0_db = $&a0_db"
echo "a0_loaded_db = $&a0_loaded_db"
echo "s = $&s"
echo "cin_pf = $&cin_pf"
echo "cgd_pf = $&cgd_pf"
echo "p2_khz = $&p2_khz"
.endc
.end
