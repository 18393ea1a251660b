# Review table

Each finding of the plan's design review (R1–R12), the test or run that closes it, and
its result now. All figures are from schematic simulations (ngspice, SKY130 models,
first-cut transistors with estimated wire loads); none is from an extracted layout.
Runs named:

- **signoff run**: `signoff run signoff/blongm.toml` (the whole amplifier; figures printed
  per corner in build/signoff/blongm/spec/BENCH/CORNER/command.log).
- **make blocks**: the block benches of benches/blocks/*.toml at tt, ss_cold (ss, 0.55 V,
  0 C) and ff_hot (ff, 0.65 V, 70 C); output kept in build/blocks.txt. Block benches take
  vcm from an ideal source at the values cgmref's replica gives (0.286, 0.231, 0.338 V)
  and I_B from an ideal 100 nA source.
- **pytest**: `make test` (tests/).

"Open" means the finding is not closed yet; its row stands in signoff/pending.

| # | finding | test or run that closes it | result now | state |
|---|---|---|---|---|
| R1 | pfet_01v8_lvt spread exceeds what forward body bias can absorb | make blocks: ota_op, ota_ac, gmneg_op, gmneg_gn at the three corners; rows fbb_max, loops, gain_err_18db (signoff run) | vcm now follows the OTA inverter's zero-bias trip point (cgmref's replica is a 1/22 copy of it): 286, 231, 338 mV. OTA: tt 4.87 uA, gm 106 uS, bulks at 166/173 mV FBB; ss_cold both bulk loops clamp (vbn 0.276 V, PMOS FBB 0.248 V), current 0.61 uA, gm 11.7 uS; ff_hot both bulks at zero bias, 36 uA, output CM 65 mV high. gmneg: ff_hot g_n = -15.6 uS (the pair falls into triode), ss_cold 9.33 of 11.25 uS. fbb_max: tt 175 mV, ss_cold 261 mV. | open (stage 2) |
| R2 | the OTA's gain floor makes S too large | make blocks: ota_ac prints A0, gm and S | tt A0 35.0 dB, gm 106 uS, S 0.27; ss_cold A0 35.0 dB, gm 11.7 uS, S 1.13 (budget 1.0); ff_hot A0 34.2 dB, S 0.19 | open at ss_cold |
| R3 | trim LSB and range did not fit 4 bits | pytest: tests/test_trim.py (end-of-range tables in both orders, garbled sweeps); make blocks: gmneg_gn (LSB, g_n at codes 0 and 15); signoff run: ac prints the untrimmed error and trim_code at every point | tests pass; tt LSB 1.48% (1.45% least), g_n range -11.8% to +10.2% of code 8, monotonic; ss_cold least step 0.55% (DAC headroom 77 mV); trimmed code 6 at tt, 12 at ss_cold; 14 of 16 mismatch samples out of range (I_B alone varies 15.9% one sigma over 300 samples of cgmref_op) | open (range under mismatch, ss_cold LSB) |
| R4 | gm2 <= 0.3 gm1 impossible at 0.6 V | make blocks: gmneg_noise; row noise_18db with per-device contributions (noise bench writes them, largest first) | gm2/gm1 0.92 at tt (budget 0.8), noise factor 1.92; noise_18db 34.0 uV at tt, 31.5 uV at ss_cold (limit 40) | met at tt and ss_cold; ff_hot not measured (trim out of range) |
| R5 | gain switches in weak inversion drift 9x | make blocks: rnet_r prints switch share per branch and its change over 0/70 C and 0.55/0.65 V | native nfet_03v3_nvt switches in strong inversion: share 0.26% (tt), 0.28% (ss_cold), 0.25% (ff_hot), change from the trim point at most 0.17% (limits 0.5% and 0.3%); R_S carries a scaled replica of the always-on switch, share tracking within 0.005% | closed at block level |
| R6 | a ratio error absorbed by the trim returns elsewhere | make blocks: rnet_r ratio_err; signoff run: ac prints trim_code and the untrimmed error, trimmed error at 27 C/0.6 V per corner | the 2 kOhm source is taken up in the branch values: ratio error at tt within 0.001%; at ss_cold +0.19% and ff_hot -0.25% at 18 dB (the source does not follow the poly). Trimmed error at 27 C/0.6 V: tt -0.01%, ss_cold +0.26% | closed at tt and ss_cold; ff_hot open |
| R7 | slope-factor drift of the transconductor | rows gain_err_18db at 0 and 70 C; review_n_cancel (cgmref's gm·R_S against ln K) | the reference's gm device is the pair's (pfet_01v8_lvt, L = 0.5 um, bulk on its source) and R_S sits between gate and drain, so I·R_S = n·U_T·ln K; but at tt the trimmed error is -2.3% at 0 C and -4.1% at 70 C (0.6 V), and I_B moves with the supply (+-6.6% per 50 mV); gm·R_S 1.34 (tt), 0.94 (ss_cold), 1.82 (ff_hot) against 1.386 | open (stage 2) |
| R8 | one open-loop right-half-plane pole near the trimmed code | pytest: tests/test_margin.py (synthetic loop with one RHP pole and known margin, swapped poles, latching loop, sign, garbled input; double injection against a known circuit with a negative resistor); signoff run: pm bench (double injection at the OTA's outputs, kicked transients) | tests pass. pm: every setting at code-1, code, code+1 has one RHP pole and one counter-clockwise encirclement; worst margin 91.3 deg at tt, 66.3 deg at ss_cold; no kicked transient latched | met at tt and ss_cold; ff_hot not measured |
| R9 | a trim sweep could see a different die at each code | blongm/bench.py runs every bench in one libngspice image (sources by alter, temperature by option temp, no re-parse); pytest: the repeated first code is rejected if it moved; row gain_err_18db_mismatch | tests pass; every run repeats code 0 and checks it (no run has failed that check); the mismatch row fails on trim range, not on the repeat | open (row unmet) |
| R10 | the model's temperature sweep had no temperature in it | rows model_18db and model_sweep | the Verilog-A model is not built yet | stage 3 |
| R11 | benches measured at code 8 instead of the trimmed code | every amplifier bench (ac, thd, noise, power, pm, startup, fbb, stab, func) trims first and prints trim_code; an end code raises "trim out of range" | trim_code printed by all nine; at ff_hot every bench stops on "trim out of range" | closed |
| R12 | passive budgets were short | rnet and cfb schematics; row bw_18db at ss_cold | R per side 2.98 MOhm (800 + 798 + 794 + 394 + 194 kOhm) plus R_S 756 kOhm, res_high_po 0.69 um x 86 um units, about 1e4 um2 of body in all; C_F 22.21 x 22.21 um (493 um2) each; bw_18db 183 kHz at tt, 115 kHz at ss_cold (limit 100) | met on the schematic; area table in the datasheet (pending) |

## Cases of the second review

The cases of the second review of the plan, each checked by the shortest run that shows
it, are in [design_review.rst](design_review.rst).
