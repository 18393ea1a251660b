# Design failures

Each failure met while designing blongm: what failed, its cause, its fix. Figures
come from schematic simulations (ngspice, SKY130 models) of the bench named.

## ota (first cut)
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

## gmneg (first cut)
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

## cgmref, rnet, cfb (first cut)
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

## Integration (whole amplifier, first cut)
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
