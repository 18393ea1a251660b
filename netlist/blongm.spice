* blongm: 0.6 V fully differential programmable-gain amplifier, SKY130.
* Hand-written top. Half circuit: inp --R_in--> xp --R_F || C_F--> outn; the OTA
* inverts xp -> outn (and xn -> outp), the negative transconductor at xp/xn
* cancels G1 + G2 = (1 + G)/R_F, so the gain is R_F/R_in whatever the OTA's gain.
* Ports: supply, EMF-side inputs, outputs to the SAR ADC (2 pF each), the common
* mode that the source must take (vcm), gain g<2:0> thermometer, trim t<3:0>.
.subckt blongm vdd vss inp inn outp outn vcm g0 g1 g2 t0 t1 t2 t3
* constant-gm reference: I_B into ota and gmneg, and vcm (replica inverter trip point)
xref vdd vss vcm ib_ota ib_gm cgmref
* inverter-based OTA with its CMFB on a bulk
xota vdd vss xp xn outp outn vcm ib_ota ota
* negative transconductor at the virtual ground, cells 2, 1, 2, 4 x G_F, 4-bit trim
xgm vdd vss xp xn vcm ib_gm g0 g1 g2 t0 t1 t2 t3 gmneg
* res_high_po input and feedback branches with their gain switches
xr vdd vss inp inn xp xn outp outn vcm g0 g1 g2 rnet
* cap_mim_m3_1 feedback capacitors, 1 pF across each R_F
xc xp xn outp outn cfb
.ends blongm
