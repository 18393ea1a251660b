# Design failures

Each failure met while designing blongm: what failed, its cause, its fix. Figures
come from schematic simulations (ngspice, SKY130 models) of the bench named.

## 1 ota (first cut)
1. **The CMFB loop gain read nonsense when the loop was broken at vbp with a large
   inductor and a coupled source** (unity gain at 1.7 MHz, -231 deg; block bench
   ota_loops). Cause: the error amplifier's output is high impedance and its real load
   is the PMOS n-well; the series break unloaded it. Fix: the block bench reads the loop
   from the node impedance (T = Z_open/Z_closed - 1); the whole-circuit loop bench
   (stab) cuts the net with a double-injection probe, which is exact at any impedance.
2. **Without clamps the bulks ran past the forward-bias limit at ss_cold** (vbn 0.48 V,
   PMOS forward bias 0.43 V; ota_op). Cause: the replica starves and the error
   amplifier rails vbp low. Fix: diode clamps with gate = drain = bulk (MCN, MCP), now
   0.277 V and 0.243 V at ss_cold.
3. **The output common mode sat 5.7 mV above vcm** (ota_op, tt). Cause: unequal drain
   voltages in the error amplifier (0.27 V against 0.46 V). Fix: W_p/W_n set from the
   zero-bias trip point, which moved vbp to 0.43 V: +1.7 mV now.
4. **The first W_p/W_n railed the outputs at ff_hot** (both bulks at zero bias; ota_op).
   Cause: PMOS relatively too strong. Fix: W_p set so the zero-bias trip point equals
   vcm at tt. It still railed at ff_hot while vcm's replica was not a scaled copy of the
   OTA's inverter (integration, item 2).

## 2 gmneg (first cut)
1. **The trim had no effect: code 0 gave the same g_n as code 15** (gmneg_gn). Cause: the
   DAC's gate switches were single NMOS passes with bulk on vss and source at the bias
   line (about 0.4 V): they did not conduct, and the gates stayed near vdd. Fix: a
   transmission gate (PMOS pass on the complement of t) and an inverter per bit.
2. **The pair, first 24 um per unit, was short of current at ss_cold** (137 of 218 nA with
   the tail fully on: g_n 45% of target, xp 15 mV low, trim dead; gmneg_op, gmneg_gn).
   Fix: 64 um per unit.
3. **The noise factor read 21** (gmneg_noise). Cause: the single-ended short-circuit
   current held the common-mode noise of the tails, vtail and vbl. Fix: the bench
   measures the differential current per side.
4. **A trial sizing read a false 21 mV common-mode error after 40 us** (gmneg_op). Cause:
   the transient started from zero volts and had not settled. Fix: the bench starts from
   the operating point; the start-up from a supply ramp is the whole circuit's startup
   bench.
5. **gm2/gm1 is 0.92 against the noise budget's 0.8** (gmneg_noise). Not fixed: narrower
   loads cost DAC headroom at ss_cold. Noise still meets its row (34.0 uV at tt).
6. **g_n is positive at ff_hot** (-15.6 uS; gmneg_gn). Cause: gate and drain of the pair
   both sit at the common mode, so throttling the pair by its source puts it in triode.
   Open: it needs a threshold knob on the pair (second review, case 1).

## 3 ota (corner closure)
1. **Bulk bias alone could not give gm >= 55 uS at ss_cold within 5 uA at tt** (single-device
   runs at tt and ss_cold). Cause: the lvt NMOS carries 0.5 nA/um at ss_cold with 0.28 V of
   forward bias and 1.75 to 1.9 nA/um at tt with none, so holding 5 uA at tt caps gm at
   ss_cold near 27 to 36 uS (S >= 0.42). Fix: a header shared by both inverters sets their
   current from a replica loop, a footer is the CMFB's actuator, and both bulks become fixed
   diode biases from ib.
2. **The block bench's vcm moved with its loads** (ota_op, ss_cold: +54 mV). Cause: the 800 kOhm
   loads to vcm fed the bench's diode replica. Fix: loads and inputs go to a buffered copy.
3. **The CMFB oscillated** (ota_op, tt: a 55 us relaxation, outputs swinging 0.06 to 0.59 V).
   Cause: its loop bandwidth of several MHz lay far above the 86 kHz output pole. Fix: Miller
   capacitors from vf to the outputs and a 40 nA error amplifier.
4. **The output common mode sat 3 to 9 mV off** (ota_op, tt and ss_cold). Cause: unequal drain
   voltages in the error amplifier (vf against eb). Fix: footer and mirror resized: at most
   3.7 mV.
