v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Inverter OTA, header current, footer CMFB} -400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1090 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 -1030 0 0 {name=p4 lab=xn}
C {opin.sym} -400 -1000 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -970 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -940 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -910 0 0 {name=p8 lab=ib}
T {Inverters (xp -> outn, xn -> outp), header and footer} 0 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -960 0 0 {name=MP1 W=2300 L=2 nf=92 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -990 0 1 {name=l1 lab=vsp}
C {lab_pin.sym} 20 -930 0 1 {name=l2 lab=outn}
C {lab_pin.sym} -20 -960 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 20 -960 0 1 {name=l4 lab=vbp}
T {PMOS of inverter 1 (xp -> outn), source on the header node vsp.} 90 -1000 0 0 0.2 0.2 {}
T {L = 2: gm/gds 79 at ss_cold; W = 2300 (92 x 25): with 0.27 V FBB it carries the} 90 -986 0 0 0.2 0.2 {}
T {1.5 uA target at ss_cold with the header still in control (5 mV drop).} 90 -972 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -960 0 0 {name=MN1 W=3000 L=1 nf=150 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -990 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 1420 -930 0 1 {name=l6 lab=vsn}
C {lab_pin.sym} 1380 -960 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 1420 -960 0 1 {name=l8 lab=vbn}
T {NMOS of inverter 1 (deep n-well), source on the footer node vsn.} 1490 -1000 0 0 0.2 0.2 {}
T {L = 1: the lvt NMOS density at ss_cold is flat in L; L = 2 doubled C_in for +1 dB of A0.} 1490 -986 0 0 0.2 0.2 {}
T {W = 3000 (150 x 20): 1.4 x the header current at ss_cold, so the footer (CMFB) keeps range.} 1490 -972 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -740 0 0 {name=MP2 W=2300 L=2 nf=92 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l9 lab=vsp}
C {lab_pin.sym} 20 -710 0 1 {name=l10 lab=outp}
C {lab_pin.sym} -20 -740 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 20 -740 0 1 {name=l12 lab=vbp}
T {PMOS of inverter 2: copy of MP1 (separate instance).} 90 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -740 0 0 {name=MN2 W=3000 L=1 nf=150 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -770 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1420 -710 0 1 {name=l14 lab=vsn}
C {lab_pin.sym} 1380 -740 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1420 -740 0 1 {name=l16 lab=vbn}
T {NMOS of inverter 2: copy of MN1 (separate instance).} 1490 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=MH W=600 L=0.5 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -490 0 1 {name=l18 lab=vsp}
C {lab_pin.sym} -20 -520 0 0 {name=l19 lab=vh}
C {lab_pin.sym} 20 -520 0 1 {name=l20 lab=vbp}
T {Header, shared by both inverters: sets their current (about 32 x 60 nA per side).} 90 -560 0 0 0.2 0.2 {}
T {W = 600 (30 x 20), L = 0.5: 5 mV drop at ss_cold with vh at 0.13 V (MNS saturated).} 90 -546 0 0 0.2 0.2 {}
T {May enter triode. Differential signals see vsp as a virtual ground.} 90 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -520 0 0 {name=MF W=200 L=0.35 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -550 0 1 {name=l21 lab=vsn}
C {lab_pin.sym} 1420 -490 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1380 -520 0 0 {name=l23 lab=vf}
C {lab_pin.sym} 1420 -520 0 1 {name=l24 lab=vbn}
T {Footer, shared: the CMFB actuator (gate vf from the error amplifier).} 1490 -560 0 0 0.2 0.2 {}
T {W = 200 (20 x 10), L = 0.35: small gate keeps the CMFB fast; gate 0.3-0.4 V.} 1490 -546 0 0 0.2 0.2 {}
T {May enter triode.} 1490 -532 0 0 0.2 0.2 {}
T {Bulk bias and header loop from ib} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MB0 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l26 lab=ib}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=vdd}
T {ib diode: takes the 100 nA that cgmref sinks; bulk on vdd.} 90 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MB1 W=48 L=1 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 1380 -100 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 1420 -100 0 1 {name=l32 lab=vdd}
T {3:1 mirror of MB0: 300 nA into the NMOS bulk diode; the current charges the} 1490 -140 0 0 0.2 0.2 {}
T {p-well (about 40 pF) within 25 us at ss_cold.} 1490 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MCN W=160 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 20 150 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 20 120 0 1 {name=l36 lab=vbn}
T {NMOS bulk bias: diode with gate = drain = bulk. W = 160 (8 x 20), L = 1:} 90 80 0 0 0.2 0.2 {}
T {sized for the highest I_B (ss_cold_rlow, 1.36 x ss_cold): vbn 0.279 V there, 0.272 V at ss_cold.} 90 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=MB2 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 150 0 1 {name=l38 lab=nd}
C {lab_pin.sym} 1380 120 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 1420 120 0 1 {name=l40 lab=vdd}
T {1:1 mirror of MB0 into the NMOS reference diode MND.} 1490 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=MND W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 340 0 0 {name=l43 lab=nd}
C {lab_pin.sym} 20 340 0 1 {name=l44 lab=vss}
T {NMOS reference diode for the sinks MNS and MNP; L = 2 for output resistance.} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 340 0 0 {name=MNS W=21.6 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l45 lab=vh}
C {lab_pin.sym} 1420 370 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1380 340 0 0 {name=l47 lab=nd}
C {lab_pin.sym} 1420 340 0 1 {name=l48 lab=vss}
T {Sinks 4 x 54 nA from vh (W = 4 x 5.4): the header loop's reference current, 10% below the} 1490 300 0 0 0.2 0.2 {}
T {60 nA a share that railed vh at ss_cold_rlow (46 mV): vh 89 mV there; 4.8 a share cut bw at ss_cold to 98 kHz.} 1490 314 0 0 0.2 0.2 {}
T {Four shares with MHR and MPR: vh's pole is MH's gate over this branch's conductance, about 10 us} 1490 328 0 0 0.2 0.2 {}
T {at ss_cold_rlow with one share (MHR in deep triode passes a sixth of its gm); vh and MH's current stay.} 1490 342 0 0 0.2 0.2 {}
T {Keep the 5.4 um fingers: one 21.6 um finger falls in the next model bin and took vh to 48 mV at ss_cold_rlow.} 1490 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MHR W=37.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l50 lab=vhr}
C {lab_pin.sym} -20 560 0 0 {name=l51 lab=vh}
C {lab_pin.sym} 20 560 0 1 {name=l52 lab=vbp}
T {Header slice, 4/64 of MH (four shares, see MNS); gate and well as MH.} 90 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 560 0 0 {name=MPR W=288 L=2 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l53 lab=vhr}
C {lab_pin.sym} 1420 590 0 1 {name=l54 lab=vh}
C {lab_pin.sym} 1380 560 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 1420 560 0 1 {name=l56 lab=vbp}
T {PMOS slice, 4/32 of MP1 (288 = 12 x 24), gate at vcm, drain on vh: vh settles where} 1490 520 0 0 0.2 0.2 {}
T {MHR + MPR carry 4 x 57 nA. Its 576 um2 of gate load cgmref's vcm node.} 1490 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MNP W=30 L=2 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l59 lab=nd}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vss}
T {3:1 mirror of MND: 300 nA from the PMOS bulk diode.} 90 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 780 0 0 {name=MCP W=100 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 810 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} 1380 780 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 1420 780 0 1 {name=l64 lab=vbp}
T {PMOS bulk bias: diode with gate = drain = bulk. W = 100 (10 x 10), L = 0.5:} 1490 740 0 0 0.2 0.2 {}
T {0.283 V FBB at ss_cold_rlow (highest I_B), 0.275 V at ss_cold, 0.051 V at ff_hot.} 1490 754 0 0 0.2 0.2 {}
T {CMFB error amplifier: drives the footer gate vf} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MTE W=12.8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=ve}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {Error-amplifier tail: mirror of MB0 (W = 12.8), 80 nA x T/300 at every corner. At 40 nA the CMFB} 90 1160 0 0 0.2 0.2 {}
T {crossed at 12.5 kHz at ss_cold, 0 dB, and vf took 56 us to settle; in triode at ss_cold (ve near vdd).} 90 1174 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=ME1A W=30.8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l69 lab=ve}
C {lab_pin.sym} 1420 1230 0 1 {name=l70 lab=eb}
C {lab_pin.sym} 1380 1200 0 0 {name=l71 lab=cms}
C {lab_pin.sym} 1420 1200 0 1 {name=l72 lab=vbp}
T {Senses the output common mode cms: W = 30.8 (2 x 15.4), L = 2, 20 nA at tt.} 1490 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1420 0 0 {name=ME1B W=30.8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l73 lab=ve}
C {lab_pin.sym} 20 1450 0 1 {name=l74 lab=eb}
C {lab_pin.sym} -20 1420 0 0 {name=l75 lab=cms}
C {lab_pin.sym} 20 1420 0 1 {name=l76 lab=vbp}
T {Senses outn: copy of ME1A.} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1420 0 0 {name=ME2A W=30.8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1390 0 1 {name=l77 lab=ve}
C {lab_pin.sym} 1420 1450 0 1 {name=l78 lab=vf}
C {lab_pin.sym} 1380 1420 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 1420 1420 0 1 {name=l80 lab=vbp}
T {Reference side at vcm: copy of ME1A. Output CM up -> less current in ME1} 1490 1380 0 0 0.2 0.2 {}
T {-> vf up -> footer on -> output CM down.} 1490 1394 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1640 0 0 {name=ME2B W=30.8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l81 lab=ve}
C {lab_pin.sym} 20 1670 0 1 {name=l82 lab=vf}
C {lab_pin.sym} -20 1640 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 20 1640 0 1 {name=l84 lab=vbp}
T {Copy of ME2A.} 90 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1640 0 0 {name=MEN1 W=6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1610 0 1 {name=l85 lab=eb}
C {lab_pin.sym} 1420 1670 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1380 1640 0 0 {name=l87 lab=eb}
C {lab_pin.sym} 1420 1640 0 1 {name=l88 lab=vbn}
T {Mirror diode: W = 6, L = 2, so eb sits near the footer's gate voltage.} 1490 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1860 0 0 {name=MEN2 W=6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l89 lab=vf}
C {lab_pin.sym} 20 1890 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -20 1860 0 0 {name=l91 lab=eb}
C {lab_pin.sym} 20 1860 0 1 {name=l92 lab=vbn}
T {Mirror output into vf: copy of MEN1.} 90 1820 0 0 0.2 0.2 {}
T {CMFB compensation: MIM from vf to each output (bottom plate on the output)} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2280 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 1 {name=l93 lab=vf}
C {lab_pin.sym} 0 2310 0 1 {name=l94 lab=outp}
T {16 x 16 um (0.52 pF): with the doubled error current, CMFB 19 kHz, 88 deg at ss_cold, 0 dB, and} 90 2226 0 0 0.2 0.2 {}
T {182 kHz, 64 deg at ff_hot, where the Miller term sets the crossover;} 90 2240 0 0 0.2 0.2 {}
T {the two caps see vf as a common node, so differential currents cancel there.} 90 2254 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2280 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2250 0 1 {name=l95 lab=vf}
C {lab_pin.sym} 1400 2310 0 1 {name=l96 lab=outn}
T {Copy of CC1 to outn.} 1490 2240 0 0 0.2 0.2 {}
T {Common-mode sense: two equal resistors from the outputs to cms. A sense pair driven from outp and outn} 0 2440 0 0 0.3 0.3 {}
T {rectifies a large differential swing in weak inversion and lifted the output CM by 23 mV at ff_hot (THD -31.6 dB).} 0 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=RCP W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 0 2630 0 1 {name=l98 lab=cms}
C {lab_pin.sym} -20 2600 0 0 {name=l99 lab=vss}
T {2.0 MOhm: 0.5 uS on each output, S +0.03 at most} 40 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2600 0 0 {name=RCN W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2570 0 1 {name=l100 lab=outn}
C {lab_pin.sym} 700 2630 0 1 {name=l101 lab=cms}
C {lab_pin.sym} 680 2600 0 0 {name=l102 lab=vss}
T {equal to RCP} 740 2580 0 0 0.2 0.2 {}
T {Sense bypass: MIM across each sense resistor (top plate on the output), 14.5 x 20.3 um (0.6 pF).} 1400 2440 0 0 0.3 0.3 {}
T {Its zero cancels the pole of the sense resistors on cms: +7 deg of CMFB margin at ff_hot.} 1400 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CS1 model=cap_mim_m3_1 W=14.5 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 1400 2630 0 1 {name=l104 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2600 0 0 {name=CS2 model=cap_mim_m3_1 W=14.5 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 2100 2630 0 1 {name=l106 lab=cms}
T {Copy of CS1 to outn.} 2190 2560 0 0 0.2 0.2 {}
