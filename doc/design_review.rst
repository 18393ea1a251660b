Design review table
===================

1 Scope
-------

The table lists each finding of the design review of the plan (R1 to R12), of the review of
its revision 2 (R13 to R17), of the second review (cases 1 and 2), of the third review, of
the corner-closed design at the crossings of process and passives (R18 to R24), of the
fourth review, of the five-corner design (R25 to R32), and of the review of the slow-end
structure, read on its schematic by a reader who had no part in it (R33 to R37), and one
fault found in the design since, start-up at every gain setting (R38). Each row
gives the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its result. Severity is *high* where a binding row fails without the fix, *medium* where
a budget is exceeded but the row can still hold, and *low* where a method or a record is at
fault.

All figures are from schematic simulations (ngspice, SKY130 models) unless marked
*extracted*. The runs named are:

- **signoff**: ``signoff run signoff/blongm.toml`` (whole amplifier at the five corners of
  the lock: tt, ss_cold, ff_hot, ss_cold_rlow = ss, 0.55 V, 0 C with low R and C, and
  ff_hot_rhigh = ff, 0.55 V, 70 C with high R and C; each bench's figures in
  build/signoff/blongm/spec/BENCH/CORNER/command.log). Figures given as five values are in
  the order tt / ss_cold / ff_hot / ss_cold_rlow / ff_hot_rhigh. Those of row R38 come from
  the sign-off run of a21e52a, which starts up at every gain setting. Those after "This
  revision" in the rows before it and those of rows R25 to R37 come from the run made by
  ``.ci/run`` on a clean clone of e2bf4f3, the revision before it (29 min 4 s for the whole
  of CI); other five-value figures come from the
  five-corner run of the revision before (a clean clone of fad90fc), and those given as
  three values from the three-corner run before that;
- **ota**, **gmneg**: ``signoff run signoff/ota.toml`` and ``signoff run signoff/gmneg.toml``
  (drawn blocks, extracted);