5. **L = 2 um on both inverter devices cut the bandwidth** (half-circuit model from the block's
   Y-parameters, then the whole amplifier's ac bench): C_in 32 pF and about 84 kHz at 18 dB.
   Fix: NMOS L = 1 um. The whole amplifier still gave 93 kHz at ss_cold, because the inputs'
   0.82 to 0.95 pF of C_gd lies across C_F; C_F is now 0.5 pF (cfb).
6. **The header's gate settled in about 70 us at ss_cold** (ota_op), the header in deep triode
   at the edge of its range. Fix: a wider PMOS (10 mV header drop): 43 us in the block.
7. **vcm was slowed by the OTA's replica slice** (ota_op, ss_cold: about 20 us). Fix: MPR halved
   to 72 um.
8. **The header loop's probe read |L| = 0.65 at 1 GHz** (ota_loops, ff_hot), so the margin
   routine refused the sweep. Cause: capacitive feedthrough. Fix: that probe sweeps to 10 MHz
   (block bench and the whole amplifier's stab bench).
9. **S misses 0.3 at three points** (ota_ac: 0.307 at ss_cold, 0.352 at (ff, 70 C, 0.55 V),
   0.302 at tt 70 C/0.55 V; within 0.45). Three attempts: NMOS L = 2 (S 0.293, C_in 32 pF,
   84 kHz modelled), a header target of 17 ib (S 0.297, the header loop saturates), PMOS
   width 2300 um (kept, 0.307).
10. **MPR and MCP below 4 U_T** (ota_op, 70 C and the fast points): MPR's drain sits on vh
   (V_SD down to about 3 mV at ff_hot); MCP's V_SD equals its 63 to 66 mV bias at ff/70 C.
   Open; the header, footer, MHR and MTE may enter triode by design.

## 4 cgmref (corner closure)
1. **I_B followed the supply in the two-branch core** (cgmref_op: +-4.2% at tt, +-5.3% at
   ss_cold over 0.55 to 0.65 V) and gm·R_S ran 1.16 to 1.61 over the corners. Cause: the K
   device's drain followed vdd, and the gm device and the K device had unequal V_SD. Fix: a
   three-branch core whose gm and K devices drain onto NMOS gate-level nodes (c, kdrain):
   +-1.0% at most, gm·R_S 1.33 to 1.36.
2. **R_S between the gm device's gate and drain pushed I_B up 2.1x at ff_hot** (prototype).
   Cause: the gm device's V_SD equals the K device's V_SG, 21 mV there. Fix: R_S in the K
   device's source.
3. **The rnet switch replica in R_S made up 21 to 57% of R_S** (prototype). Cause: no node of
   the new chain sits near vcm, so the replica's V_GS was about zero. Fix: removed; the rnet
   switch share left uncompensated is 0.26%, and changes by at most 0.17% (rnet_r).
4. **The three-branch loop relaxation-oscillated** (cgmref_startup, tt; loop gain 30 dB with
   20 fF on kdrain). Fix: 2.6 pF MIM from kdrain to vdd, which also lifts kdrain during the
   supply ramp so that the core starts by itself.
5. **A sum of two mirrored cores cancelled the supply drift (+-0.4%) but had a latched 26 uA
   state** (cgmref_startup, ss_cold and ff_hot). Dropped.
6. **The start-up never turned off at ff_hot** (s at 0.58 V, I_B 463 nA) with a strong lvt
   pull-up. Fix: MS2's gate on vss, 0.42/20 um; MS3 16 um wide.
7. **sigma(I_B) is 3.24% over 300 samples at tt** (cgmref_op; 1.3% budgeted). Cause: R_S
   mismatch (1.77% alone) and the NMOS mirrors in weak inversion. Three attempts: 150 um2
   core devices as separate instances; 640 um2 NMOS mirrors (broke start-up, reverted);
   the 40/4 mirrors kept. Open.
8. **The reference settles 8.7 to 14.2 us after the ramp** (cgmref_startup; 5 us budgeted).
   Three attempts: a follower lifting kdrain; a pass tying kdrain to c (left a high-current
   state with the start-up stuck on); the compensation capacitor to c (30 deg of margin).
   Kept: the capacitor to vdd. Open.

## 5 gmneg (corner closure)
1. **The self-biased replica (its drain on vtail) had V_SD near zero at ff_hot and g_n near
   zero** (gmneg_rs). Fix: the replica drains into a diode (MRD) near vcm, mirrored into vtail
   against the unit sink.
2. **A half-width tail copy gave 60/38 instead of 1/2** (gmneg_rs, tt; narrow-width effect) and
   forward-biased the well at tt. Fix: equal geometry, ratios by fingers.
3. **A well clamp from csr loaded the replica with 24 nA and the cell tails ran 30% high**
   (gmneg_rs, tt). Fix: the clamp from vdd.
4. **L = 1 tails lost 13% of their current between 0.16 and 0.35 V of V_SD**, pushing the well
   past 0.3 V of forward bias at ss_cold (gmneg_rs). Fix: tails L = 2, mirrors L >= 2, the well
   loop's ratio 0.7, the clamp 1.68/1.
5. **lvt switches at V_GS = 0 leaked about 15 nA each into vtail at ff_hot** (gmneg_op). Fix:
   standard-Vt switches wherever a switch rests at V_GS = 0.
6. **The replica loop had 18.6 deg of margin with MRD 110/4** (gmneg_loop, tt). Fix: 27.5/1,
   61 deg.
7. **The well loop took 90 us to settle** (gmneg_loop, tt). Fix: three times the currents and a
   ratio of 0.7: 24 us. With 5/20 loads the bias vbl slowed the whole amplifier's start-up to
   74 us; 3/12 loads give 47.6 us.
8. **Separate L for the cell loads and the bias diode MN gave 12 to 13 mV of vx_err** (gmneg_op).
   Fix: one geometry for every load.
9. **gmneg_op latched differentially at ff_hot with 90 kOhm per side** (the bench, not the
   circuit: g_n of 13.4 uS exceeds 1/90 kOhm). Fix: the bench holds the differential mode with
   20 kOhm across xp/xn, which leaves the common mode alone.
10. **g_n·R_S drifts -5.9% at (ss, 0 C, 0.55 V) and -6.5% at (ff, 70 C, 0.55 V)** (gmneg_rs;
   +-4% budgeted; tt -3.8/+1.8%). Cause: the pair's n-well moves +147 to -112 mV within one
   corner while the reference's gm device stays at zero body bias, so n no longer cancels.
   Three attempts: DAC L 4 to 8 (off-bit leakage gone, drift 9% to 7%); the three-branch
   reference with equal V_SD (6%); 3/12 loads and a well-loop ratio of 0.7 (tt within budget,
   two points out). Open: the reference's gm device would need the pair's body bias.
11. **The LSB spreads 1.57 to 2.20% at ss_cold and ff_hot** (gmneg_gn; 1.8 to 2.0% budgeted; tt
   1.87 to 1.91%). Cause: the DAC's on-state V_SG is small at the fast corner, so off bits
   leak. Three attempts: standard-Vt pull-ups; DAC L = 8; a longer L, limited by MN6's V_DS at
   ss_cold (97 mV). Open.

12. **The whole amplifier started in 59.2 us at tt and did not settle within 150 us at ss_cold**
   (startup, schematic). Cause: vbl charged only by the DAC's current once I_B was up, then
   vtail slewed by I_u on about 1200 um2 of tail gates. Fix: two one-shot aids that turn
   themselves off (a bias kick that pulls ib down while the supply ramps, and a tail kick that
   sinks about 16 I_u from vtail once the loads are biased): 39.7 us at tt, 118.7 us at
   ss_cold. Further attempts at ss_cold: the replica's push and sink scaled 2, 3 and 6 times
   (98.7, 90.2 and 76.8 us, over the current budget above 2 times); current traded from the
   well loop to the replica (99 to 109 us at ss_cold, 56 to 89 us at tt); a timed 8-times
   replica helper (93 us, pulls vtail 100 mV low at tt). Not adopted. The cells' source
   switches (integration, item 3) then gave 44.4 us at ss_cold on the schematic.

## 6 cgmref, rnet, cfb (first cut)
1. **I_B came out at 1.4 nA** (cgmref_op). Cause: the last unit of the R_S chain was left
   unconnected. Fix: the chain is closed.
2. **I_B was 228 nA at ff_hot with K = 8 and W = 4 um** (cgmref_op). Cause: the unit device's
   V_SD equals the K device's V_SG and fell to 23 mV: triode. Fix: K = 4, W = 2 um (199 nA;
   still 2x tt, open).
3. **A pfet_01v8_lvt gain switch would move 130x over the corners** (its V_SG is vcm, in
   weak inversion; rnet_r). Fix: native nfet_03v3_nvt switches with the gate at vdd, in
   strong inversion: -31%/+40%.
4. **A single native off-switch leaked** (on/off 3e3 to 6e4 at ff_hot; the three off
   branches would add 0.7 to 1.4% at 0 dB; rnet_r). Fix: T-switches whose middle node is
   held at vcm when off.
5. **The rnet bench read R_F 2% wrong from a 1 mV DC step** (rnet_r). Cause: tens of pA of
   switch junction leakage. Fix: a small-signal AC measurement at the virtual ground.
6. **The computed poly resistance was 2% low against the model** (rnet_r). Fix: the tail
   units were trimmed in simulation to the branch totals at tt.

## 7 Integration (whole amplifier, first cut)
1. **The first loop-gain reading at 18 dB gave 37 deg, with |L(0)| = 1.25** (pm bench, tt).
   Cause: the bench's input EMF kept its AC excitation while the double-injection probes
   ran, so the amplifier's own output was taken for the loop's return. Fix: the probes
   alone excite the loop (the EMF's AC magnitude is zero during loop runs): 91.3 deg.
2. **The OTA's outputs railed at ff_hot in its block bench** (ota_op: output CM 268 mV
   high). Cause: vcm's replica inverter had another shape than the OTA's inverter, so
   its trip point (0.322 V) was not the OTA's (0.338 V). Fix: the replica is a 1/22 copy
   of the OTA's inverter (n 20/1, p 9.55/1.25, bulks at the rails): vcm 286, 231, 338 mV.
   The OTA still runs 65 mV high at ff_hot, at 36 uA, with both bulks at zero bias (open).
3. **vx_err_mv read 4e-8 mV** (ac bench). Cause: it read the virtual ground's vectors of
   the last AC run, not the operating point. Fix: an operating point is run first.
4. **The trimmed gain moves -9.3% to +2.6% over 0.55 to 0.65 V and 0 to 70 C at tt** (ac
   bench; row gain_err_18db). Cause, as far as measured: I_B moves +-6.6% per 50 mV of
   supply (92.3, 99.4, 105.6 nA at 0.55, 0.6, 0.65 V, whole circuit at tt) and the
   transconductor's DM admittance at the virtual ground moves +-1.2 uS with it; S = 0.3
   turns that into gain. Which devices make I_B follow the supply is not yet isolated
   (suspects: cgmref's L = 0.5 um core and the mirrors, whose drain voltages follow vdd).
   Open (stage 2).
5. **Under mismatch, 14 of 16 samples report "trim out of range"** (ac bench, row
   gain_err_18db_mismatch). Cause: I_B alone varies by 15.9% (one sigma; 44 to 144 nA over
   300 samples of the cgmref_op block bench at tt), most likely from cgmref's 1 um2 core
   devices (W 2 um, L 0.5 um); the trim moves the gain by only +-3.5% because S is 0.3 at
   tt (one sample spans 8.87 to 9.88 over the codes). Open (stage 2): larger core
   devices at the same current density as the pair, and the range checked against the
   mismatch spread (review R3).

## 8 ota layout (layout/ota.tcl, signoff run signoff/ota.toml)
1. **Contacts at the tap-ring corners broke li.5** (drc: 20 in KLayout's deck, 40 in Magic's
   rules). Cause: the ring's li strip was 0.2 um wide, so the corner contacts lacked their
   0.08 um li overlap. Fix: li 0.33 um wide on the ring.
2. **Via1 overlaps broke via.5a and met2.5** (drc, Magic: 1344 and 64). Cause: via1 sat on the
   generator's 0.23 um metal1 columns and gate pads without the 0.03 um metal1 end overlap,
   and the metal2 tracks stopped 0.015 um short of the end vias. Fix: a metal1 patch round
   each via1, tracks extended 0.3 um past the end columns.
3. **n-diffusion more than 15 um from a p-tap in the deep n-well (LU.2.1)** (drc on a trial
   with doubled sizes, not the committed ones). Cause: one vbn ring round rows of unequal
   height. Fix: a p-tap ring round each row, neighbours sharing an edge.
4. **Unequal input-output coupling** (extracted netlist): outp-xn 50.6 fF against outn-xp
   42.9 fF. Cause: the source track sat beside one drain track only. Fix: the source track
   between the two drain tracks and the metal3 groups mirrored; both are 48.2 fF.
5. **The MIM capacitors' top plates were open** (lvs on the redrawn OTA: vf split). Cause: via3
   drawn 0.2 um wide, under Magic's 0.32 um minimum, so no cut was made. Fix: via3 0.4 um on a
   0.8 um metal3 pad.
6. **met1.6 on the footer** (drc: Magic 60, KLayout 20). Cause: the unused gate pads of the
   L = 0.35 um footer lie below the least metal1 area. Fix: metal1 patches on them.
7. **capm.11 and capm.2b_a** (drc: 10 and 2). Cause: the vf line between the Miller
   capacitors ran 1.25 um from capm and 1.1 um from the bottom plates. Fix: 4 um between the
   capacitors.
8. **ota_s read 0.459 at ss_cold** (extracted; 0.456 on the schematic). Cause: the bench hung
   its 800 kOhm loads on the unbuffered replica node, which carries 4.4 nA at ss_cold, so vcm
   moved from 230 to 270 mV. Fix: sources and loads on a buffered copy (vcmb), as in the
   block bench ota_ac: 0.2945.
9. **Unequal output wiring** (extracted: outn-vdd 22.7 fF against outp-vdd 2.1 fF, xn-outp 452 fF
   against xp-outn 434 fF). Cause: the bus order put xn beside outp and vdd beside outn. Fix:
   bus order outp xp xn outn with a free track either side and a 1.6 um keep-out round the
   capacitor lines: outp 1183.5 fF, outn 1182.5 fF.

10. **The CM sense resistors read 1978.6 um against 2000 um** (lvs). Cause: Tcl divided 2000 by
   22 segments as whole numbers, so each segment was drawn 90 um long, and the script's own
   size check used the same wrong figure. Fix: the division in decimals: 1998.6 um, matched.
11. **The first planted circuit fault could not be built** (signoff faults: "no place for vhr
   over XMHR"). Cause: the replica slice MPR drawn twice as wide, or half as long, no longer fit
   the OTA's fixed placement, and a build that fails is no catch. Fix: the fault halves the
   header loop's target sink MNS instead, which builds and is caught by ota_s (0.61).

## 9 gmneg layout (layout/gmneg.tcl, signoff run signoff/gmneg.toml)
1. **via.5a and via.4a with the new sizes** (drc on a trial: 28). Cause: W/nf = 6.875 um put the
   track centres off the 5 nm grid, so metal1 and via1 edges snapped apart and left 0.025 um of
   enclosure. Fix: track heights rounded down to 10 nm and centres snapped (draw.tcl).
2. **A run read a half-built GDS** (a background signoff run during `make layout`). Cause: the
   layout was rebuilt while the run read it. Fix: no rebuild during a run that reads it.
3. **The schematic's wire-load estimates were far below the extraction** (pex): cs0-cs3 3 fF
   against 95 to 198 fF, vtail 10 against 198 fF, vbl 5 against 309 fF, ib 5 against 599 fF,
   vwell 200 against 673 fF; xp/xn carry 367/376 fF of wiring, 121 fF of it between them.
   The whole amplifier now runs on the extracted transconductor.

## 10 Integration (whole amplifier, corner closure)
1. **THD was -31.6 dB at ff_hot** (thd bench, schematic; limit -40 dB). Cause: the CMFB's sense
   pair, driven from outp and outn in weak inversion, rectified the 300 mVpp differential
   swing and lifted the output common mode 23 mV above vcm, so the PMOS side of the inverters
   ran out of V_SD under the header's drop. Attempts: a header target 1.5 and 2 times higher
   (-34.7 and -36.7 dB, at 1.5 and 2 times the current); the common mode sensed through two
   2 MOhm res_high_po from the outputs (-44.3 dB, kept).
2. **The 18 dB bandwidth fell to 93 kHz at ss_cold** (ac bench, schematic), then to 94.5 kHz with
   the drawn OTA (ac, extracted). Cause: the OTA's 0.82 to 0.95 pF of C_gd and its drawn
   0.43 pF of input-output wiring lie across C_F. Fix: C_F from 1.0 to 0.5 pF, then 0.25 pF:
   104.5 kHz at ss_cold with the drawn core.
3. **The gain stepped through 0, 6, 12 and 18 dB read -11.5% at tt** (func bench, schematic).
   Cause: a switched-in cell's tail gate (several pF) charged from vdd towards vtail through
   a weak transmission gate; 200 us after the step cell 3's tail gate had moved from 0.60 to
   only 0.46 V, while its loads were on, so xp/xn sagged 20 mV. Fix: every tail and load gate
   stays on vtail and vbl, and each cell is switched at its tail's and loads' sources; the
   replica, the vbl diode and the well loop's tail copy carry matched always-on switches.
   The whole amplifier's start-up at ss_cold also came within 50 us on the schematic.
4. **The source switches leaked at ff_hot** (func, schematic: +7.2% at 0 dB). Cause: the off
   lvt switch (W/L 2/0.35 a unit) leaked tens of nA into the off cell's tail, which biased its
   pair. Attempts: a std-Vt switch (too weak: trim out of range at tt); a shunt from the
   common source to vss (-4.4%: the off pair then conducts from xp/xn) or to vcm (+7.2%);
   lvt switches of L = 1 um with 6 um a unit (-1.7% at ff_hot, -3.06% at ss_cold), then
   12 um a unit (kept: -1.1% at ff_hot, -2.6% at ss_cold).
5. **The well clamp's own source junction was forward-biased by 330 mV at ss_cold** (fbb bench;
   limit 300 mV). Cause: the clamp is a PMOS diode from vdd with its well on vwell, so its
   source junction sees the whole clamp voltage. Fix: the clamp 10 times wider: 290 mV
   (5.04 um gave 310 mV).
6. **The phase-margin bench stopped at ff_hot with the drawn core** ("the sweep starts where L
   is not yet real"). Cause: near the trimmed code the input node's net conductance is close
   to zero, so the main loop's lowest pole lay below the sweep's 1 Hz start. Fix: the main
   loop is swept from 1 mHz.
7. **The output common-mode loop read -180 deg in the stab bench** (tt). Cause: the OTA now holds
   its output common mode by its own CMFB, so the loop through the outputs has
   |L| = 0.008 and no crossover, and the margin routine inferred a right-half-plane pole from
   L(0) < 0, a rule meant for the main loop. Fix: internal loops are read with no open-loop
   right-half-plane pole (their blocks are stable on their own).
8. **Start-up at ss_cold is 68.4 us with the drawn core** (startup, extracted; 44.4 us on the
   schematic; limit 50 us). Cause: the drawn transconductor's bias nodes carry 323 to 735 fF
   of wiring against the 5 to 200 fF estimated; the slowest nets are the OTA's vh, vf and the
   output common mode (60 to 68 us), behind vwell (58.6 us). The attempts on the schematic
   are in the cgmref and gmneg sections (start-up aids, faster replica, current traded to the
   replica, a timed helper) and item 3 above. Open.

## 11 Model, logic and flow

1. **The model bench took 19.5 minutes at tt** (first cut). Cause: three OTA fixtures, the
   transconductor and the networks sat in the amplifier's circuit, so each of 55 AC runs
   solved an operating point five times the amplifier's, each through gmin stepping. Fix:
   the amplifier runs alone for its trim and its gain, and the blocks run in two small decks
   (transconductor on the reference; OTA, networks and C_F on another copy of the reference)
   in their own ngspice processes, one OTA whose outputs are held, freed and driven in turn:
   2.4 minutes at tt, the same figures within 0.0001 dB.
2. **The logic in the func bench stopped after the first analysis** ("This VVP simulation has
   already run and can not be reused"). Cause: d_cosim's Icarus image runs once, and the
   production trim is 17 AC analyses. Fix: the trim runs with the tester's sources, then the
   same circuit with the logic is loaded into the same ngspice image as a second circuit and
   the trimmed code is written into the logic's TRIM register.
3. **The planted model fault errored instead of failing** (R_F in res_generic_po, W 0.69 um,
   then 2 um). Cause: the other poly's process spread differs from res_high_po's, so at ss
   the gain moved +4.3% at 27 C, the model's own trim ended at code 0 and the bench stopped,
   which the fault check does not count as a catch. Fix: the fault's units 2% shorter, so
   that every corner trims (codes 11, 4 and 13); model_18db then reads 0.161 dB at ss_cold
   and 0.148 dB at ff_hot. The suggested fault, one transconductor cell at half weight, moves
   no model figure at 18 dB: within the trim's reach the trim absorbs it, beyond it the bench
   stops at "trim out of range".
4. **The stock flow synthesised for a 50 ps clock** (first run of flow/). Cause: the flow reads
   the period from the constraint file as picoseconds. Fix: ABC_CLOCK_PERIOD_IN_PS = 50000
   in flow/config.mk.
5. **Icarus 13 refused two constructs of the first RTL**: an enum assigned from a conditional
   ("requires an explicit cast") and a constant part-select of a register in always_ff
   ("sorry: constant selects in always_*"). Fix: an if/else, and TARGET held as two
   registers.

## 12 Crossings of process and passives (five corners)

Figures come from the schematic block benches of benches/blocks/*.toml at the five corners
of the lock, and from single points of the whole-amplifier benches of signoff/blongm.toml
with the OTA and the transconductor extracted, as each item says.

1. **g_n·R_S drifted -14.1% at (ss, 0 C, 0.55 V) with low passives** (gmneg_rs; budget
   +-4%), and the whole amplifier's gain error after trim read -5.34% there (ac, extracted).
   Cause: two headrooms at once. The DAC PMOS had 71 mV of V_SD, because vbl is the V_GS of
   the 3/12 load-unit diode MN, near threshold at ss and 0 C, so the unit current fell 8%
   against I_B; and the tails (W/L 15 on vdd) left the replica's sink MRL 35 mV of vtail at
   27 C and less at 0 C. Three attempts, none kept:
   - *Loads at 12/12* (four times the W/L of 3/12): the DAC's V_SD recovered, but the four
     times larger gate capacitance on vbl left the start-up unsettled after 150 us.
   - *Loads at 6/6 with the tails in the pair's n-well* (loads, MRL, MN and MKS at 6/6, the
     area of 3/12; tails, MRT and MWT at 1.75 times the W/L in the n-well vwell, so forward
     bias at ss lifts vtail and reverse bias at (ff, 70 C) lowers it; MB 117 units; MWC
     134.4 um). Block bench: drift -4.08 to +1.69% at every corner; whole amplifier at five
     corners (extracted): gain error after trim -1.65 to +0.86% at all 45 points, fbb_max
     283.1 mV. It was merged and then taken back out, because rows met before failed at tt:
     start-up 58.0 us (37.4 us before; 101.2 us at ss_cold) and the stab row's replica loop
     -59.5 deg (L(0) = 0.087). Cause: with the tails' bulk on vwell, the well loop's sense
     copy MWT and the replica tail MRT both answer to vwell and to vtail, so the replica
     loop and the well loop set one current with two gates, and only the tails' drain
     voltage tells them apart; the replica loop's gain at DC falls to 0.087 and vtail
     settles at the pace of the well loop. The -59.5 deg is not a measure of that design's
     stability: rerun at tt on a copy with the stab bench saving its loop (not committed),
     |L| of the replica loop rises from 0.086 at DC to 2.2 near 30 kHz with its phase
     rising through 180 deg, so the curve circles -1 once counterclockwise. With the
     replica loop cut, the tails' bulk on vwell makes the well loop positive feedback
     (vwell up, less saturated tail current, less sink, vwell up), so the cut circuit has
     one pole in the right half-plane, and the closed loop is stable, as the settled
     start-up shows. The stab bench assumes no such pole for its internal loops, so a
     design that puts the tails in the pair's well needs its count first.
   - *Loads at 6/6, MB 117 and MWC 134.4 with the tails back on vdd at W/L 15* (gmneg_rs at
     five corners, schematic): drift -15.0% at (ss_cold_rlow, 0 C, 0.55 V) and -6.6% at
     (ff_hot_rhigh, 70 C, 0.55 V). The tails' headroom alone sets the slow end, and wider
     tails on vdd (W 60) put the push MRQ in triode at (ff, 70 C) and shrank the trim step
     to 1.77%.
   Open: the tails need a well of their own that the replica loop drives, or the replica
   loop and the well loop must sense different quantities (item 5). Row gain_err_18db stays
   in signoff/pending with its figure.
2. **The well clamp's own junction reached 302.4 mV at ss_cold_rlow** (fbb, extracted; 300
   mV limit, 285 mV aimed at). The clamp MWC (gate = drain = n-well, source at vdd) sat in
   the pair's n-well, so its source junction carried the whole of vdd - vwell. Attempt: a
   wider clamp in the same well. 134.4 um gave 248.5 mV on the block bench at
   (ss_cold_rlow, 0 C, 0.55 V) and 283.1 mV in the whole amplifier, but held vwell where
   the pair wanted more forward bias, so the gain after trim at (ss_cold, 0 C, 0.55 V), a
   row met before at -2.98%, fell to -3.48% (ac, extracted); 67.2 um gave -3.24% and 33.6
   um -3.07%. Not kept. Fix: MWC at 134.4 um (80 fingers) in an n-well of its own on vdd,
   so no junction of its own is forward biased, and the pairs' cs - vwell is the largest
   bias it leaves. On the block bench (gmneg_rs at 0 C, 0.55 V) it holds vdd - vwell at
   281.1 mV at ss_cold, where the 16.8 um clamp in the pair's well held 278.7 mV (268.8 um
   on vdd held 266.2 mV, 67.2 um 295.2 mV), and the pairs' forward bias is 246.8 mV at
   ss_cold and 266.5 mV at ss_cold_rlow. Whole amplifier (sign-off run, extracted): fbb_max
   283.1 mV at ss_cold_rlow, on the OTA's header; gain at (ss_cold, 0 C, 0.55 V) -2.93%;
   start-up 32.1 us at tt and 77.4 us at ss_cold.
3. **Nominal g_n at tt moved about 4% above codes 7 and 8** with the loads of item 1's
   second attempt, once the unit current no longer sagged; MB from 112 to 117 units put it
   back (11.12 and 11.34 uS at codes 7 and 8). Taken out with that attempt.
4. **Trim sweeps took two thirds of the ac bench's time.** Each of the nine points of a
   corner, and both temperatures of a mismatch sample, swept the sixteen codes of the same
   die at 27 C and 0.6 V. Fix: the first run of a die keeps its sweep in build/trim_records
   (named by the content of its header without the run point, its netlists and its deck);
   the others wait on its lock, read it, and measure the held code again in their own
   image, which must match within 1e-4 (review R9). Three ac points at tt: identical
   figures, CPU time 4 min 43 s to 2 min 9 s.
5. **g_n·R_S is not held by construction** (gmneg_rs sweeps; target +-2%). With the pair's
   n-well moved 150 mV from its own value, g_n·R_S moves -5.1 to +3.5%, and -43 to -51% at
   (ss, 0 C, 0.55 V) with 150 mV more reverse bias, where the pair no longer fits in the
   supply. With I_B moved +-40% and R_S held, g_n/I_B moves -5.3 to +3.9%, because the pair is
   in moderate inversion. Part of the +-4% tracking over the corners comes from errors that
   cancel: MRM in triode at ss (70 mV) raises the replica's current, and MRQ's triode error
   at (ff, 70 C) offsets the pair's lost g_n. Option (a), the reference's devices at the
   pair's body bias, was tried on the block bench in its ideal form: a copy of the cgmref
   netlist with the bulk of MP1, MP1B, MP0 and MP0B driven by a behavioural source at
   vdd - (csr - vwell) and that of MPK1 to MPK8 at b - (csr - vwell), so each sees the pair's
   forward bias from its own source (gmneg_rs at the six corners of
   benches/blocks/gmneg.toml, schematic, against the same run of the present design):

   | corner | drift, present | drift, option (a) | well +-150 mV, option (a) | I_B +-40%, option (a) |
   |---|---|---|---|---|
   | tt | -3.35 to +1.85% | -1.53 to +0.38% | -2.45 to +1.01% | -3.22 to +3.78% |
   | ss_cold | -7.22 to +3.08% | -5.33 to +0.73% | -30.6 to +1.25% | -10.8 to +6.33% |
   | ff_hot | -5.34 to +0.79% | -6.55 to +0.50% | -14.6 to +5.78% | -3.11 to +3.99% |
   | ss_cold_rlow | -13.9 to +3.21% | -13.3 to +0.65% | -37.0 to +5.44% | -17.4 to +14.0% |
   | ff_hot_rhigh | -6.69 to +0.86% | -8.23 to +0.57% | -19.6 to +7.70% | -3.17 to +3.53% |

   Option (a) cancels n where the pair sits in weak inversion (tt, and ss_cold's upper
   points), but leaves the inversion-level term of g_n/I_B, which the I_B sweep shows at up to
   -17.4%, and it does not move the worst point, ss_cold_rlow at 0 C and 0.55 V, which is a
   headroom limit and not an n term. Its sweeps exceed +-2%, so it was not built into the
   circuit. The loop that sets a replica pair's g_m against a res_high_po unit (option b) is
   the route that remains. Not built. Open.
6. **The OTA's forward bias reached 298.5 mV at ss_cold_rlow** (header MH; vbn 297.6 mV;
   fbb steps at 12 dB code 15, extracted; target 285 mV). Cause: the diode-set bulk biases
   rise 26 to 30 mV for each factor e of I_B, and I_B is 1.36 times that of ss_cold there.
   Fix: MCN 80/1 to 160/1 and MCP 60/0.5 to 100/0.5: 283.1 and 279.4 mV. The lower bias at
   ss_cold cost 2.4% of gm, which the header target restores (MNS 5.7/2 to 6/2). No current
   inside the OTA is independent of R, and a resistor beside each diode would give the
   p-well a time constant of tens of us.
7. **Start-up at ss_cold_rlow 112 us, and 76 us at ss_cold after item 6** (startup, extracted).
   The header and footer both sit in deep triode at the slow corners (4 to 5 mV each), so
   the header loop (L(0) about 2) and the CMFB have little gain, and at ss_cold_rlow the
   header saturates (vh ends at 46 mV). vh follows vcm with a gain of about 7, so any slow
   tail of vcm or of xp against vcm shows on vh. The transconductor holds the sequence: its
   vtail stays at 0.53 V until about 25 us and settles at 45 to 57 us, while its loads pull
   xp/xn 12 to 15 mV below vcm, which drives the output common mode to 0.47 to 0.49 V and
   saturates the CMFB. Attempts at ss_cold: header L 0.35 um and W 420 um (69.4 us), CMFB
   capacitors 10 by 10 um (77.5 us), vcm's replica four times wider (76.0 us), smaller CMFB
   input pairs (65 us on the block bench, output common-mode error 11 mV), PMOS 2500 um (65
   us on the block bench). Item 1's second attempt brought ss_cold_rlow to 86.8 us but tt to
   58.0 us, and was taken out. Open: vtail must come down before vbl comes up, so that xp/xn
   never dip below vcm.
8. **sigma(I_B) was 3.32% at tt** (cgmref_op, 300 samples; 1.3% budgeted). Cause: three
   current ratios in weak inversion (MP1 to MPK, MN3 to MN4, MN3 to MN6); R_S itself
   contributes about 0.1% (the 1.77% of section 4 item 7 was the mirror error read through
   the printed R_S). Fix: the core at twice the width and twice the current (MP1 and MP0 as
   two instances each, MPK1 to MPK8, MN3 and MN4 80/4, MNX 400/4, CK 5.2 pF, R_S halved)
   with the outputs mirrored 1:2: 2.51%, densities and node time constants unchanged.
   Dropped: more area at the same current (settling 27 to 30 us, MN4 under 4 U_T at
   ff_hot_rhigh, I_B moving 15.7 to 18.8% over supply there in two variants), and MN6 at
   80/8 (its threshold differs from MN5's at 40/4, so it mirrored 151 against 129 nA).
9. **The untrimmed gain spreads with sigma 2.05% at tt** (make mismatch, 50 samples,
   extracted), while the 4-bit trim takes errors from about -3.7% to +4.1%. Cause: the
   transconductor's replica mirror (MRD, MRM, MRP, MRQ in weak inversion) gives 1.54% of
   gain alone (doc/mismatch.md). A fifth trim bit at the same step would reach about +-8.5%.
10. **The replica mirror's mismatch (item 9) was not reduced.** Attempts on item 1's second
    transconductor (block benches, schematic): MRD, MRM, MRP and MRQ at 16 times the area
    made the replica loop unstable (-43 deg); at 4 times it held 22 deg, and 55 deg needed a
    2.5 pF MIM capacitor on vtail, which moved the start-up at ss_cold_rlow from 86.8 to
    111.2 us and the trim LSB at ff to 1.796 and 1.791% (limit 1.8%); the layout generator
    also draws no MIM side above 30 um. Not adopted; row gain_err_18db_mismatch stays in
    signoff/pending with its figure.
11. **KLU stopped the function bench's transient at 5 ns** ("timestep too small", tt) once
    the calibration logic's bridges were loaded, while it solves every other bench's
    analyses to the same figures as Sparse (ac tt identical to six digits) in about 60% of
    the time. Fix: the function bench and the noise benches (KLU breaks .noise) keep
    Sparse; func at tt: -0.37%.
12. **A pm run at ff_hot was killed by the kernel** (exit -9 in the five-corner sign-off, eight
    runs side by side). Cause: ngspice keeps every plot, and a pm or fbb run makes 64
    transients of the whole amplifier in one image (3.9 GB resident). Fix: each analysis
    first destroys the plots before it (blongm/spice.py; the vectors read before are
    copies): pm at ff_hot 80.8 deg; `free` read 6 GB in use at one look during the CI run.
13. **CI would take about 45 minutes with five corners** (the three-corner CI took 22.5
    minutes; the five-corner run of signoff/blongm.toml alone about 37). Fixes that change
    no figure: KLU in place of Sparse where it solves the same points (item 11), one trim
    sweep a die (item 4), and item 12, which lets the eight runs proceed side by side. A
    reorder of the benches in signoff/blongm.toml, to start pm and fbb first, was taken
    back: the sign-off starts its runs in the order of the limits' rows. `.ci/run` on a
    clean clone with an empty HOME: 27 min 24 s, of which signoff/blongm.toml 21.5 min of
    rows and 3.2 min of planted faults.

## 13 Authority at the slow end

Figures come from the transconductor's block bench gmneg_rs (`signoff sim
benches/blocks/gmneg.toml gmneg_rs`, schematic, on cgmref's own I_B and vcm), from
`signoff sim signoff/blongm.toml BENCH` on the whole amplifier with the OTA and the
transconductor extracted, and from the sign-off run of this revision, as each item says.
eps is 1 - g_n/(G1 + G2) at code 8; its move from the value at 27 C and 0.6 V of the same
corner is what the trim cannot take out (the gain moves by about -S times it).

1. **At ss, 0 C, 0.55 V every loop stood at its rail** (review R25). With the tails on vdd,
   the pair needs 288 mV of V_SG at ss_cold_rlow with its well at 266 mV of forward bias,
   so the tails keep 32 mV of V_SD and the well has no range left. At the fast end the same
   pair has 90 mV of V_SD at 70 C and 0.55 V with the well 20 mV from vdd. Three structures
   were compared on gmneg_rs before one was built (Table 13.1): the pair at half its L
   (A1, W/L twice), the pair at half its L and twice its W (A2, four times the W/L), and the
   tails moved into the pair's driven n-well with the loads at 6/6 (T1, the structure of
   section 12 item 1).

   Table 13.1. Move of eps from 27 C, 0.6 V, and pair and tail V_SD at 0.55 V

   | structure | ss_cold_rlow, 0 C | ss_cold, 0 C | tt, 0 C / 70 C | ff_hot_rhigh, 70 C | pair V_SD at ff_hot_rhigh, 70 C | tail V_SD at ss_cold_rlow, 0 C |
   |---|---|---|---|---|---|---|
   | tails on vdd (the design before) | +13.9% | +7.3% | +3.4 / +0.3% | +6.7% | 90 mV | 32 mV |
   | A1: pair L 0.5 | +7.6% | +3.3% | -0.8 / +11.5% | +69.5% | 40 mV | 57 mV |
   | A2: pair L 0.5, W twice | +6.7% | +2.6% | -1.8 / +19.3% | +132% | 26 mV | 68 mV |
   | T1: tails in the pair's n-well (clamp on vdd) | -1.9% | -1.0% | +0.7 / -0.04% | +4.1% | 90 mV | 29 mV |

   Cause: the pair's V_SD equals its V_SG, and over 0 to 70 C its V_SG moves about 150 mV
   while vdd - vcm stays near 0.3 V. A wider or shorter pair moves the whole window toward
   the slow end and leaves the pair in triode at 70 C. With the tails in the same well, the
   well's forward bias at ss strengthens the tails as much as the pair and its reverse bias
   at 70 C weakens both, so the replica keeps the current where the tails are in triode.
   Kept: T1. The tails still run at 20 to 30 mV of V_SD at ss, 0 C, 0.55 V and the well
   still reaches its clamp there, so the authority targets of revision 4 are not met by
   headroom; the replica holds the current instead (items 6 and 8).
2. **Tails at L 1 compressed the trim at ff.** With every tail, the replica tail and the
   well copy at L 1 (same W, half the gate area on vtail for start-up), the trim step at
   ff_hot fell to 1.43% (gmneg_lsb, schematic; limit 1.8 to 2.0%) and eps at tt, 70 C moved
   -2.8% against -1.7%. Not kept; the tails stay at L 2.
3. **The replica at four units first moved g_n with the supply.** MRT, MR, MRD, MRM, MRP,
   MRQ and MRL at four times the width (four times the current and area, item 9) made
   unit_over_ib swing from 0.36 to 0.43 between 0.55 and 0.65 V (gmneg_rs, ss_cold_rlow,
   27 C). Cause: the always-on source switches MSrl and MSrt kept their one-unit width, so
   MRL sank 157 nA against 4 x 61 nA through a 0.35 um switch in weak inversion. Fix: the
   switches scaled with their devices (MSrl W 4, MSrt W 48).
4. **A switch's threshold spread reached the replica's target** (review R33). MN's always-on
   source switch MSnl (W 1, L 0.35) drops 9.5 mV at ss, 0 C, 0.55 V, and a +19 mV threshold
   draw raises that to 15.4 mV; MRL then copies MN with 6 mV less degeneration and g_n
   rises 16% (the reviewer's mismatch sample, +5.54% after trim at ss_cold_rlow, 0 C,
   0.55 V). Fix: every load and sink source switch at eight times its width (MS0l to MS3l,
   MSrl, MSnl), so each drops about 1 mV there.
5. **A trim code change took 250 to 650 us to settle** (review R32; trimstep bench at tt
   and ss_cold: 250.2 us for 7 to 8, 649.4 us for 8 to 7 with the gain swinging +14%).
   Cause: each DAC bit was switched at its gate, a W 8/L 8 gate moving between vdd and ib
   through 0.5/0.35 and 0.42/0.5 switches. Fix: every bit's gate stays on ib, and two lvt
   PMOS switches (W 1, L 0.35) steer its current to vbl or dump it to vss. trimstep on the
   extracted core: 13.7 us at tt and 13.3 us at ss_cold_rlow, the bench's shortest answer
   being 12.5 us. The base MD went to 44 units and MB to 122 so that the step stays within
   1.8 to 2.0% (gmneg_lsb, schematic: 1.83 to 1.94% at the five corners).
6. **The OTA's header gate railed at ss_cold_rlow** (46 mV; R25). Cause: its target
   current rises with 1/R_S while the inverters at ss, 0 C, 0.55 V cannot carry it. Attempts
   on the whole amplifier (extracted core): the target sink MNS 6 to 4.8 (-20%) held vh at
   140 mV there but cut the band edge at ss_cold to 97.9 kHz (row bw_18db, 100 kHz, met
   before); 5.1 gave 99.7 kHz. Kept: MNS 5.4 (-10%), band edge 101.7 kHz at ss_cold and vh
   89 mV at ss_cold_rlow. ota_s on the extracted OTA stays within 0.45 (item 10).
7. **vcm crept for 50 us at ss** (startup bench: vcm last within 2% at 48.2 us at ss_cold).
   Cause: the vcm inverter carries a few nA at ss, 0 C and drives about 2.5 pF of gates
   (the header replica, the CMFB pair and the replica pair). Fix: the inverter at eight
   times its width, same ratio (160/1 and 152/2): vcm within 2% by 23 to 26 us at ss.
8. **Start-up stayed above 50 us at ss.** Attempts, each on the startup bench with the
   extracted core, at tt / ss_cold / ss_cold_rlow:
   - T1 with items 3 and 7 and the header target at -20%: 48.9 / 57.4 / 59.0 us (the
     design before: 32.1 / 77.4 / 112.6 us); vwell and vtail settle last at tt;
   - the n-well loop at twice its current (MWT, MWD, MWS, MWM) with the tail kick's switch
     MKT at W 4: 36.3 / 55.0 / 57.9 us; vtail then overshoots its final by about 100 mV at
     ss_cold_rlow and the output common mode rings;
   - MKT back at W 1, the kick's sink MKM at W 4, and cgmref's start-up pull-up MS2 at L 5
     instead of L 20: 35.3 / 55.4 / 57.4 us, but the start-up path stayed on at ff, the
     trim picked code 1 at ff_hot and ran out of range at ff_hot_rhigh; MS2 back at L 20;
   - the tail kick sinking from kn, a node set by ib (MKP, MKN), instead of from vbl, so
     that vtail can fall before the loads come up: 35.4 / 52.9 / 56.1 us, kept;
   - the header target at -10% (item 6) and the source switches of item 4: 35.4 / 54.0 /
     69.6 us at -10% and 35.5 / 53.7 / 56.8 us at -15%, vh settling last at ss_cold_rlow;
   - on a copy with the extracted transconductor's node capacitances added to its
     schematic: the loads at L 3 (a quarter of vbl's gate area) took 11 us off at ss but put
     xp 14 mV above vcm at ss_cold_rlow (row review_vx_cm, 10 mV); the replica at eight
     units was 13 us slower; a stronger kick made no difference. None kept.

   Cause, traced on the ss_cold_rlow waveforms: a serial chain. The reference is up 19 us
   after the start of the ramp; vbl then needs about 12 us, because the loads' 650 um2 of
   gate hang on the 1 I_u of the DAC; vtail falls only once vbl is up and overshoots, the
   n-well loop following it; the OTA's CMFB and header settle last, 8 to 11 us after the
   transconductor, and vh's final approach is slow where MNS leaves saturation.

   Three later changes, each on the startup bench with the extracted core, met the row (the
   variants not kept were run on the same bench, drawn or with devices repeated in a copy of
   the extracted netlist):
   - *The OTA's header replica at four shares* (MNS 4 x 5.4, MHR 37.5, MPR 288; vh and the
     header current unchanged). MHR runs in deep triode (2.9 mV of V_SD at ss_cold_rlow), so
     only about a sixth of its g_m reaches vh, and vh's pole is MH's 2.5 pF gate over about
     0.25 uS. With four shares the header loop's crossover at ss_cold rises from 23.6 to
     70 kHz: 66.8 to 56.0 us at ss_cold_rlow and 57.0 to 55.1 us at ss_cold. Eight shares
     gave 65.3 us, because MPR's gate then slows vcm itself. Faster CMFB variants (the error
     tail MTE and the error pairs at twice or four times the width, CC1 and CC2 at half
     area) settled the output common mode by 45.8 us at ss_cold but pushed vh and vtail out
     at ss_cold_rlow (58 to 60 us); none kept. MNS keeps its 5.4 um fingers: a single
     21.6 um finger falls in another model bin and set vh to 47.9 mV at ss_cold_rlow.
   - *The tail kick sinks vtail from kn until vbl is up.* MKT, MKD, MKR and their two
     capacitors went out; MKM (W 2) sinks vtail from kn and MKV (W 24, gate on vbl) takes
     kn's current once vbl nears its final value. The ib kick pulls harder and ends as vbl
     arrives (CKICK 9 x 9 um, MKS W 2.84). Cause, traced on the ss waveforms: the old kick
     let vtail sit at 290 to 330 mV until vbl came up, then collapse to 69 mV (final 153 mV)
     under the replica's sink, dragging vwell 27 to 35 mV down, and vwell climbed back at the
     well loop's pace; and ib's kick lasted until 48 us because MKS drained the kick node
     slowly. ss_cold 57.0 to 43.8 us, the transconductor's nodes at ss_cold_rlow 48.0 to
     35.3 us, tt 48.8 to 49.3 us. Sixteen variants were run (kick strengths, a kick from rd,
     a switch on MWT's source, a hold on satsense); the others were slower at one of the two
     slow corners.
   - *The vcm inverter at sixteen times the unit* (320/1 and 304/2). With the two changes
     above, vh at ss_cold_rlow follows vcm about 18 times over (+14.0 mV against -0.77 mV at
     45 us), so its 2% band needs vcm within 0.1 mV, and vcm's tail had a time constant of
     about 5 us. 54.3 to 48.9 us at ss_cold_rlow; power at tt 4.90 to 5.19 uW, the
     inverter's 4 uA at ff_hot doubled. The OTA's block benches and its ota_s bench hold a
     copy of this inverter as their vcm source; the copies were first left at eight units
     and now follow (ota_s 0.340 to 0.398 at the five corners either way).
   With the three: 49.3 / 44.9 / 17.3 / 48.9 / 20.9 us at tt / ss_cold / ff_hot /
   ss_cold_rlow / ff_hot_rhigh (startup bench). The margin is 0.7 us at tt, where the n-well
   lags vdd by about 180 mV after the ramp and creeps to its final value with a time
   constant of 15 to 20 us, and 1.1 us at ss_cold_rlow, where vh is last.
9. **Seven weak-inversion ratios set g_n** (R26). Kept: the replica loop (MRT, MR, MRD,
   MRM, MRP, MRQ, MRL) at four units of current and area, so its mirror poles stay put and
   its area terms halve (+0.32 uW at tt). `make mismatch` (50 samples, tt, extracted,
   doc/mismatch.md run A4): sigma of the untrimmed gain 1.58% (2.45% before), mean +0.36%,
   samples -3.00 to +4.24% against a reach of -4.26 to +4.00% at tt. Every sample lies
   inside the reach, the highest by 0.02%, not by half a step, and sigma is above the 0.9%
   that the present step asks for. Not met; see item 13.
10. **ota_s with the lower header target** (ota.toml, extracted): the target at -20% gave
    0.433 at ss_cold_rlow on the schematic against 0.45; at -10% see item 13.
11. **The gain depends on the source common mode** (R30, R31; cm bench, extracted core).
    At ss_cold_rlow the source 25 mV above vcm gives -10.0% after trim (-1.79% at vcm),
    and 25 mV below puts the CMFB footer gate 13.5 mV from vdd with the output common mode
    66 mV high; at tt the worst is -1.30%. Cause: the tails at ss run at 20 to 30 mV of V_SD,
    and a rise of xp's common mode takes that from them. The fix that was designed, not
    built: a loop on xp + xn against vcm that drives the loads' gates apart from vbl, so
    the loads take the source's offset current and the pair keeps its V_SG. The rows
    gain_err_cm and cm_vf_rail stay in signoff/pending.
12. **Benches read one another's trim records, the stab bench assumed away right-half-plane
    poles, and the function row at ff_hot_rhigh had an untraced cause** (R27 to R29).
    - The records of section 12 item 4 were taken out: a run's trim code came from
      whichever run of its die came first, and the records outlived the runs. Each run now
      sweeps its own die in its own image (about 38 s of CPU more per ac point at tt).
      Two savings leave every figure unchanged: the ac bench takes its 1 kHz gain, its
      operating point and its band from one sweep (3 s a run), and the pm bench keeps only
      the vectors it reads (392 to 375 s at tt, same margins and loop files).
    - The stab bench now opens each loop for AC (a 1e15 H series inductor with 1e6 F from
      the load side, or a common-mode choke at the OTA's outputs), reads the other loops of
      its block in turn, and counts P = P0 - sum of N_ccw(1 + L_k) before it reads the loop
      Nyquist-wise. Rerun at tt on the tails-in-well design of section 12 item 1, the
      replica loop reads +53.1 deg at 0 dB and +59.5 deg at 18 dB with P = 2 (with the
      replica loop open, the well loop has L(0) = 40 and crosses -180 deg near 10 kHz at
      |L| = 2.7), where the old bench read -59.5 deg. The same rerun found that the 18 dB
      internal loops were read with the source EMF still exciting; each probe now switches
      it off first (cmfb 57.4 to 57.3 deg, the row's minimum unchanged).
    - The function row's -3.84% at 0 dB at ff_hot_rhigh was split by runs of its own: at
      70 C and 0.55 V the 0 dB gain at 1 kHz is already 3.25% low (the ac rows measure
      18 dB only), because 0.92 G_F stays uncancelled at the virtual ground against an OTA
      gain of 27 (the three switched-off cells add 0.37 G_F, their common sources floating
      20 mV above the virtual ground; the off gain switches 0.35 G_F; the on cell loses
      8%), while one trim code moves the 0 dB gain by only 0.13%. The band edge costs 0.59
      to 0.62% at 10 kHz at every setting, and at 18 dB the 287 mVpp tone loses 0.71% more
      to compression at the crest (R18). The windows, the logic, the ramp, the time step
      and the tone estimator account for 0.01% or less. The fix belongs to the fast end:
      cells and gain switches that are off at ff and 70 C, with the band edge and crest
      headroom.
13. **The sign-off run of this revision** (`.ci/run` on a clean clone of e2bf4f3 with an
    empty HOME, 29 min 4 s). signoff/blongm.toml ends SIGNOFF OPEN with 19 of 25 items met,
    among them gain_err_18db (-2.45 to +0.90% at all 45 points), startup (49.3 / 44.9 /
    17.3 / 48.9 / 20.9 us at tt / ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh),
    model_sweep (-2.37 to +0.51%) and gain_err_18db_mismatch (every one of the 16 runs in
    range, -0.82 to +0.62% after trim). signoff/gmneg.toml ends SIGNOFF PASS with gmneg_lsb
    1.828 to 1.896%, and signoff/ota.toml SIGNOFF PASS with ota_s 0.340 to 0.398 (limit
    0.45). Still missed, and in signoff/pending: function, bw_18db, thd_18db and noise_18db
    at ff_hot_rhigh (the fast end), and the project's rows gain_err_cm and cm_vf_rail at the
    slow corners (item 11). The untrimmed spread (item 9) is not a row of the sign-off and
    stays above the 0.9% that the reach holds at +-3 sigma.
14. **CI time without the trim records** (R27). With every run sweeping its own die, each
    run of the whole amplifier spends 17 operating points on its trim (about 4 s each at tt
    with the drawn core, 365 to 670 Newton iterations of dynamic gmin stepping), and the
    sign-off's 117 runs that trim spend about 130 CPU minutes there (estimated at 4 s an
    operating point; the CPU time of the whole run was not measured). Three attempts, on the
    design before the start-up changes of item 8; the solver settings were compared on a
    plain deck of the whole amplifier (extracted core) at 13 points of a corner (codes 0, 5,
    8, 11 and 15 at the trim point, code 8 at 0 and 18 dB at the four supply and temperature
    extremes):
    - fbb read from an operating point at each setting and code instead of a 20 us
      transient (its inputs are at DC): outp 0.28728951 V against 0.28728950 V at tt,
      18 dB, the fbb bench at tt 5 min 44 s to 3 min 42 s with the same 240.61 mV. Kept;
    - gmin stepping with a factor of 3 or 5, or 20 static steps (tt and ss_cold): the same
      solutions within 4 uV, and 4968 to 7667 iterations over the 13 points against 5560 at
      tt and 6340 to 6389 against 6212 at ss_cold; a factor of 100 took more at tt. Not
      kept;
    - source stepping alone (gmin stepping off, 20 steps; five corners): a third of the
      iterations at ss_cold, but at tt, ss_cold_rlow and ff_hot_rhigh it lands on a
      second solution with the outputs near vdd (outp 0.579 V, outn 0.537 V, xp 0.349 V at
      tt, 18 dB, code 0).
      Not kept. The same circuit powered by a 1 ms supply ramp (transient, tt, ss_cold_rlow
      and ff_hot_rhigh, 18 dB, code 0) ends at the operating point that gmin stepping gives
      (outp 0.28729, 0.25558 and 0.32168 V), so that ramp did not reach the second
      solution at those three points.
    `.ci/run` then took 29 min 4 s (clean clone of e2bf4f3) and 41 min 4 s (clean clone of
    6851113, the same figures), the second with every bench about 30% slower, the untouched
    logic flow's too (137 to 215 s). The bound of 40 minutes is not held with margin.
    A warm start from the previous code's solution needs nodesets, which ngspice takes only
    when the deck is parsed again, and a second parse breaks the rule that a trim sweep and
    its measurement see one mismatch draw (R9); it was not tried.

## 14 Start-up at every gain setting

The start-up bench first ran the 18 dB setting alone. It now runs 0, 6, 12 and 18 dB in
turn on one die and reports the worst, with its setting and the node that settles last.
Figures come from `signoff sim signoff/blongm.toml startup` and `stab` with the OTA and the
transconductor extracted, and, for the variants not kept, from copies of the extracted
netlists with devices repeated or scaled and ideal capacitors added, run with the bench's
own code at the production trim's code.

1. **Start-up at 0 dB took longer than 50 us.** At 0 dB the bench read 55.6 us at ss_cold
   (vf last), 52.9 us at tt (vwell last) and 51.0 us at ss_cold_rlow (vf last), where 18 dB
   had read 44.9, 49.3 and 48.9 us. Two slow modes are the cause.
   - At ss the CMFB loop has a DC gain of 17 and crosses over at 12.5 kHz at 0 dB, against
     50 and 21 kHz at 18 dB (stab bench, ss_cold). At 0 dB the feedback network returns
     half of the output common mode to the inverters' gates (with the CMFB open, that loop
     reads L(0) = 10 at 0 dB and 1.9 at 18 dB), so the OTA's common-mode output resistance
     is lower. The crossover follows the loop gain at ss, so vf's own capacitance, not the
     Miller term, sets the dominant pole there. vf and the output common mode then close in
     with a time constant of about 14 us. At ff_hot the crossover is 155 kHz at both
     settings (55 deg), as a Miller-set pole gives, so a faster error amplifier alone costs
     margin there.
   - At tt the pair's n-well approaches its final value with a time constant of about 17 us.
     With the replica loop closed the well loop's gain is 0.07, so vwell moves at the pace
     of the well's capacitance against the output conductance of MWM and MWS, and at 0 dB it
     starts further from its final value.

   Attempts on the CMFB, at ss_cold and 0 dB for start-up and at ff_hot for the CMFB margin:
   - the error amplifier at twice its current (MTE, ME1A to ME2B, MEN1 and MEN2 at twice
     their width): 41.3 us, but 32.6 deg at 265 kHz at ff_hot;
   - the same with 0.3 or 0.6 pF across each sense resistor, whose zero takes out the pole
     of the sense resistors on cms: 47.4 and 51.7 deg; 0.6 pF alone gives 62.0 deg;
   - 1.5 times the current with 0.6 pF: 45.5 us, 56.5 deg;
   - twice the current, 0.6 pF and the Miller capacitors at 1.5 times their area: 44.2 us,
     61.9 deg. Kept, drawn as MTE W 12.8, ME1A to ME2B W 30.8 (two fingers each), MEN1 and
     MEN2 W 6, CC1 and CC2 16 x 16 um, and CS1 and CS2 14.5 x 20.3 um over the sense
     resistors.

   Attempts on the well loop, at tt and 0 dB for start-up, with the stab bench at the five
   corners:
   - MWT, MWD, MWS and MWM at twice their current: 38.7 us, but at ss_cold and 0 dB the
     stab bench read the replica loop with two counterclockwise encirclements and P = 0
     (-70.8 deg). With vtail held the well loop sits at the edge of its own stability at
     ss_cold, and its count of encirclements flips between runs;
   - all four at 1.5 times: 44.5 us, counts consistent at the five corners, but MWT would
     need 10.5 tail fingers;
   - MWS and MWM at 10/7, MWT and MWD unchanged: 45.7 us, but the well loop alone came
     within |1 + L| = 0.013 of -1 at ss_cold (0.152 before), and the stab bench read
     -65.6 deg at 18 dB there;
   - MWT and MWM at 10/7 (MWT ten tail fingers, W 75; MWM W 68.56), MWD, MWS and the switch
     MSwt unchanged: 45.5 us, |1 + L| 0.117 to 0.150 at ss_cold. Kept. MSwt then drops
     28 mV instead of 22 mV at ss_cold_rlow, and vwell moves by 0.2 mV.
2. **The drawn OTA and transconductor did not first follow the new sizes** (`make layout`,
   `signoff run signoff/ota.toml` and `signoff/gmneg.toml`).
   - MEN1 and MEN2 at two fingers of 3 um widened the deep n-well's side column, whose
     lines then took every place over the header slice XMHR ("no place for vh over XMHR").
     Fix: one finger of 6 um each, the row as wide as before.
   - The sense capacitors first shorted outp and outn to cms (LVS). Cause: the MIM
     generator brings the bottom plate up to metal4 in a via strip along one side, and the
     metal4 jog from XCS1's top plate to the outp line crossed that strip. Fix: XCS1 turned
     over so that both strips face outward.
   - MSwt scaled with MWT to 10/7 of a unit needed a finger width unlike the other tail
     switches (two fingers of 8.57 um) or an odd count (three of 6 um); the PMOS switch
     array takes even counts of one width. The kept design leaves MSwt at one unit (item 1).
3. **Four settings made the start-up bench four times longer.** The transient's step of
   0.05 us set the largest time step. At 0.25 us the bench reads 45.94 us against 45.89 us
   at ss_cold_rlow and 18 dB, and 44.75 against 44.67 us at 0 dB, in a fifth of the time.
   Kept.
4. **One mismatch sample of the sign-off ends out of trim range.** In the sign-off run of this
   revision, sample 7 of the mismatch row reads -4.27% at code 8 (tt, 27 C, 0.6 V) and ends
   at code 15 at 0 and 70 C; the other seven end at -0.72 to +0.56% after trim. The changed
   layouts change the order of the extracted devices, so the samples are other dies than
   those of the run before, which all ended in range. `make mismatch` on this revision (run
   A5 of doc/mismatch.md) gives sigma 1.54% and mean -0.11% against 1.58% and +0.36% in run
   A4, with sample 7 the lowest of the 50 and the only one beyond -3.5%. The cause is the
   reach of the 4-bit trim against the untrimmed spread (section 13 item 9, R26, R37), not a
   shift that the start-up change made; a check at tt puts the gain at code 8 at +0.104%
   before and after it, and a 10 mV threshold draw on MSwt moves it by 0.0002%. The row
   gain_err_18db_mismatch stands in signoff/pending; no fix has been attempted.

With these changes the sign-off run of this revision reads start-up 44.9 / 45.1 / 17.3 /
47.0 / 20.9 us at tt / ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh, the worst settings
being 0, 0, 18, 18 and 18 dB and the last nodes vwell, vf, vbl, vh and vbl. The CMFB margin
is 64.7 deg at tt and 64.4 deg at ff_hot, and the least internal loop margin 55.6 deg (the
replica loop at tt, 59.7 deg before). The rows met before stay met except the mismatch row
of item 4. The band edge at ss_cold falls from 101.8 to 100.3 kHz, 0.3 kHz above its
limit, the main loop's phase margin at ss_cold_rlow from 60.8 to 58.7 deg, and power at tt
rises from 5.19 to 5.26 uW. The sense capacitors put 0.3 pF between the outputs; how much of
the band edge's fall is theirs was not run separately. Of the listed misses,
THD at ff_hot_rhigh moves from -37.4 to -37.3 dB, the function row from -3.97 to -3.98%,
gain_err_cm from -10.28 to -10.31% and cm_vf_rail from 10.1 to 10.2 mV; bandwidth at
ff_hot_rhigh rises from 84.2 to 86.2 kHz and noise stays at 40.04 uV.

5. **CI took 64 min 14 s** (`.ci/run` on a clean clone of b8fdb49 with an empty HOME, every
   figure equal to the sign-off run of a21e52a), against 29 min 4 s and 41 min 4 s before
   the start-up change. Run alone, one after the other on this machine, the ac bench at tt
   (one point) took 93.4 s on 51b4904 and 87.6 s on this revision, and the start-up bench at
   tt 142.5 s and 132.1 s, so the change adds no CPU time. The untouched logic flow took
   291 s in this CI run against 137 and 215 s before. A second run on a clean clone of
   ed37ab1 took 56 min 4 s with the same figures. The bound of 40 minutes is not held; no
   change that shortens CI was made here.
