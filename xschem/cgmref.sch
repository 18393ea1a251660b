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
T {cgmref: constant-gm reference. I_B = n*U_T*ln(K)/R_S, gm(unit pfet at I_B) = ln(K)/R_S.} -400 -1200 0 0 0.2 0.2 {}
T {R_S sits between MP1 gate (a) and drain (b); MPK gate on b: V_SG1 - V_SGK = I*R_S = n*U_T*ln K.} -400 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {unit gm device, same type/L/bulk as gmneg pair (n cancels). W=2: 50 nA/um at tt, near weak inversion (gm*R_S 1.34, ln4 1.39); wider would put MP1 in triode at ff_hot (its V_SD = MPK V_SG)} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPK1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=c}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {K device: K unit copies drawn apart (own mismatch draw)} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPK2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=c}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPK3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=c}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPK4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=c}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RS1 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=b}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=r1}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=vss}
T {R_S: 18 units W=0.69 L=86 (the rnet unit: tempco and spread track) + tail; 756k with the replica} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RS2 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l24 lab=r1}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=r2}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RS3 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l27 lab=r2}
C {lab_pin.sym} 400 430 0 0 {name=l28 lab=r3}
C {lab_pin.sym} 380 400 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RS4 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l30 lab=r3}
C {lab_pin.sym} 600 430 0 0 {name=l31 lab=r4}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RS5 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l33 lab=r4}
C {lab_pin.sym} 800 430 0 0 {name=l34 lab=r5}
C {lab_pin.sym} 780 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RS6 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l36 lab=r5}
C {lab_pin.sym} 1000 430 0 0 {name=l37 lab=r6}
C {lab_pin.sym} 980 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RS7 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l39 lab=r6}
C {lab_pin.sym} 1200 430 0 0 {name=l40 lab=r7}
C {lab_pin.sym} 1180 400 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RS8 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l42 lab=r7}
C {lab_pin.sym} 1400 430 0 0 {name=l43 lab=r8}
C {lab_pin.sym} 1380 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=RS9 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l45 lab=r8}
C {lab_pin.sym} 1600 430 0 0 {name=l46 lab=r9}
C {lab_pin.sym} 1580 400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=RS10 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l48 lab=r9}
C {lab_pin.sym} 1800 430 0 0 {name=l49 lab=r10}
C {lab_pin.sym} 1780 400 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RS11 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l51 lab=r10}
C {lab_pin.sym} 2000 430 0 0 {name=l52 lab=r11}
C {lab_pin.sym} 1980 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=RS12 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l54 lab=r11}
C {lab_pin.sym} 2200 430 0 0 {name=l55 lab=r12}
C {lab_pin.sym} 2180 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RS13 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l57 lab=r12}
C {lab_pin.sym} 2400 430 0 0 {name=l58 lab=r13}
C {lab_pin.sym} 2380 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=RS14 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 370 0 0 {name=l60 lab=r13}
C {lab_pin.sym} 2600 430 0 0 {name=l61 lab=r14}
C {lab_pin.sym} 2580 400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=RS15 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 0 0 {name=l63 lab=r14}
C {lab_pin.sym} 2800 430 0 0 {name=l64 lab=r15}
C {lab_pin.sym} 2780 400 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=RS16 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 370 0 0 {name=l66 lab=r15}
C {lab_pin.sym} 3000 430 0 0 {name=l67 lab=r16}
C {lab_pin.sym} 2980 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 400 0 0 {name=RS17 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 370 0 0 {name=l69 lab=r16}
C {lab_pin.sym} 3200 430 0 0 {name=l70 lab=r17}
C {lab_pin.sym} 3180 400 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 400 0 0 {name=RS18 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 370 0 0 {name=l72 lab=r17}
C {lab_pin.sym} 3400 430 0 0 {name=l73 lab=rm}
C {lab_pin.sym} 3380 400 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 400 0 0 {name=RST W=0.69 L=30.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 370 0 0 {name=l75 lab=rm}
C {lab_pin.sym} 3600 430 0 0 {name=l76 lab=m}
C {lab_pin.sym} 3580 400 0 0 {name=l77 lab=vss}
T {tail, same width: L sets I_B = 100 nA at tt} 3640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 700 0 0 {name=MREP W=1 L=0.6 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l78 lab=m}
C {lab_pin.sym} -20 700 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l80 lab=a}
C {lab_pin.sym} 20 700 0 0 {name=l81 lab=vss}
T {replica of the rnet always-on switch (native W=1 L=0.6 m=5, gate vdd, source at ~vcm): share 0.28 % of R_S vs 0.26 % of R_F, so I_B tracks 1/(R+R_sw)} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN3 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=c}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=c}
C {lab_pin.sym} 20 1030 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l85 lab=vss}
T {mirror diode: W=10 for low V_GS (fits 0.55 V at 0 C: MPK keeps 175 mV), L=2 for r_o and matching} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MN4 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l86 lab=a}
C {lab_pin.sym} 180 1000 0 0 {name=l87 lab=c}
C {lab_pin.sym} 220 1030 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l89 lab=vss}
T {sinks I_B from MP1 through R_S} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MN5 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l90 lab=ib_ota}
C {lab_pin.sym} 380 1000 0 0 {name=l91 lab=c}
C {lab_pin.sym} 420 1030 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l93 lab=vss}
T {output to ota (1:1)} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MN6 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l94 lab=ib_gm}
C {lab_pin.sym} 580 1000 0 0 {name=l95 lab=c}
C {lab_pin.sym} 620 1030 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l97 lab=vss}
T {output to gmneg (1:1)} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MS2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l99 lab=c}
C {lab_pin.sym} 1020 1030 0 0 {name=l100 lab=s}
C {lab_pin.sym} 1020 1000 0 0 {name=l101 lab=vdd}
T {start-up: weak std-Vt pull-up, fully on only while c=0 (no current in the mirror)} 1040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l102 lab=s}
C {lab_pin.sym} 1180 1000 0 0 {name=l103 lab=c}
C {lab_pin.sym} 1220 1030 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l105 lab=vss}
T {start-up: pulls s low once the mirror runs} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1380 1000 0 0 {name=l107 lab=s}
C {lab_pin.sym} 1420 1030 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l109 lab=vss}
T {start-up: pulls b (MPK gate) down while s is high; off (V_GS~0) once started} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MV1 W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l110 lab=vcm}
C {lab_pin.sym} 1780 1000 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 1820 1030 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l113 lab=vss}
T {vcm: self-biased lvt inverter, bulks at rails: a 1/22 copy of the OTA inverter (n 20/1, p 9.55/1.25), so vcm is the OTA zero-bias trip point at every corner} 1840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MV2 W=9.55 L=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 1820 830 0 0 {name=l116 lab=vcm}
C {lab_pin.sym} 1820 800 0 0 {name=l117 lab=vdd}
T {1/22 of the OTA PMOS (210/1.25): about 40 nA at tt} 1840 750 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2400 -30 0 0 {name=lw1 lab=a}
C {lab_pin.sym} 2400 30 0 0 {name=lw2 lab=vss}
C {capa.sym} 2600 0 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 2600 -30 0 0 {name=lw3 lab=b}
C {lab_pin.sym} 2600 30 0 0 {name=lw4 lab=vss}
C {capa.sym} 2800 0 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2800 -30 0 0 {name=lw5 lab=c}
C {lab_pin.sym} 2800 30 0 0 {name=lw6 lab=vss}
C {capa.sym} 3000 0 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 3000 -30 0 0 {name=lw7 lab=vcm}
C {lab_pin.sym} 3000 30 0 0 {name=lw8 lab=vss}
T {estimated wire loads: 5 fF on the core nets a, b, c (short local routes), 10 fF on vcm (routed to ota and gmneg)} 2400 -90 0 0 0.2 0.2 {}
