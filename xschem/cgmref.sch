v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -940 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -910 0 0 {name=p4 lab=ib_ota}
C {iopin.sym} -400 -880 0 0 {name=p5 lab=ib_gm}
T {cgmref.sch  Constant-gm bias reference and vcm replica} -400 -1300 0 0 0.35 0.35 {}
T {I R_S = n U_T ln K: R_S in the K device source, its n-well on its source b, so n cancels; gm(MP1) R_S = ln 4 in weak inversion} -400 -1250 0 0 0.2 0.2 {}
T {MP1 and MPK drain into NMOS gate-level nodes (c, kdrain), so both V_SD follow neither vdd nor the corner; MP0 and MNX close the loop} -400 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=c}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MP1, MP1B: gm device, two instances W 150/L 1 (300 um2, own draws) for sigma(I_B); L and density (~0.8 nA/sq at tt) as the gmneg pair unit, hence 2 I_B in the core} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPK1 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=kdrain}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=b}
T {MPK1-MPK8: K = 4, eight copies of MP1, one instance each (own mismatch draw); n-well on the source b} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPK2 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=kdrain}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPK3 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=kdrain}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPK4 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=kdrain}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MP1B W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l_mp1b_s lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l_mp1b_g lab=a}
C {lab_pin.sym} 20 -570 0 1 {name=l_mp1b_d lab=c}
C {lab_pin.sym} 20 -600 0 1 {name=l_mp1b_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MPK5 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l_mpk5_s lab=b}
C {lab_pin.sym} 380 -600 0 0 {name=l_mpk5_g lab=a}
C {lab_pin.sym} 420 -570 0 1 {name=l_mpk5_d lab=kdrain}
C {lab_pin.sym} 420 -600 0 1 {name=l_mpk5_b lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MPK6 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l_mpk6_s lab=b}
C {lab_pin.sym} 580 -600 0 0 {name=l_mpk6_g lab=a}
C {lab_pin.sym} 620 -570 0 1 {name=l_mpk6_d lab=kdrain}
C {lab_pin.sym} 620 -600 0 1 {name=l_mpk6_b lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MPK7 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l_mpk7_s lab=b}
C {lab_pin.sym} 780 -600 0 0 {name=l_mpk7_g lab=a}
C {lab_pin.sym} 820 -570 0 1 {name=l_mpk7_d lab=kdrain}
C {lab_pin.sym} 820 -600 0 1 {name=l_mpk7_b lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MPK8 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l_mpk8_s lab=b}
C {lab_pin.sym} 980 -600 0 0 {name=l_mpk8_g lab=a}
C {lab_pin.sym} 1020 -570 0 1 {name=l_mpk8_d lab=kdrain}
C {lab_pin.sym} 1020 -600 0 1 {name=l_mpk8_b lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP0 W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=a}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MP0B W=150 L=1 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l_mp0b_s lab=vdd}
C {lab_pin.sym} 1280 -600 0 0 {name=l_mp0b_g lab=a}
C {lab_pin.sym} 1320 -570 0 1 {name=l_mp0b_d lab=a}
C {lab_pin.sym} 1320 -600 0 1 {name=l_mp0b_b lab=vdd}
T {MP0, MP0B: gate diode, a copy of MP1: its current sets the pole at a near 300 kHz, above the loop crossover (50-60 kHz)} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RS1 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 30 0 1 {name=l26 lab=r1}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
T {R_S: rnet's res_high_po units W 0.69/L 86 (tempco and spread track) + tail; no switch replica, since from vdd a native switch would not see rnet's switch bias (share 0.26 %, change <= 0.17 %)} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RS2 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l28 lab=r1}
C {lab_pin.sym} 1800 30 0 1 {name=l29 lab=r2}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RS3 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l31 lab=r2}
C {lab_pin.sym} 2000 30 0 1 {name=l32 lab=r3}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RS4 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l34 lab=r3}
C {lab_pin.sym} 2200 30 0 1 {name=l35 lab=r4}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RS5 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l37 lab=r4}
C {lab_pin.sym} 2400 30 0 1 {name=l38 lab=r5}
C {lab_pin.sym} 2380 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=RST W=0.69 L=40.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l55 lab=r5}
C {lab_pin.sym} 3600 30 0 1 {name=l56 lab=b}
C {lab_pin.sym} 3580 0 0 0 {name=l57 lab=vss}
T {RST: tail, L 40.2: 2 I_B = 256 nA in the core at tt} 3540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN3 W=80 L=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l58 lab=c}
C {lab_pin.sym} -20 300 0 0 {name=l59 lab=c}
C {lab_pin.sym} 20 330 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l61 lab=vss}
T {MN3: mirror diode at 2 I_B, W 80/L 4 = 320 um2 (ratio mismatch to MN4 and MN6); wide so the PMOS keep 4 U_T at ss_cold, 0.55 V} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MN4 W=80 L=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l62 lab=kdrain}
C {lab_pin.sym} 280 300 0 0 {name=l63 lab=c}
C {lab_pin.sym} 320 330 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l65 lab=vss}
T {MN4: sinks I(MP1) from kdrain; KCL at kdrain sets I(MPK) = I(MP1)} 240 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MNX W=400 L=4 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l66 lab=a}
C {lab_pin.sym} 580 300 0 0 {name=l67 lab=kdrain}
C {lab_pin.sym} 620 330 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l69 lab=vss}
T {MNX: loop amplifier, W 400/L 4 (5x the MN3 density of MP0 current): kdrain sits I R_S below c, so MPK (source at b) and MP1 see equal V_SD; gm R_S 1.34 against 1.26-1.30 with kdrain = c} 540 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MN5 W=40 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l70 lab=ib_ota}
C {lab_pin.sym} 880 300 0 0 {name=l71 lab=c}
C {lab_pin.sym} 920 330 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l73 lab=vss}
T {MN5: output to ota, W 40/L 4 (1:2 from MN3, its density)} 840 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MN6 W=40 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l74 lab=ib_gm}
C {lab_pin.sym} 1180 300 0 0 {name=l75 lab=c}
C {lab_pin.sym} 1220 330 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l77 lab=vss}
T {MN6: output to gmneg (1:2)} 1140 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CK W=51.0 L=51.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l78 lab=kdrain}
C {lab_pin.sym} 1500 330 0 1 {name=l79 lab=vdd}
T {CK: MIM 51.0 x 51.0 um (5.2 pF), the loop's dominant pole (30 dB), doubled with the gm of MNX so the crossover stays where the 2.6 pF design had PM >= 50 deg; tied to vdd so kdrain rises with the supply ramp and the core starts on its own} 1440 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 300 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1920 330 0 1 {name=l82 lab=s}
C {lab_pin.sym} 1920 300 0 1 {name=l83 lab=vdd}
T {MS2: start-up pull-up, gate at vss, W 0.42/L 20: a few nA, far below the MS3 mirror of I_B once started} 1840 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=MS3 W=16 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l84 lab=s}
C {lab_pin.sym} 2180 300 0 0 {name=l85 lab=c}
C {lab_pin.sym} 2220 330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l87 lab=vss}
T {MS3: start-up, W 16/L 0.5 mirrors about 3 I_B from c: holds s at ground once the core runs} 2140 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 300 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l88 lab=a}
C {lab_pin.sym} 2480 300 0 0 {name=l89 lab=s}
C {lab_pin.sym} 2520 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l91 lab=vss}
T {MS1: start-up, W 2/L 0.5, pulls a down while s is high (twice the gate area on a)} 2440 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 1000 0 0 {name=MV1 W=320 L=1 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 970 0 1 {name=l92 lab=vcm}
C {lab_pin.sym} 2880 1000 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 2920 1030 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2920 1000 0 1 {name=l95 lab=vss}
T {vcm: self-biased lvt inverter, bulks at the rails, n 320/1, p 304/2 (sixteen fingers of 20/1 and 19/2); p stronger than in the OTA inverters, so the OTA footer keeps CMFB range at every corner; sixteen times the current of 20/1 and 19/2 because the OTA's header gate follows vcm about 18 times over at ss_cold_rlow, so vcm must settle within 0.1 mV (0.31 uA at tt, 4 uA at ff_hot)} 2840 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 800 0 0 {name=MV2 W=304 L=2 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2880 800 0 0 {name=l97 lab=vcm}
C {lab_pin.sym} 2920 830 0 1 {name=l98 lab=vcm}
C {lab_pin.sym} 2920 800 0 1 {name=l99 lab=vdd}
T {p 19/2: L of the OTA PMOS} 2840 845 0 0 0.15 0.15 {}
C {capa.sym} 3400 800 0 0 {name=Cw1 m=1 value=5f device="estimated wire load"}
C {lab_pin.sym} 3400 770 0 1 {name=l100 lab=a}
C {lab_pin.sym} 3400 830 0 1 {name=l101 lab=vss}
C {capa.sym} 3600 800 0 0 {name=Cw2 m=1 value=5f device="estimated wire load"}
C {lab_pin.sym} 3600 770 0 1 {name=l102 lab=b}
C {lab_pin.sym} 3600 830 0 1 {name=l103 lab=vss}
C {capa.sym} 3800 800 0 0 {name=Cw3 m=1 value=5f device="estimated wire load"}
C {lab_pin.sym} 3800 770 0 1 {name=l104 lab=c}
C {lab_pin.sym} 3800 830 0 1 {name=l105 lab=vss}
C {capa.sym} 4000 800 0 0 {name=Cw4 m=1 value=10f device="estimated wire load"}
C {lab_pin.sym} 4000 770 0 1 {name=l106 lab=vcm}
C {lab_pin.sym} 4000 830 0 1 {name=l107 lab=vss}
T {Cw1-Cw4: estimated wire loads (5 fF core nets, 10 fF on vcm, routed to ota and gmneg)} 3400 710 0 0 0.2 0.2 {}