- **blocks**: ``make blocks`` (block benches of ``benches/blocks/*.toml``; the five
  corners of the lock, and ff_hot_low = ff, 0.55 V, 70 C in the revision before), output in
  build/blocks.txt;
- **mismatch**: ``make mismatch`` and ``make mismatch-split`` (doc/mismatch.md, runs A to G);
- **crossings**: ``make crossings`` (doc/crossings.md);
- **model grid**: ``make model-grid`` (doc/model.md);
- **pytest**: ``make test``.

2 Findings
----------

Table 1 holds the findings, their fixes and their results.

.. list-table:: Table 1. Findings, fixes and the runs that cover them
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - pfet_01v8_lvt moves more than forward body bias can absorb: at (ss, 0 C, 0.55 V) the bulk loops clamp and the OTA's gm falls near 5 uS
     - high
     - Common modes follow vcm, a replica trip point; the OTA's current is set by a header from a replica loop and its common mode by a footer, with fixed bulk biases; the transconductor's n-well is driven by its own loop
     - blocks: ota_op, ota_ac, gmneg_rs; signoff: fbb_max, loops, gain_err_18db
     - Three corners: fbb_max 260.5 / 290.1 / 221.2 mV; loops >= 51.8 deg; gain_err_18db -2.98 to +1.22%. Reopened by R22. Five corners (extracted core): fbb_max 240.6 / 275.0 / 198.5 / 283.1 / 187.5 mV; loops 57.2 / 76.8 / 53.1 / 90.2 / 61.0 deg; gain_err_18db -2.93 to +1.20% at 44 of 45 points, -5.48% at ss_cold_rlow, 0 C, 0.55 V (R19). This revision (sign-off run of e2bf4f3, extracted core): fbb_max 240.6 / 275.0 / 198.5 / 283.1 / 187.6 mV; loops 59.7 / 70.0 / 55.2 / 69.4 / 62.1 deg; gain_err_18db -2.45 to +0.90% at all 45 points. Closed
   * - R2
     - S >= 9/A0 = 0.51 at A0 = 25 dB, so the error budget sums to 3.3 to 3.5%
     - high
     - Superseded by R13
     - blocks: ota_ac; ota: ota_s
     - See R13
   * - R3
     - A 4-bit trim with code 8 nominal cannot reach the stated range at LSB 1.5%, and 2.5% quantizes to 1.25%
     - high
     - LSB and nominal code set by R15; a least error at code 0 or 15 is an error
     - pytest: test_trim.py; signoff: ac prints trim_code and the untrimmed error
     - Tests pass; trimmed codes 7 / 8 / 8 / 9 / 7; untrimmed error at the trim point +0.33 / +0.06 / -0.08 / -0.61 / +0.50% against a reach of about -3.7 to +4.1% (doc/mismatch.md, run D). Reopened by R22 and R23: under mismatch 3 of 8 samples end out of range (R23). This revision (sign-off run of e2bf4f3, extracted core): trimmed codes 8 / 8 / 8 / 9 / 7; every one of the 16 mismatch runs in range. Closed
   * - R4
     - gm2 <= 0.3 gm1 in the transconductor's loads needs 0.25 V of V_DSsat at 0.6 V
     - medium
     - Budget gm2/gm1 = 0.8; loads L = 12 um
     - blocks: gmneg_noise; signoff: noise_18db
     - gm2/gm1 0.94 (over the 0.8 assumed); noise_18db 33.5 / 32.8 / 35.5 uV (limit 40). Row met
   * - R5
     - Gain switches in weak inversion drift 9 times over the sweep, about 4.5% of gain
     - high
     - Native nfet_03v3_nvt switches with the gate at vdd; the rnet switch replica in R_S was removed with the three-branch reference (share left 0.26%)
     - blocks: rnet_r; crossings: rnet_r
     - Share 0.26% (tt), change to the far points <= 0.17%; at the crossings <= 0.22%. Gain switches' mismatch: share sigma <= 0.007% over 30 samples, so they stay single instances with m. Closed
   * - R6
     - Trimming away the 2 kOhm source leaves r(1 - S/S_trim), about +4% at ss_cold
     - medium
     - The source is taken up in the R_in branch values; the trim aims at eps = 0
     - blocks: rnet_r ratio_err; signoff: ac at 27 C/0.6 V
     - Ratio error <= 0.001% at tt, +0.19% at ss_cold, -0.26% at (ff, 70 C, 0.55 V); trimmed error at 27 C/0.6 V -0.23 / +0.06 / -0.16%. Closed
   * - R7
     - The slope factor n moves 1.35 to 1.44 with the bulk, about +-3% of eps unless it cancels
     - high
     - The reference's gm device is the pair's type, L and density (three-branch core, R_S in the K device's source)
     - signoff: review_n_cancel, gain_err_18db at 0 and 70 C; blocks: gmneg_rs
     - gm R_S 1.341 / 1.327 / 1.363 (ln 4 = 1.386 +-5%); the pair's well moves +147 to -112 mV within a corner while the reference's device stays unbiased, which leaves -5.9% / -6.5% of g_n R_S drift at two points (R17). Partly open
   * - R8
     - The main loop has one open-loop RHP pole near the trimmed code, so a Bode reading is wrong
     - high
     - Nyquist-aware margin, kicked transients at every other code
     - pytest: test_margin.py; signoff: pm, latch
     - Three corners: pm 70.3 / 64.1 / 80.9 deg, no latched code. Five corners (extracted core): 71.1 / 64.3 / 80.8 / 62.6 / 84.2 deg, no latched code. This revision (sign-off run of e2bf4f3, extracted core): 69.0 / 62.5 / 79.9 / 60.8 / 83.5 deg, no latched code. Closed
   * - R9
     - A trim sweep could see a different die at each code
     - high
     - One ngspice image a sample; the first code is repeated and checked
     - pytest; signoff: gain_err_18db_mismatch
     - No repeated code moved. A run that reads another run's trim record of the same die measures the held code again and must find the same gain within 1e-4 (doc/failures.md section 12 item 4); none differed. Row gain_err_18db_mismatch: 3 of 8 samples out of trim range (R23). The trim records are gone (R27): each run sweeps its own die in its own image, and the repeated first code is still checked. This revision (sign-off run of e2bf4f3, extracted core): the 16 mismatch runs end at -0.82 to +0.62% after trim. Closed
   * - R10
     - The model's temperature sweep had no temperature in it
     - medium
     - Block runs at 27 C/0.6 V and at 0, 27 and 70 C at the corner's supply; g_n R_S
       interpolated in T; R_F, R_in, R_S on the kit's res_high_po tempco
     - signoff: model_18db, model_sweep; make model-grid (doc/model.md)
     - *extracted*: 0.0036 / 0.065 / 0.0031 dB (limit 0.1); sweep -0.71 / -2.24 / -0.53%
       (limit +-3). Closed
   * - R11
     - Benches measured at code 8 instead of the trimmed code
     - high
     - Every amplifier bench trims first and prints trim_code
     - signoff: every bench
     - trim_code printed by all ten amplifier benches (model included). Closed
   * - R12
     - Passive budgets were short (R 3.0 MOhm a side, MIM +11.5%)
     - low
     - Areas as budgeted; C_F now 0.25 pF because the OTA's C_gd and drawn wiring lie across it
     - signoff: bw_18db; crossings: cfb_ac
     - Three corners: bw_18db 125.6 / 104.5 / 122.2 kHz. Reopened by R22. Five corners (extracted core): 127.0 / 105.6 / 123.9 / 137.7 / 84.3 kHz; ff_hot_rhigh is R20, the next issue's work. This revision (sign-off run of e2bf4f3, extracted core): 125.4 / 101.8 / 124.0 / 133.9 / 84.2 kHz. Open (next issue)
   * - R13
     - S cannot reach 0.3 at gm = 40 uS because g_o grows with width
     - high
     - Inverters sized at the worst point (PMOS 2300/2, NMOS 3000/1) with a header and footer; 2 MOhm CM sense resistors load each output by 0.5 uS
     - blocks: ota_ac at every corner and point; ota: ota_s (extracted)
     - ota_s 0.327 / 0.356 / 0.342 (extracted, limit 0.45); 0.266 to 0.352 over the block points; 0.39 at (ff, 70 C, 0.55 V) and the passive crossings. Met within 0.45, 0.3 missed at three points
   * - R14
     - A PMOS pair with a saturated tail cannot span the pfet_01v8_lvt spread
     - high
     - Tails may enter triode; the pair's n-well is driven by a loop from 0.3 V forward to reverse; 0.8 nA a square
     - blocks: gmneg_rs at every corner and (ff, 70 C, 0.55 V); signoff: review_vx_cm
     - Three corners and ff_hot_low: pair V_SD 228 / 275 / 106 / 94.5 mV; well bias -10 / +278 / -160 / -112 mV. Reopened by R22. Five corners: review_vx_cm 0.78 / 2.78 / -2.17 / 1.46 / -1.00 mV (limit +-10). At ss_cold_rlow, 0 C, 0.55 V the tails keep 31 mV of V_SD and the well stands at its clamp (gmneg_rs, schematic), so g_n R_S drifts -14.1% there and the window does not span that point (R19). Open
   * - R15
     - The 4-bit trim cannot reach +-3 sigma of the allowed mismatch
     - high
     - Reference core >= 150 um2 a device; nominal g_n between codes 7 and 8; LSB 1.8 to 2.0%
     - blocks: cgmref_op (300 samples), gmneg_gn; gmneg: gmneg_lsb; signoff: gain_err_18db_mismatch
     - sigma(I_B) 2.51% after the reference's change (3.32% before; 1.3% budgeted); LSB 1.900 / 1.619 / 1.903 / 1.619 / 1.894% (gmneg, extracted; ss_cold and ss_cold_rlow missed); g_n 11.17 and 11.39 uS at codes 7 and 8 (11.25 target); 3 of 8 mismatch samples out of range (R23). This revision (sign-off run of e2bf4f3, extracted core): LSB 1.828 / 1.865 / 1.896 / 1.865 / 1.881% (gmneg, extracted), every mismatch run in range; sigma(I_B) not rerun. Closed
   * - R16
     - A 15 kHz CMFB crossover cannot give start-up within 50 us
     - high
     - CMFB on a footer with Miller capacitors; start-up aids in the transconductor; cells switched at their sources
     - signoff: startup, loops
     - Three corners: 37.4 / 68.4 / 43.9 us. Five corners (extracted core): 32.1 / 77.4 / 44.2 / 112.6 / 27.6 us, the OTA's vh the slowest node at ss_cold; attempts in doc/failures.md section 12 item 7. This revision (sign-off run of e2bf4f3, extracted core): 49.3 / 44.9 / 17.3 / 48.9 / 20.9 us (section 13 item 8). Closed
   * - R17
     - Holding I_B and g_n/I_B flat over temperature leaves eps -9.9 to +12.5%
     - high
     - Budget g_n R_S (+-4%) and I_B's supply sensitivity (+-2%)
     - blocks: gmneg_rs, cgmref_op at every corner and point
     - I_B over 0.55 to 0.65 V within +-1.01% (cgmref_op, five corners, 1.00% at ss_cold_rlow); g_n R_S drift -3.8 / +1.8% at tt, -5.9% at ss_cold, -6.5% at (ff, 70 C, 0.55 V), and -14.1% at ss_cold_rlow, 0 C, 0.55 V (R19). Open at three points
   * - Case 1
     - The transconductor's bulk loop has about a third of the range it needs (pair current spread about 470 times)
     - high
     - A PMOS tail per cell from a replica, and a replica-driven n-well (R14)
     - review: case1_pair_current; signoff: review_vx_cm
     - review_vx_cm 0.77 / 2.64 / -2.17 mV (limit +-10). Closed
   * - Case 2
     - The slope factor does not cancel in the textbook constant-gm loop (gm R_S 0.88 at tt)
     - high
     - Three-branch core, R_S in the K device's source, gm device at the pair's density
     - review: case2_textbook; signoff: review_n_cancel
     - 1.341 / 1.327 / 1.363 against 1.317 to 1.455. Closed
   * - R18
     - THD fails with fast transistors at the low supply: -39.1 dB (ff, 70 C, 0.55 V, low R and C) and -36.8 dB with high R and C; the PMOS keeps 64 mV of V_SD at the output crest
     - high
     - None in this revision: crest headroom (the PMOS's well toward zero bias at the fast end, a higher density, or the output common mode centred) is the next issue's work
     - signoff: thd_18db at the five corners
     - -59.8 / -65.0 / -44.8 / -68.2 / -37.7 dB (extracted core); missed at ff_hot_rhigh, in signoff/pending. This revision (sign-off run of e2bf4f3, extracted core): -58.8 / -63.7 / -44.3 / -66.4 / -37.4 dB. Open (next issue)
   * - R19
     - Gain error after trim fails with slow transistors and low passives: -5.34% at ss, 0 C, 0.55 V, low R and C (code 9); g_n R_S drifts -14.1% there, past the +-4% budget
     - high
     - Three attempts (doc/failures.md section 12 item 1): loads at 12/12 (start-up unsettled after 150 us); loads at 6/6 with the tails in the pair's n-well (-1.65% there, all 45 points met, but start-up at tt 58.0 us, so taken out; its replica loop's -59.5 deg comes from an open-loop pole in the right half-plane that the stab bench assumes away); loads at 6/6 with the tails on vdd (g_n R_S -15.0% there). Route (a), the reference's devices at the pair's body bias, tried in ideal form on the block bench (item 5): drift at tt -1.53 to +0.38%, but -13.3% still at ss_cold_rlow, 0 C, 0.55 V, and its well and I_B sweeps move g_n R_S by up to -37% and -17.4%, beyond the +-2% asked, so it was not built in. Route (b), a replica pair's g_m set against a res_high_po unit, was not built
     - signoff: gain_err_18db, function, model_sweep at ss_cold_rlow; blocks: gmneg_rs with its well-bias and I_B sweeps
     - gain_err_18db -5.48% at ss_cold_rlow, 0 C, 0.55 V; function -5.48%; model_sweep -5.03% (extracted core); in signoff/pending. This revision (sign-off run of e2bf4f3, extracted core): gain_err_18db -2.00 to +0.88% at ss_cold_rlow's nine points; function -1.92%; model_sweep -2.01% (R25). Closed
   * - R20
     - The band edge falls to 83 to 87 kHz with fast transistors and high passives: C_F is 14% of the capacitance across R_F there
     - high
     - None in this revision: the capacitance budget across R_F at ff_hot_rhigh is the next issue's work
     - signoff: bw_18db at ff_hot_rhigh
     - 84.3 kHz (extracted core), in signoff/pending. This revision (sign-off run of e2bf4f3, extracted core): 84.2 kHz. Open (next issue)
   * - R21
     - Forward body bias passes 300 mV with slow transistors and low passives: 302.4 mV on the well clamp MWC, 298.5 mV on the OTA's header
     - high
     - The OTA's bulk diodes MCN 160/1 and MCP 100/0.5 (header target restored by MNS 6/2); the clamp MWC 134.4 um in an n-well of its own on vdd, so that no junction of its own is forward biased while it holds vdd - vwell where the 16.8 um clamp did (a wider clamp in the pair's well met 300 mV but took the gain at ss_cold to -3.07 to -3.48%)
     - signoff: fbb_max at the five corners
     - 240.6 / 275.0 / 198.5 / 283.1 / 187.5 mV (extracted core; the OTA's header the largest at ss_cold_rlow). This revision (sign-off run of e2bf4f3, extracted core): the same to 0.1 mV. Closed
   * - R22
     - The sign-off corners paired each process with its most favourable passives, so R18 to R21 went unseen and R1, R3, R12 and R14 were marked closed on three corners
     - low
     - The lock's five corners copied; every row of the whole amplifier and the block benches run at ss_cold_rlow and ff_hot_rhigh; R1, R3, R12 and R14 reopened with the figures of the five-corner run
     - signoff: every row at the five corners; blocks
     - Run of this revision: 14 of 22 items met; the misses are listed in signoff/pending with their figures. Closed as a method; the rows it found are R18 to R21, R23 and R24
   * - R23
     - The trim's reach covers about 1.2 sigma of the mismatch: 8 samples at tt give untrimmed gains of 7.71 to 8.30, one out of range
     - high
     - The untrimmed spread split by block and device group (doc/mismatch.md): the transconductor's replica mirror gives 1.54% of gain, the reference's core 0.76%. The reference's core at twice the width and current cut sigma(I_B) from 3.32 to 2.51% (kept). A copy with the replica mirror at 16 times the area cut the full sigma to 1.22% but made the replica loop unstable, and 4 times the area needed a 2.5 pF capacitor on vtail that slowed start-up (not kept). A fifth trim bit at the same step, reaching about +-8.5%, is proposed, not built
     - mismatch: runs A to G; signoff: gain_err_18db_mismatch
     - sigma of the untrimmed gain 2.05% over 50 samples (run A2) and 2.45% on the present design (run A3, five of 50 beyond the reach of -3.7 to +4.1%); in the sign-off, 3 of 8 samples out of range (+6.3%, +5.7%, -3.6% untrimmed), the other 10 runs -0.95 to +0.68%. This revision (sign-off run of e2bf4f3, extracted core): every one of the 16 runs in range, -0.82 to +0.62% after trim; sigma 1.58% over 50 samples (run A4, R26). Row met; the spread is still above what the reach holds at +-3 sigma (R26). Open
   * - R24
     - Input-referred noise passes 40 uV with fast transistors, high passives and 70 C: 40.89 uV
     - medium
     - None in this revision: the noise budget with high R at 70 C is the next issue's work
     - signoff: noise_18db at the five corners
     - 33.5 / 32.7 / 35.5 / 27.9 / 40.87 uV (schematic row, extracted core); in signoff/pending. This revision (sign-off run of e2bf4f3, extracted core): 33.3 / 32.8 / 34.9 / 28.0 / 40.04 uV. Open (next issue)
   * - R25
     - At ss, 0 C, 0.55 V every regulation loop stood at its rail: header gate 46 mV, tail gate 56 mV, tails at 32 mV of V_SD, the well at its clamp (ss_cold_rlow); gain error after trim -5.48% there
     - high
     - Three structures compared on gmneg_rs before one was built (doc/failures.md section 13 item 1, Table 13.1); kept: the tails in the pairs' driven n-well, the replica at four units, the source switches eight times wider, the DAC's bits steered with their gates on the bias line, the OTA's header target 10% lower, the vcm inverter eight times wider (items 1 to 7)
     - signoff: gain_err_18db, startup at ss_cold and ss_cold_rlow; gmneg: gmneg_lsb; blocks: every control node's distance from its rails
     - gain_err_18db -2.45 to +0.90% at all 45 points (-5.48% before); startup 49.3 / 44.9 / 17.3 / 48.9 / 20.9 us; gmneg_lsb 1.828 to 1.896%; the header gate settles at 154 mV at ss_cold and 90 mV at ss_cold_rlow, the tail gate at 153 and 122 mV (startup bench). The tails still run at 20 to 30 mV of V_SD at ss, 0 C, 0.55 V and the well reaches its clamp there, so the authority targets are met by the replica's sensing of g_n, not by headroom (R35). Closed for the rows; the headroom targets open
   * - R26
     - Seven weak-inversion ratios lie between the reference and the tails: sigma of the untrimmed gain 2.45% (run A3), against the 0.9% that the reach holds at +-3 sigma
     - high
     - The replica loop at four units of current and area (doc/failures.md section 13 item 9); its mirror's term fell from 1.54 to 1.01% (doc/mismatch.md, Table 13). A fifth trim bit or a larger reach is not built
     - mismatch: runs A4 and B2; signoff: gain_err_18db_mismatch
     - sigma 1.58% over 50 samples (run A4, extracted), -3.00 to +4.24% against a reach of -4.26 to +4.00% at tt, every sample inside it but the highest by 0.02%; 1.62% on the schematic (run B2). In the sign-off the 16 mismatch runs end at -0.82 to +0.62% after trim. Open
   * - R27
     - Benches passed trim records to one another through build/trim_records
     - low
     - The records removed; each run sweeps its own die in its own image. The CI time was found in two savings that leave every figure unchanged (one ac sweep for gain, operating point and band; pm keeps only what it reads) and in the fbb bench reading operating points instead of transients (doc/failures.md section 13 items 12 and 14)
     - pytest: test_bench_files.py (a bench writes only in its run folder); CI time
     - No build/trim_records; test_bench_files.py passes. `.ci/run` on a clean clone of e2bf4f3 with an empty HOME: 29 min 4 s, of which 25.2 min for the rows of signoff/blongm.toml; on a clean clone of 6851113 (same figures) 41 min 4 s, every bench about 30% slower, so the 40-minute bound is not held with margin. Closed
   * - R28
     - The stab bench assumed no right-half-plane pole in a cut internal loop and read -59.5 deg for a loop that settles
     - low
     - Each loop is opened for AC by a series inductor and a capacitor from the load side (or a common-mode choke), the open-loop right-half-plane poles are counted, and the margin is read Nyquist-wise
     - pytest: test_margin.py (one right-half-plane pole, stable closed and unstable closed); signoff: loops
     - Tests pass. loops 59.7 / 70.0 / 55.2 / 69.4 / 62.1 deg. Closed
   * - R29
     - review_n_cancel 1.3192 at ss_cold_rlow against a floor of 1.317; the function row at ff_hot_rhigh -3.84% at 0 dB with an untraced cause
     - medium
     - The function row's cause traced (doc/failures.md section 13 item 12): at 70 C and 0.55 V the 0 dB gain is 3.25% low at 1 kHz, because 0.92 G_F stays uncancelled at the virtual ground against an OTA gain of 27; the band edge costs 0.6% and the crest 0.7% at 18 dB. The fix belongs to the fast end. No change to the reference, so review_n_cancel keeps its figure
     - signoff: review_n_cancel, function
     - review_n_cancel 1.341 / 1.327 / 1.363 / 1.319 / 1.370, no margin gained at ss_cold_rlow; function -0.13 / -1.50 / -0.82 / -1.92 / -3.97%, missed at ff_hot_rhigh, in signoff/pending. Open (next issue)
   * - R30
     - The gain depends on the source common mode: ss_cold, +10 mV gives -4.93% against -2.93% at vcm
     - high
     - A bench moves the source common mode to vcm +-25 mV at every corner (row gain_err_cm). The loop that holds xp + xn at vcm was designed in outline and not built (doc/failures.md section 13 item 11)
     - signoff: cm (rows gain_err_cm, cm_vf_rail)
     - gain_err_cm -1.28 / -9.02 / -0.69 / -10.28 / -3.22%, the worst with the source 25 mV above vcm; in signoff/pending. Open
   * - R31
     - The CMFB footer rails with the source common mode below vcm at ss: output common mode 113 mV high, vf 4 mV from vdd
     - high
     - As R30; not built
     - signoff: cm (row cm_vf_rail, at least 60 mV)
     - cm_vf_rail 265.5 / 18.5 / 297.0 / 10.1 / 260.7 mV; with the source 25 mV below vcm the output common mode sits 56.5 mV (ss_cold) and 77.4 mV (ss_cold_rlow) above vcm; in signoff/pending. Open
   * - R32
     - A trim code change took 200 to 500 us to settle, while the calibration logic waits 8 ADC samples
     - high
     - Every DAC bit keeps its gate on the bias line and two lvt switches steer its current (doc/failures.md section 13 item 5); the datasheet names 250 kS/s as the highest ADC rate during calibration, at which 8 samples last 32 us
     - signoff: trimstep (row trim_settle, 20 us)
     - trim_settle 12.7 / 16.4 / 12.5 / 12.5 / 14.0 us (12.5 us is the bench's shortest answer). Closed
   * - R33
     - A threshold draw of the always-on source switch MSnl (W 1, L 0.35) moved the replica's copy: +5.54% after trim at ss_cold_rlow, 0 C, 0.55 V in the reader's sample
     - high
     - Every load and sink source switch at eight times its width, so each drops about 1 mV there (doc/failures.md section 13 item 4)
     - mismatch: runs A4 and B2 (the switches fall in the tails' and sinks' groups); signoff: gain_err_18db_mismatch
     - The reader's sample was not rerun on the changed switches. In the sign-off the 16 mismatch runs end at -0.82 to +0.62% after trim. Closed
   * - R34
     - Start-up with mismatch drawn read 53.4 to 53.8 us in the reader's samples, above the 50 us row
     - high
     - The start-up changes of doc/failures.md section 13 item 8 (header replica at four shares, tail kick ended by vbl, vcm inverter at sixteen units); the start-up under mismatch is not run by the project
     - signoff: startup
     - startup without mismatch 49.3 / 44.9 / 17.3 / 48.9 / 20.9 us after the changes of section 13 item 8; the reader's samples were not rerun, and with 0.7 us of margin at tt a sample may still exceed 50 us. The startup row is met; under mismatch it is open
   * - R35
     - Authority short of revision 4: the n-well loop's gain at DC 0.09 at tt; V_DS below 4 U_T on MRM (69 mV), the reference's MN5 and MN6 (78 and 87 mV), MRQ at ff and 70 C (101 mV), the OTA's CMFB tail MTE (21 mV) and header replica MPR (7 mV)
     - medium
     - None in this revision. The replica loop senses g_n where the tails run short of headroom; the devices listed are recorded as the targets not met
     - blocks: V_DS against 4 U_T printed for every current source of the chain
     - Not rerun after the review. Open
   * - R36
     - g_n R_S tracking outside +-2%: -6.3% at ff, 70 C, 0.55 V; -47% with the well moved 150 mV
     - medium
     - None in this revision: the trim takes the offset at 27 C and 0.6 V and the whole amplifier's gain error after trim is the row that binds
     - blocks: gmneg_rs with its well and I_B sweeps; signoff: gain_err_18db
     - gain_err_18db -2.45 to +0.90% at all 45 points; the tracking itself was not rerun. Open
   * - R37
     - sigma of the untrimmed gain 1.81% over 40 samples on the schematic, and the n-well clamp MWC at 302.8 mV of forward bias in 1 of 24 samples
     - medium
     - As R26 for the spread; the clamp's forward bias under mismatch has no fix in this revision (fbb_max is judged at the five corners without mismatch)
     - mismatch: runs A4 and B2; signoff: fbb_max
     - sigma 1.58% (run A4, extracted) and 1.62% (run B2, schematic); fbb_max 283.1 mV at ss_cold_rlow without mismatch. Open
   * - R38
     - Start-up at 0 dB: 55.6 us at ss_cold, 52.9 us at tt
     - medium
     - Faster CMFB; n-well loop at 10/7 current (doc/failures.md section 14)
     - signoff: startup, every setting
     - 44.9 / 45.1 / 17.3 / 47.0 / 20.9 us. Closed

3 Cases of the second review
----------------------------

**Case 1.** One pair device at gate = drain = vcm carries 66 nA, 2.0 uA and 31 uA at
ss_cold, tt and ff_hot against the 58 nA a cell needs, a spread of about 470 times that the
bulk's factor of 4 to 8 cannot absorb (``benches/review/case1_pair_current.sp``). The
transconductor now sets each cell's current with a PMOS tail driven from a replica and moves
the pair's n-well from forward to reverse bias with a second loop.

**Case 2.** The textbook constant-gm loop with R_S in a source gives gm·R_S = 0.88 at tt
against ln 4 = 1.386, so the slope factor n does not cancel
(``benches/review/case2_textbook.sp``). The reference now uses a three-branch core in which
the gm device and the K device drain onto NMOS gate-level nodes, with R_S in the K device's
source.

4 Changes awaiting review
-------------------------

The corner work changed the architecture in four places that the third review read (R18 to
R24 come from it): the OTA's current set by a header from a replica loop, with a CMFB
footer and resistive common-mode sensing; the transconductor's cells switched at their
tails' and loads' sources, with start-up aids; the three-branch reference with R_S in the K
device's source and no switch replica; C_F of 0.25 pF with the OTA's C_gd in parallel.

The slow-end structure of doc/failures.md section 13 (the tails in the pairs' driven n-well,
the replica loop at four units, the load and sink source switches eight times wider, the DAC
bits steered with their gates on the bias line) was read before it was drawn by one reader
who had no part in it, given the specification, the plan and the schematic of the whole
amplifier; R33 to R37 are its findings. The three changes of the crossings work (section 12:
the reference's core at twice the width and current with its outputs mirrored 1:2, the OTA's
bulk diodes sized for the I_B of ss_cold_rlow, the n-well clamp MWC in an n-well of its own)
were part of that schematic.

The start-up work that followed changed the circuit in three places that no review has read
yet, each recorded with its measured reason in doc/failures.md, section 13 item 8:

- the OTA's header replica at four shares (MNS, MHR, MPR), vh and the header current
  unchanged;
- the transconductor's tail kick sinking vtail from kn until vbl is up, in place of the kick
  that ended when vtail fell, and a stronger ib kick that ends as vbl arrives;
- the reference's vcm inverter at sixteen times the unit.

The start-up work of R38 (doc/failures.md section 14) resized the OTA's CMFB error
amplifier and Miller capacitors, added a capacitor across each common-mode sense resistor,
and widened the transconductor's n-well loop tail copy MWT and push MWM. Blocks and
structure are those the review read; no review has read these changes.

Option (b) of R19, a loop that sets a replica pair's g_m against a res_high_po unit, would
be an architecture change; it was not built. The loop that holds the input common mode
(R30, R31) would be one too; it was designed in outline and not built.
