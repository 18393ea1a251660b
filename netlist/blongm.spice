*------------------------------------------------------------------------------
* blongm.spice  Top level of the 0.6 V programmable-gain amplifier
*------------------------------------------------------------------------------
* Half circuit: inp -R_in-> xp -R_F || C_F-> outn. The OTA inverts xp -> outn
* and xn -> outp, and the negative transconductor at xp/xn cancels
* G1 + G2 = (1 + G)/R_F, so the gain is R_F/R_in whatever the OTA's gain.
* outp/outn drive the SAR ADC (2 pF each); vcm is the common mode the source
* must take; g<2:0> is the thermometer gain code, t<3:0> the trim.
.subckt blongm vdd vss inp inn outp outn vcm g0 g1 g2 t0 t1 t2 t3
* Constant-gm reference, vcm from a replica inverter's trip point
xref vdd vss vcm ib_ota ib_gm cgmref
* Inverter-based OTA: header from a replica loop, CMFB on a footer
xota vdd vss xp xn outp outn vcm ib_ota ota
* Negative transconductor: cells 2, 1, 2, 4 x G_F, 4-bit trim,
* replica-set tails and a driven n-well
xgm vdd vss xp xn vcm ib_gm g0 g1 g2 t0 t1 t2 t3 gmneg
* res_high_po input and feedback branches, gain switches
xr vdd vss inp inn xp xn outp outn vcm g0 g1 g2 rnet
* MIM feedback capacitors, C_F = 0.25 pF across each R_F
xc xp xn outp outn cfb
.ends blongm
