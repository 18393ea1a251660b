v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=xp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=xn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=g0}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=g1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=g2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=t0}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=t1}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=t2}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=t3}
T {gmneg: programmable negative transconductor. Cells 2,1,2,4 x G_F (G_F = 1.25 uS), each a cross-coupled pfet_01v8_lvt pair (bulk = its common source) with its own PMOS tail and NMOS current-source loads.
Load current = unit current x weight from vbl (trim DAC); a replica (unit pair device, gate at vcm, drain self-biased onto vtail) sets the tails so that the pair carries the load current with xp/xn at vcm.
g_n per side = gm - gds(pair) - gds(load) ~ I_u/(n U_T); I_u scales with I_B, so g_n tracks 1/R_S of cgmref.} -400 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT0 W=10 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=cs0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vtail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MT0: tail, 2 x unit tail (2 fingers of W=2.5, one per pair device = the replica tail): V_SD ~ 20 mV at ss_cold (gate ~0.07 V), saturated and throttled at tt (gate ~0.33 V)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M0a W=128 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=cs0}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=xn}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=cs0}
T {M0a: pair, 2 unit(s) of W=64/L=0.5: sized so that at ss_cold (tail on, V_SG ~0.30 V) it carries I_u ~ 57 nA; weak inversion at tt (V_SG 0.16 V, gm/I ~ 25/V); bulk = source (no body effect, n as in cgmref)} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 200 0 0 {name=M0b W=128 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l9 lab=cs0}
C {lab_pin.sym} 470 230 0 1 {name=l10 lab=xn}
C {lab_pin.sym} 430 200 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 470 200 0 1 {name=l12 lab=cs0}
T {M0b: pair, matched to M0a (separate instance)} 390 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=ML0a W=3 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 20 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=vbl}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {ML0a: load, 2 unit(s) W/L=1.5/6: I = 2 x I_u from vbl; long L for low gds and flicker; narrow so V_GS ~ 0.44 V (gm2/gm1 ~ 0.9); wider costs noise, narrower costs the DAC headroom at ss_cold} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 400 0 0 {name=ML0b W=3 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 470 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 430 400 0 0 {name=l19 lab=vbl}
C {lab_pin.sym} 470 400 0 1 {name=l20 lab=vss}
T {ML0b: load, matched to ML0a} 390 445 0 0 0.15 0.15 {}
C {capa.sym} 250 0 0 0 {name=C0cs m=1 value=3f device="estimated wire load"}
C {lab_pin.sym} 250 -30 0 1 {name=l21 lab=cs0}
C {lab_pin.sym} 250 30 0 1 {name=l22 lab=vss}
T {C0cs: estimated wire load} 190 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MT1 W=5 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l24 lab=cs1}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=tg1}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=vdd}
T {MT1: tail, 1 x unit tail (2 fingers of W=2.5, one per pair device = the replica tail): V_SD ~ 20 mV at ss_cold (gate ~0.07 V), saturated and throttled at tt (gate ~0.33 V)} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M1a W=64 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=cs1}
C {lab_pin.sym} 920 230 0 1 {name=l28 lab=xp}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 920 200 0 1 {name=l30 lab=cs1}
T {M1a: pair, 1 unit(s) of W=64/L=0.5: sized so that at ss_cold (tail on, V_SG ~0.30 V) it carries I_u ~ 57 nA; weak inversion at tt (V_SG 0.16 V, gm/I ~ 25/V); bulk = source (no body effect, n as in cgmref)} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 200 0 0 {name=M1b W=64 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l31 lab=cs1}
C {lab_pin.sym} 1370 230 0 1 {name=l32 lab=xn}
C {lab_pin.sym} 1330 200 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 1370 200 0 1 {name=l34 lab=cs1}
T {M1b: pair, matched to M1a (separate instance)} 1290 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=ML1a W=1.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 920 430 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l37 lab=lg1}
C {lab_pin.sym} 920 400 0 1 {name=l38 lab=vss}
T {ML1a: load, 1 unit(s) W/L=1.5/6: I = 1 x I_u from vbl; long L for low gds and flicker; narrow so V_GS ~ 0.44 V (gm2/gm1 ~ 0.9); wider costs noise, narrower costs the DAC headroom at ss_cold} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 400 0 0 {name=ML1b W=1.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 370 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 1370 430 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1330 400 0 0 {name=l41 lab=lg1}
C {lab_pin.sym} 1370 400 0 1 {name=l42 lab=vss}
T {ML1b: load, matched to ML1a} 1290 445 0 0 0.15 0.15 {}
C {capa.sym} 1150 0 0 0 {name=C1cs m=1 value=3f device="estimated wire load"}
C {lab_pin.sym} 1150 -30 0 1 {name=l43 lab=cs1}
C {lab_pin.sym} 1150 30 0 1 {name=l44 lab=vss}
T {C1cs: estimated wire load} 1090 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 650 0 0 {name=MI1p W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 680 0 1 {name=l46 lab=g0b}
C {lab_pin.sym} 880 650 0 0 {name=l47 lab=g0}
C {lab_pin.sym} 920 650 0 1 {name=l48 lab=vdd}
T {MI1p: control inverter (static), minimum-ish} 840 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 850 0 0 {name=MI1n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l49 lab=g0b}
C {lab_pin.sym} 920 880 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 880 850 0 0 {name=l51 lab=g0}
C {lab_pin.sym} 920 850 0 1 {name=l52 lab=vss}
T {MI1n: control inverter} 840 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 650 0 0 {name=MS1tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 620 0 1 {name=l53 lab=vtail}
C {lab_pin.sym} 1170 680 0 1 {name=l54 lab=tg1}
C {lab_pin.sym} 1130 650 0 0 {name=l55 lab=g0}
C {lab_pin.sym} 1170 650 0 1 {name=l56 lab=vss}
T {MS1tn: tail-gate pass (TG, n side): carries no DC current} 1090 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 850 0 0 {name=MS1tp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 820 0 1 {name=l57 lab=vtail}
C {lab_pin.sym} 1170 880 0 1 {name=l58 lab=tg1}
C {lab_pin.sym} 1130 850 0 0 {name=l59 lab=g0b}
C {lab_pin.sym} 1170 850 0 1 {name=l60 lab=vdd}
T {MS1tp: tail-gate pass (TG, p side): conducts when vtail is high (ff)} 1090 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 650 0 0 {name=MS1tu W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 680 0 1 {name=l62 lab=tg1}
C {lab_pin.sym} 1380 650 0 0 {name=l63 lab=g0}
C {lab_pin.sym} 1420 650 0 1 {name=l64 lab=vdd}
T {MS1tu: off: tail gate to vdd (cell off)} 1340 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 1050 0 0 {name=MS1ln W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 1020 0 1 {name=l65 lab=vbl}
C {lab_pin.sym} 1170 1080 0 1 {name=l66 lab=lg1}
C {lab_pin.sym} 1130 1050 0 0 {name=l67 lab=g0}
C {lab_pin.sym} 1170 1050 0 1 {name=l68 lab=vss}
T {MS1ln: load-gate pass (TG, n side)} 1090 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 1250 0 0 {name=MS1lp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 1220 0 1 {name=l69 lab=vbl}
C {lab_pin.sym} 1170 1280 0 1 {name=l70 lab=lg1}
C {lab_pin.sym} 1130 1250 0 0 {name=l71 lab=g0b}
C {lab_pin.sym} 1170 1250 0 1 {name=l72 lab=vdd}
T {MS1lp: load-gate pass (TG, p side)} 1090 1295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1050 0 0 {name=MS1ld W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l73 lab=lg1}
C {lab_pin.sym} 1420 1080 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1380 1050 0 0 {name=l75 lab=g0b}
C {lab_pin.sym} 1420 1050 0 1 {name=l76 lab=vss}
T {MS1ld: off: load gate to vss (cell off)} 1340 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MT2 W=10 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l78 lab=cs2}
C {lab_pin.sym} 1780 0 0 0 {name=l79 lab=tg2}
C {lab_pin.sym} 1820 0 0 1 {name=l80 lab=vdd}
T {MT2: tail, 2 x unit tail (2 fingers of W=2.5, one per pair device = the replica tail): V_SD ~ 20 mV at ss_cold (gate ~0.07 V), saturated and throttled at tt (gate ~0.33 V)} 1740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=M2a W=128 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l81 lab=cs2}
C {lab_pin.sym} 1820 230 0 1 {name=l82 lab=xp}
C {lab_pin.sym} 1780 200 0 0 {name=l83 lab=xn}
C {lab_pin.sym} 1820 200 0 1 {name=l84 lab=cs2}
T {M2a: pair, 2 unit(s) of W=64/L=0.5: sized so that at ss_cold (tail on, V_SG ~0.30 V) it carries I_u ~ 57 nA; weak inversion at tt (V_SG 0.16 V, gm/I ~ 25/V); bulk = source (no body effect, n as in cgmref)} 1740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 200 0 0 {name=M2b W=128 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 170 0 1 {name=l85 lab=cs2}
C {lab_pin.sym} 2270 230 0 1 {name=l86 lab=xn}
C {lab_pin.sym} 2230 200 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 2270 200 0 1 {name=l88 lab=cs2}
T {M2b: pair, matched to M2a (separate instance)} 2190 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=ML2a W=3 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=xp}
C {lab_pin.sym} 1820 430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=lg2}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=vss}
T {ML2a: load, 2 unit(s) W/L=1.5/6: I = 2 x I_u from vbl; long L for low gds and flicker; narrow so V_GS ~ 0.44 V (gm2/gm1 ~ 0.9); wider costs noise, narrower costs the DAC headroom at ss_cold} 1740 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 400 0 0 {name=ML2b W=3 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 2270 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2230 400 0 0 {name=l95 lab=lg2}
C {lab_pin.sym} 2270 400 0 1 {name=l96 lab=vss}
T {ML2b: load, matched to ML2a} 2190 445 0 0 0.15 0.15 {}
C {capa.sym} 2050 0 0 0 {name=C2cs m=1 value=3f device="estimated wire load"}
C {lab_pin.sym} 2050 -30 0 1 {name=l97 lab=cs2}
C {lab_pin.sym} 2050 30 0 1 {name=l98 lab=vss}
T {C2cs: estimated wire load} 1990 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 650 0 0 {name=MI2p W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 680 0 1 {name=l100 lab=g1b}
C {lab_pin.sym} 1780 650 0 0 {name=l101 lab=g1}
C {lab_pin.sym} 1820 650 0 1 {name=l102 lab=vdd}
T {MI2p: control inverter (static), minimum-ish} 1740 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 850 0 0 {name=MI2n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l103 lab=g1b}
C {lab_pin.sym} 1820 880 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1780 850 0 0 {name=l105 lab=g1}
C {lab_pin.sym} 1820 850 0 1 {name=l106 lab=vss}
T {MI2n: control inverter} 1740 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 650 0 0 {name=MS2tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 620 0 1 {name=l107 lab=vtail}
C {lab_pin.sym} 2070 680 0 1 {name=l108 lab=tg2}
C {lab_pin.sym} 2030 650 0 0 {name=l109 lab=g1}
C {lab_pin.sym} 2070 650 0 1 {name=l110 lab=vss}
T {MS2tn: tail-gate pass (TG, n side): carries no DC current} 1990 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 850 0 0 {name=MS2tp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 820 0 1 {name=l111 lab=vtail}
C {lab_pin.sym} 2070 880 0 1 {name=l112 lab=tg2}
C {lab_pin.sym} 2030 850 0 0 {name=l113 lab=g1b}
C {lab_pin.sym} 2070 850 0 1 {name=l114 lab=vdd}
T {MS2tp: tail-gate pass (TG, p side): conducts when vtail is high (ff)} 1990 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 650 0 0 {name=MS2tu W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 620 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2320 680 0 1 {name=l116 lab=tg2}
C {lab_pin.sym} 2280 650 0 0 {name=l117 lab=g1}
C {lab_pin.sym} 2320 650 0 1 {name=l118 lab=vdd}
T {MS2tu: off: tail gate to vdd (cell off)} 2240 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 1050 0 0 {name=MS2ln W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 1020 0 1 {name=l119 lab=vbl}
C {lab_pin.sym} 2070 1080 0 1 {name=l120 lab=lg2}
C {lab_pin.sym} 2030 1050 0 0 {name=l121 lab=g1}
C {lab_pin.sym} 2070 1050 0 1 {name=l122 lab=vss}
T {MS2ln: load-gate pass (TG, n side)} 1990 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 1250 0 0 {name=MS2lp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 1220 0 1 {name=l123 lab=vbl}
C {lab_pin.sym} 2070 1280 0 1 {name=l124 lab=lg2}
C {lab_pin.sym} 2030 1250 0 0 {name=l125 lab=g1b}
C {lab_pin.sym} 2070 1250 0 1 {name=l126 lab=vdd}
T {MS2lp: load-gate pass (TG, p side)} 1990 1295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1050 0 0 {name=MS2ld W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 1 {name=l127 lab=lg2}
C {lab_pin.sym} 2320 1080 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2280 1050 0 0 {name=l129 lab=g1b}
C {lab_pin.sym} 2320 1050 0 1 {name=l130 lab=vss}
T {MS2ld: off: load gate to vss (cell off)} 2240 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MT3 W=20 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l132 lab=cs3}
C {lab_pin.sym} 2680 0 0 0 {name=l133 lab=tg3}
C {lab_pin.sym} 2720 0 0 1 {name=l134 lab=vdd}
T {MT3: tail, 4 x unit tail (2 fingers of W=2.5, one per pair device = the replica tail): V_SD ~ 20 mV at ss_cold (gate ~0.07 V), saturated and throttled at tt (gate ~0.33 V)} 2640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=M3a W=256 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l135 lab=cs3}
C {lab_pin.sym} 2720 230 0 1 {name=l136 lab=xp}
C {lab_pin.sym} 2680 200 0 0 {name=l137 lab=xn}
C {lab_pin.sym} 2720 200 0 1 {name=l138 lab=cs3}
T {M3a: pair, 4 unit(s) of W=64/L=0.5: sized so that at ss_cold (tail on, V_SG ~0.30 V) it carries I_u ~ 57 nA; weak inversion at tt (V_SG 0.16 V, gm/I ~ 25/V); bulk = source (no body effect, n as in cgmref)} 2640 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 200 0 0 {name=M3b W=256 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 170 0 1 {name=l139 lab=cs3}
C {lab_pin.sym} 3170 230 0 1 {name=l140 lab=xn}
C {lab_pin.sym} 3130 200 0 0 {name=l141 lab=xp}
C {lab_pin.sym} 3170 200 0 1 {name=l142 lab=cs3}
T {M3b: pair, matched to M3a (separate instance)} 3090 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=ML3a W=6 L=6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l143 lab=xp}
C {lab_pin.sym} 2720 430 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2680 400 0 0 {name=l145 lab=lg3}
C {lab_pin.sym} 2720 400 0 1 {name=l146 lab=vss}
T {ML3a: load, 4 unit(s) W/L=1.5/6: I = 4 x I_u from vbl; long L for low gds and flicker; narrow so V_GS ~ 0.44 V (gm2/gm1 ~ 0.9); wider costs noise, narrower costs the DAC headroom at ss_cold} 2640 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 400 0 0 {name=ML3b W=6 L=6 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 370 0 1 {name=l147 lab=xn}
C {lab_pin.sym} 3170 430 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3130 400 0 0 {name=l149 lab=lg3}
C {lab_pin.sym} 3170 400 0 1 {name=l150 lab=vss}
T {ML3b: load, matched to ML3a} 3090 445 0 0 0.15 0.15 {}
C {capa.sym} 2950 0 0 0 {name=C3cs m=1 value=3f device="estimated wire load"}
C {lab_pin.sym} 2950 -30 0 1 {name=l151 lab=cs3}
C {lab_pin.sym} 2950 30 0 1 {name=l152 lab=vss}
T {C3cs: estimated wire load} 2890 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 650 0 0 {name=MI3p W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 620 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2720 680 0 1 {name=l154 lab=g2b}
C {lab_pin.sym} 2680 650 0 0 {name=l155 lab=g2}
C {lab_pin.sym} 2720 650 0 1 {name=l156 lab=vdd}
T {MI3p: control inverter (static), minimum-ish} 2640 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 850 0 0 {name=MI3n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 820 0 1 {name=l157 lab=g2b}
C {lab_pin.sym} 2720 880 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2680 850 0 0 {name=l159 lab=g2}
C {lab_pin.sym} 2720 850 0 1 {name=l160 lab=vss}
T {MI3n: control inverter} 2640 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 650 0 0 {name=MS3tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 620 0 1 {name=l161 lab=vtail}
C {lab_pin.sym} 2970 680 0 1 {name=l162 lab=tg3}
C {lab_pin.sym} 2930 650 0 0 {name=l163 lab=g2}
C {lab_pin.sym} 2970 650 0 1 {name=l164 lab=vss}
T {MS3tn: tail-gate pass (TG, n side): carries no DC current} 2890 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 850 0 0 {name=MS3tp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 820 0 1 {name=l165 lab=vtail}
C {lab_pin.sym} 2970 880 0 1 {name=l166 lab=tg3}
C {lab_pin.sym} 2930 850 0 0 {name=l167 lab=g2b}
C {lab_pin.sym} 2970 850 0 1 {name=l168 lab=vdd}
T {MS3tp: tail-gate pass (TG, p side): conducts when vtail is high (ff)} 2890 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 650 0 0 {name=MS3tu W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 620 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3220 680 0 1 {name=l170 lab=tg3}
C {lab_pin.sym} 3180 650 0 0 {name=l171 lab=g2}
C {lab_pin.sym} 3220 650 0 1 {name=l172 lab=vdd}
T {MS3tu: off: tail gate to vdd (cell off)} 3140 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 1050 0 0 {name=MS3ln W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 1020 0 1 {name=l173 lab=vbl}
C {lab_pin.sym} 2970 1080 0 1 {name=l174 lab=lg3}
C {lab_pin.sym} 2930 1050 0 0 {name=l175 lab=g2}
C {lab_pin.sym} 2970 1050 0 1 {name=l176 lab=vss}
T {MS3ln: load-gate pass (TG, n side)} 2890 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 1250 0 0 {name=MS3lp W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 1220 0 1 {name=l177 lab=vbl}
C {lab_pin.sym} 2970 1280 0 1 {name=l178 lab=lg3}
C {lab_pin.sym} 2930 1250 0 0 {name=l179 lab=g2b}
C {lab_pin.sym} 2970 1250 0 1 {name=l180 lab=vdd}
T {MS3lp: load-gate pass (TG, p side)} 2890 1295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1050 0 0 {name=MS3ld W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 1 {name=l181 lab=lg3}
C {lab_pin.sym} 3220 1080 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3180 1050 0 0 {name=l183 lab=g2b}
C {lab_pin.sym} 3220 1050 0 1 {name=l184 lab=vss}
T {MS3ld: off: load gate to vss (cell off)} 3140 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MRT W=2.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=l186 lab=csr}
C {lab_pin.sym} 3580 0 0 0 {name=l187 lab=vtail}
C {lab_pin.sym} 3620 0 0 1 {name=l188 lab=vdd}
T {MRT: replica tail = one finger of a unit tail (half: one pair device)} 3540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MR W=64 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l189 lab=csr}
C {lab_pin.sym} 3620 230 0 1 {name=l190 lab=vtail}
C {lab_pin.sym} 3580 200 0 0 {name=l191 lab=vcm}
C {lab_pin.sym} 3620 200 0 1 {name=l192 lab=csr}
T {MR: replica = one unit pair device, gate at vcm; drain self-biased onto vtail: one pole (vtail), PM ~ 80 deg at tt} 3540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 400 0 0 {name=MRL W=1.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l193 lab=vtail}
C {lab_pin.sym} 3620 430 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3580 400 0 0 {name=l195 lab=vbl}
C {lab_pin.sym} 3620 400 0 1 {name=l196 lab=vss}
T {MRL: replica load = unit load: I_u} 3540 445 0 0 0.15 0.15 {}
C {capa.sym} 3850 0 0 0 {name=Ccsr m=1 value=3f device="estimated wire load"}
C {lab_pin.sym} 3850 -30 0 1 {name=l197 lab=csr}
C {lab_pin.sym} 3850 30 0 1 {name=l198 lab=vss}
T {Ccsr: estimated wire load} 3790 45 0 0 0.15 0.15 {}
C {capa.sym} 3850 200 0 0 {name=Cvt m=1 value=10f device="estimated wire load"}
C {lab_pin.sym} 3850 170 0 1 {name=l199 lab=vtail}
C {lab_pin.sym} 3850 230 0 1 {name=l200 lab=vss}
T {Cvt: estimated wire load} 3790 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=MB W=102 L=2 nf=102 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4220 30 0 1 {name=l202 lab=ib}
C {lab_pin.sym} 4180 0 0 0 {name=l203 lab=ib}
C {lab_pin.sym} 4220 0 0 1 {name=l204 lab=vdd}
T {MB: ib diode, 102 units of W/L=1/2: receives I_B = 100 nA; code 8 (64 units) gives I_D = 64/102 I_B = 62.7 nA = I_u (sets g_n = 1.25 uS per unit at tt)} 4140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=MD W=56 L=2 nf=56 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 4520 30 0 1 {name=l206 lab=vbl}
C {lab_pin.sym} 4480 0 0 0 {name=l207 lab=ib}
C {lab_pin.sym} 4520 0 0 1 {name=l208 lab=vdd}
T {MD: DAC: 56 units always on, L=2 for matching; code 8 = 64 units, LSB = 1/64 of code 8} 4440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MD0 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4820 30 0 1 {name=l210 lab=vbl}
C {lab_pin.sym} 4780 0 0 0 {name=l211 lab=dg0}
C {lab_pin.sym} 4820 0 0 1 {name=l212 lab=vdd}
T {MD0: DAC bit 0: 1 unit(s)} 4740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 250 0 0 {name=MD0n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 220 0 1 {name=l213 lab=ib}
C {lab_pin.sym} 4820 280 0 1 {name=l214 lab=dg0}
C {lab_pin.sym} 4780 250 0 0 {name=l215 lab=t0}
C {lab_pin.sym} 4820 250 0 1 {name=l216 lab=vss}
T {MD0n: t=1: gate to the bias line (TG, n side)} 4740 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 450 0 0 {name=MD0p W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 420 0 1 {name=l217 lab=ib}
C {lab_pin.sym} 4820 480 0 1 {name=l218 lab=dg0}
C {lab_pin.sym} 4780 450 0 0 {name=l219 lab=t0b}
C {lab_pin.sym} 4820 450 0 1 {name=l220 lab=vdd}
T {MD0p: TG, p side: an NMOS pass alone does not reach ib (~0.4 V) with its bulk at vss} 4740 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 650 0 0 {name=MD0u W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 620 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 4820 680 0 1 {name=l222 lab=dg0}
C {lab_pin.sym} 4780 650 0 0 {name=l223 lab=t0}
C {lab_pin.sym} 4820 650 0 1 {name=l224 lab=vdd}
T {MD0u: t=0: gate to vdd (off)} 4740 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 850 0 0 {name=MI0tp W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 820 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4820 880 0 1 {name=l226 lab=t0b}
C {lab_pin.sym} 4780 850 0 0 {name=l227 lab=t0}
C {lab_pin.sym} 4820 850 0 1 {name=l228 lab=vdd}
T {MI0tp: control inverter (static)} 4740 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1050 0 0 {name=MI0tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 1020 0 1 {name=l229 lab=t0b}
C {lab_pin.sym} 4820 1080 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 4780 1050 0 0 {name=l231 lab=t0}
C {lab_pin.sym} 4820 1050 0 1 {name=l232 lab=vss}
T {MI0tn: control inverter} 4740 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=MD1 W=2 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 5120 30 0 1 {name=l234 lab=vbl}
C {lab_pin.sym} 5080 0 0 0 {name=l235 lab=dg1}
C {lab_pin.sym} 5120 0 0 1 {name=l236 lab=vdd}
T {MD1: DAC bit 1: 2 unit(s)} 5040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 250 0 0 {name=MD1n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 220 0 1 {name=l237 lab=ib}
C {lab_pin.sym} 5120 280 0 1 {name=l238 lab=dg1}
C {lab_pin.sym} 5080 250 0 0 {name=l239 lab=t1}
C {lab_pin.sym} 5120 250 0 1 {name=l240 lab=vss}
T {MD1n: t=1: gate to the bias line (TG, n side)} 5040 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 450 0 0 {name=MD1p W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 420 0 1 {name=l241 lab=ib}
C {lab_pin.sym} 5120 480 0 1 {name=l242 lab=dg1}
C {lab_pin.sym} 5080 450 0 0 {name=l243 lab=t1b}
C {lab_pin.sym} 5120 450 0 1 {name=l244 lab=vdd}
T {MD1p: TG, p side: an NMOS pass alone does not reach ib (~0.4 V) with its bulk at vss} 5040 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 650 0 0 {name=MD1u W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 620 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 5120 680 0 1 {name=l246 lab=dg1}
C {lab_pin.sym} 5080 650 0 0 {name=l247 lab=t1}
C {lab_pin.sym} 5120 650 0 1 {name=l248 lab=vdd}
T {MD1u: t=0: gate to vdd (off)} 5040 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 850 0 0 {name=MI1tp W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 820 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 5120 880 0 1 {name=l250 lab=t1b}
C {lab_pin.sym} 5080 850 0 0 {name=l251 lab=t1}
C {lab_pin.sym} 5120 850 0 1 {name=l252 lab=vdd}
T {MI1tp: control inverter (static)} 5040 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 1050 0 0 {name=MI1tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 1020 0 1 {name=l253 lab=t1b}
C {lab_pin.sym} 5120 1080 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 5080 1050 0 0 {name=l255 lab=t1}
C {lab_pin.sym} 5120 1050 0 1 {name=l256 lab=vss}
T {MI1tn: control inverter} 5040 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 0 0 0 {name=MD2 W=4 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 5420 30 0 1 {name=l258 lab=vbl}
C {lab_pin.sym} 5380 0 0 0 {name=l259 lab=dg2}
C {lab_pin.sym} 5420 0 0 1 {name=l260 lab=vdd}
T {MD2: DAC bit 2: 4 unit(s)} 5340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 250 0 0 {name=MD2n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 220 0 1 {name=l261 lab=ib}
C {lab_pin.sym} 5420 280 0 1 {name=l262 lab=dg2}
C {lab_pin.sym} 5380 250 0 0 {name=l263 lab=t2}
C {lab_pin.sym} 5420 250 0 1 {name=l264 lab=vss}
T {MD2n: t=1: gate to the bias line (TG, n side)} 5340 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 450 0 0 {name=MD2p W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 420 0 1 {name=l265 lab=ib}
C {lab_pin.sym} 5420 480 0 1 {name=l266 lab=dg2}
C {lab_pin.sym} 5380 450 0 0 {name=l267 lab=t2b}
C {lab_pin.sym} 5420 450 0 1 {name=l268 lab=vdd}
T {MD2p: TG, p side: an NMOS pass alone does not reach ib (~0.4 V) with its bulk at vss} 5340 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 650 0 0 {name=MD2u W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 620 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 5420 680 0 1 {name=l270 lab=dg2}
C {lab_pin.sym} 5380 650 0 0 {name=l271 lab=t2}
C {lab_pin.sym} 5420 650 0 1 {name=l272 lab=vdd}
T {MD2u: t=0: gate to vdd (off)} 5340 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 850 0 0 {name=MI2tp W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 820 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 5420 880 0 1 {name=l274 lab=t2b}
C {lab_pin.sym} 5380 850 0 0 {name=l275 lab=t2}
C {lab_pin.sym} 5420 850 0 1 {name=l276 lab=vdd}
T {MI2tp: control inverter (static)} 5340 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 1050 0 0 {name=MI2tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1020 0 1 {name=l277 lab=t2b}
C {lab_pin.sym} 5420 1080 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 5380 1050 0 0 {name=l279 lab=t2}
C {lab_pin.sym} 5420 1050 0 1 {name=l280 lab=vss}
T {MI2tn: control inverter} 5340 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 0 0 0 {name=MD3 W=8 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 5720 30 0 1 {name=l282 lab=vbl}
C {lab_pin.sym} 5680 0 0 0 {name=l283 lab=dg3}
C {lab_pin.sym} 5720 0 0 1 {name=l284 lab=vdd}
T {MD3: DAC bit 3: 8 unit(s)} 5640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 250 0 0 {name=MD3n W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 220 0 1 {name=l285 lab=ib}
C {lab_pin.sym} 5720 280 0 1 {name=l286 lab=dg3}
C {lab_pin.sym} 5680 250 0 0 {name=l287 lab=t3}
C {lab_pin.sym} 5720 250 0 1 {name=l288 lab=vss}
T {MD3n: t=1: gate to the bias line (TG, n side)} 5640 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 450 0 0 {name=MD3p W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 420 0 1 {name=l289 lab=ib}
C {lab_pin.sym} 5720 480 0 1 {name=l290 lab=dg3}
C {lab_pin.sym} 5680 450 0 0 {name=l291 lab=t3b}
C {lab_pin.sym} 5720 450 0 1 {name=l292 lab=vdd}
T {MD3p: TG, p side: an NMOS pass alone does not reach ib (~0.4 V) with its bulk at vss} 5640 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 650 0 0 {name=MD3u W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 620 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 5720 680 0 1 {name=l294 lab=dg3}
C {lab_pin.sym} 5680 650 0 0 {name=l295 lab=t3}
C {lab_pin.sym} 5720 650 0 1 {name=l296 lab=vdd}
T {MD3u: t=0: gate to vdd (off)} 5640 695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 850 0 0 {name=MI3tp W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 820 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 5720 880 0 1 {name=l298 lab=t3b}
C {lab_pin.sym} 5680 850 0 0 {name=l299 lab=t3}
C {lab_pin.sym} 5720 850 0 1 {name=l300 lab=vdd}
T {MI3tp: control inverter (static)} 5640 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 1050 0 0 {name=MI3tn W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 1020 0 1 {name=l301 lab=t3b}
C {lab_pin.sym} 5720 1080 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 5680 1050 0 0 {name=l303 lab=t3}
C {lab_pin.sym} 5720 1050 0 1 {name=l304 lab=vss}
T {MI3tn: control inverter} 5640 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 300 0 0 {name=MN W=1.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l305 lab=vbl}
C {lab_pin.sym} 4520 330 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 4480 300 0 0 {name=l307 lab=vbl}
C {lab_pin.sym} 4520 300 0 1 {name=l308 lab=vss}
T {MN: vbl diode = one unit load: each load carries I_D x weight} 4440 345 0 0 0.15 0.15 {}
C {capa.sym} 4250 250 0 0 {name=Cvbl m=1 value=5f device="estimated wire load"}
C {lab_pin.sym} 4250 220 0 1 {name=l309 lab=vbl}
C {lab_pin.sym} 4250 280 0 1 {name=l310 lab=vss}
T {Cvbl: estimated wire load} 4190 295 0 0 0.15 0.15 {}
C {capa.sym} 4050 250 0 0 {name=Cib m=1 value=5f device="estimated wire load"}
C {lab_pin.sym} 4050 220 0 1 {name=l311 lab=ib}
C {lab_pin.sym} 4050 280 0 1 {name=l312 lab=vss}
T {Cib: estimated wire load} 3990 295 0 0 0.15 0.15 {}
C {capa.sym} -200 200 0 0 {name=Cxp m=1 value=20f device="estimated wire load"}
C {lab_pin.sym} -200 170 0 1 {name=l313 lab=xp}
C {lab_pin.sym} -200 230 0 1 {name=l314 lab=vss}
T {Cxp: estimated wire load} -260 245 0 0 0.15 0.15 {}
C {capa.sym} -200 450 0 0 {name=Cxn m=1 value=20f device="estimated wire load"}
C {lab_pin.sym} -200 420 0 1 {name=l315 lab=xn}
C {lab_pin.sym} -200 480 0 1 {name=l316 lab=vss}
T {Cxn: estimated wire load} -260 495 0 0 0.15 0.15 {}
