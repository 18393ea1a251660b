* ota_s: gm, A0 and error sensitivity S of the OTA
*------------------------------------------------------------------------------
* ota_s.sp  OTA error sensitivity at 18 dB
*------------------------------------------------------------------------------

*---- Sizes of the vcm replica: the one cgmref gets ---------------------------
.param wn_replica = 320
.param wp_replica = 304

*---- Supplies and bias -------------------------------------------------------
vdd   vdd   0     {vdd}
iib   ib    0     100n

* vcm from a diode-connected inverter, bulks at the rails; its p side is the
* stronger on purpose, so that the footer keeps range
xrn   vcm   vcm   0     0     sky130_fd_pr__nfet_01v8_lvt  w={wn_replica} l=1  nf=16
+     ad={wn_replica*0.29} as={wn_replica*0.29} pd={2*(wn_replica+0.29)} ps={2*(wn_replica+0.29)}
xrp   vcm   vcm   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w={wp_replica} l=2  nf=16
+     ad={wp_replica*0.29} as={wp_replica*0.29} pd={2*(wp_replica+0.29)} ps={2*(wp_replica+0.29)}
* The replica carries a few nA only: sources and loads hang on a copy.
evcm  vcmb  0     vcm   0     1

*---- Device under test -------------------------------------------------------
xdut  vdd   0     xp    xn    outp  outn  vcm  ib  ota
vxp   xp    vcmb  0     ac  0.5
vxn   xn    vcmb  0     ac -0.5

*---- Loads: R_F to vcm and the ADC input, per side ---------------------------
rlp   outp  vcmb  800k
rln   outn  vcmb  800k
clp   outp  0     2p
cln   outn  0     2p

* 1 F holds the outputs at AC ground for the gm run only; not a circuit
* element.
vsp   outp  sp    0
vsn   outn  sn    0
csp   sp    vcmb  1
csn   sn    vcmb  1

* Start near the working point: the CMFB has a second, latched solution with
* the footer off.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.vf)=0.35 v(xdut.vsn)=0.03 v(xdut.vsp)={vdd-0.03}

*---- Analyses ----------------------------------------------------------------
.control
save v(outp) v(outn) i(vsp) i(vsn) v(vcm)
op
let vcm_mv = v(vcm)*1e3
let vocm_err_mv = ((v(outp)+v(outn))/2 - v(vcm))*1e3
ac lin 1 10 10
let gm = -real(i(vsn)-i(vsp))
alter csp 1e-18
alter csn 1e-18
ac lin 1 10 10
let aloaded = mag(v(outp)-v(outn))
* per side: A_loaded = gm/(g_o + 1/800k), so g_o and A0 = gm/g_o follow
let go     = ac1.gm/aloaded - 1/800k
let a0     = ac1.gm/go
let gm_us  = ac1.gm*1e6
let go_us  = go*1e6
let a0_db  = 20*log10(a0)
let a0_loaded_db = 20*log10(aloaded)
let s      = 11.25/gm_us + 9/a0
echo "vcm_mv = $&op1.vcm_mv"
echo "vocm_err_mv = $&op1.vocm_err_mv"
echo "gm_us = $&gm_us"
echo "go_us = $&go_us"
echo "a0_db = $&a0_db"
echo "a0_loaded_db = $&a0_loaded_db"
echo "s = $&s"
.endc
.end
