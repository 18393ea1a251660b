v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: inverter-based pseudo-differential OTA, CMFB on the PMOS bulk (vbp), NMOS bulk (vbn) from a self-biased replica of ib} -400 -1260 0 0 0.35 0.35 {}
T {0.6 V, two stacked devices per branch. All nfet_01v8_lvt sit in one deep n-well (p-well = vbn); inverter PMOS n-well = vbp.} -400 -1220 0 0 0.25 0.25 {}
T {Sizing rule: zero-FBB trip point of the inverter = 0.286 V at tt (W_p/W_n = 0.477 at L_p/L_n = 1.25/1), so both bulks need the same FBB (~0.16 V) at tt.} -400 -1190 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1090 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 -1030 0 0 {name=p4 lab=xn}
C {opin.sym} -400 -1000 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -970 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -940 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -910 0 0 {name=p8 lab=ib}
T {Main inverters (xp -> outn, xn -> outp)} 0 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MP1 W=210 L=1.25 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=xp}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vbp}
T {PMOS of inverter 1: L = 1.25 for intrinsic gain ~45 (A0 > 32 dB with L_n = 1);} 90 -1040 0 0 0.2 0.2 {}
T {W = 210 (10 x 21) = 0.477 x W_n: zero-FBB trip at 0.286 V (tt), so vbp needs} 90 -1026 0 0 0.2 0.2 {}
T {the same ~0.16 V FBB as vbn; bulk vbp is the CMFB input (gmb/gm ~ 0.27)} 90 -1012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MN1 W=440 L=1 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=xp}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=vbn}
T {NMOS of inverter 1 (deep n-well): 22 fingers of the 20 um replica unit MR,} 90 -840 0 0 0.2 0.2 {}
T {so it carries 22 x 100 nA = 2.2 uA at vbn ~0.16 V; gm/I ~ 27 in weak inversion;} 90 -826 0 0 0.2 0.2 {}
T {L = 1 (intrinsic gain ~70, less DIBL between replica and inverter drains)} 90 -812 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1000 0 0 {name=MP2 W=210 L=1.25 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 980 -1000 0 0 {name=l10 lab=xn}
C {lab_pin.sym} 1020 -970 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 1020 -1000 0 1 {name=l12 lab=vbp}
T {PMOS of inverter 2: copy of MP1 (separate instance for matching)} 1090 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -800 0 0 {name=MN2 W=440 L=1 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 980 -800 0 0 {name=l14 lab=xn}
C {lab_pin.sym} 1020 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -800 0 1 {name=l16 lab=vbn}
T {NMOS of inverter 2: copy of MN1} 1090 -840 0 0 0.2 0.2 {}
T {NMOS bulk vbn: self-biased replica (drain tied to its own bulk) fed with the mirrored ib} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MB0 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 -470 0 1 {name=l19 lab=ib}
C {lab_pin.sym} 20 -500 0 1 {name=l20 lab=vdd}
T {ib diode: takes the 100 nA that cgmref sinks; V_SG ~0.31 V leaves ~0.29 V for its sink} 90 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MB1 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 620 -470 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 620 -500 0 1 {name=l24 lab=vdd}
T {1:1 mirror of MB0: 100 nA into the replica; V_SD ~0.43 V, saturated} 690 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MR W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vbn}
T {Replica = one 20 um finger of MN1/MN2, gate at vcm; drain = bulk = vbn, so vbn settles} 690 -340 0 0 0.2 0.2 {}
T {where it carries 100 nA (~0.16 V at tt): inverters get 22x that. One-node loop,} 690 -326 0 0 0.2 0.2 {}
T {return ratio gmbs/(gds + g_mirror) ~ 8, pole set by the p-well of MN1/MN2 (slow, safe)} 690 -312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MCN W=40 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1220 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l32 lab=vbn}
T {vbn clamp: diode with gate = drain = bulk. At tt (vbn 0.16 < vcm) it takes ~7 nA;} 1290 -340 0 0 0.2 0.2 {}
T {at ss_cold, where the replica starves, it holds vbn at ~0.28 V (FBB <= 0.3 V)} 1290 -326 0 0 0.2 0.2 {}
T {CMFB error amplifier: senses outp/outn on gates, compares with vcm, drives the PMOS bulk vbp (Fig. 25/27 of the thesis, two stacked)} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MEP1 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=eb}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=eb}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {Mirror diode of the sensing side: 20 nA; L = 2 for output resistance (gain ~40 at vbp)} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MEP2 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=eb}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vdd}
T {Mirror output into vbp: copy of MEP1 (separate instance)} 690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MCP W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vbp}
T {vbp clamp: diode with bulk = gate = drain; limits the PMOS FBB to ~0.25 V when the} 1290 -40 0 0 0.2 0.2 {}
T {amplifier pulls vbp down (start-up, low output CM); ~1 nA at the tt point} 1290 -26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=ME1A W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l45 lab=eb}
C {lab_pin.sym} -20 250 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 20 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l48 lab=vbn}
T {Sense outp directly (gate, no resistors): 1/10 finger of the replica unit on vbn, so} 90 210 0 0 0.2 0.2 {}
T {its 10 nA tracks the inverter current; gm ~0.27 uS each} 90 224 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=ME1B W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l49 lab=eb}
C {lab_pin.sym} -20 450 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 20 480 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l52 lab=vbn}
T {Sense outn: copy of ME1A} 90 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=ME2A W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 620 280 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l56 lab=vbn}
T {Reference side at vcm: output CM up -> more current in eb -> vbp up -> less PMOS FBB} 690 210 0 0 0.2 0.2 {}
T {-> output CM down (negative feedback). 2 x 10 nA; the 1/(g_o C_vbp) pole at vbp} 690 224 0 0 0.2 0.2 {}
T {(n-well of MP1/MP2, ~1.5 pF) is the dominant CMFB pole} 690 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=ME2B W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 580 450 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 620 480 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l60 lab=vbn}
T {Copy of ME2A} 690 410 0 0 0.2 0.2 {}
C {capa.sym} 1800 -800 0 0 {name=C1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 -830 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 1800 -770 0 1 {name=l62 lab=vss}
T {estimated wire load} 1830 -810 0 0 0.2 0.2 {}
C {capa.sym} 1800 -600 0 0 {name=C2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 -630 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 1800 -570 0 1 {name=l64 lab=vss}
T {estimated wire load} 1830 -610 0 0 0.2 0.2 {}
C {capa.sym} 1800 -400 0 0 {name=C3 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 -430 0 1 {name=l65 lab=eb}
C {lab_pin.sym} 1800 -370 0 1 {name=l66 lab=vss}
T {estimated wire load} 1830 -410 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=C4 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 -230 0 1 {name=l67 lab=ib}
C {lab_pin.sym} 1800 -170 0 1 {name=l68 lab=vss}
T {estimated wire load} 1830 -210 0 0 0.2 0.2 {}
