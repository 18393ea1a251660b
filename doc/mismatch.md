# blongm mismatch of the 18 dB gain

## 1 Method

The spread that the trim must take up is the spread of the untrimmed 18 dB gain, read at code
8, 27 C and 0.6 V from the source EMF to outp - outn at 1 kHz. The bench (blongm/mismatch.py,
configuration benches/mismatch.toml) runs one operating point and one AC point a sample, with
fixed seeds (sample k uses seed k). The trim is not run, and the error is given against the
design ratio of 8.

In SKY130's ngspice models, mismatch is drawn inside the kit's subcircuit of each device, as a
threshold shift of sw_mm_vth0/sqrt(W·L·mult) on every MOSFET and a sheet-resistance shift of
2.06%/sqrt(W·L·mult) on every res_high_po body (and 6.3%/sqrt(W·mult) on its heads). Every
instance therefore gets its own draw, scaled by its own area, and the draw is multiplied by
the parameter mismatch_factor as seen from the scope the device is expanded in. The group
benches use this. A `.param mismatch_factor=0` is placed in each of the five cells, and each
instance of the chosen group is wrapped in a subcircuit that sets it back to 1. The draws are
taken in the same order in either case, so sample k of a group run draws the same values for
the group's devices as sample k of the full run. The MIM capacitors and the MOSFETs' oxide
thickness carry no mismatch in these models.

The group benches rename schematic instances and therefore run on the schematic. The extracted
netlist orders its devices differently, so its sample k is another die than the schematic's
sample k, and only the statistics of the two can be compared.

## 2 Runs

Every figure in this document comes from one of the runs in Table 1. All runs are at tt except
the reach run.

Table 1. Runs

| run | command | netlist | samples |
|-----|---------|---------|---------|
| A | `make mismatch` (bench mm_all, output build/mismatch.txt), earlier cgmref | ota and gmneg extracted | 50 |
| A2 | `make mismatch` with the cgmref of Section 5.1 | ota and gmneg extracted | 50 |
| A3 | `make mismatch` after the n-well clamp MWC moved to an n-well of its own (doc/failures.md section 12 item 2) | ota and gmneg extracted | 50 |
| B | `signoff sim benches/mismatch.toml` with the twelve groups of Table 3 and mm_all, `--corner tt --schematic --samples 50 -j 3` | schematic | 50 |
| C | the same with the parts of Table 4 | schematic | 50 |
| D | `signoff sim benches/mismatch.toml mm_reach --samples 0 -j 3` (five corners) | ota and gmneg extracted | 0 |
| E | `signoff sim benches/blocks/cgmref.toml cgmref_op --corner tt --samples 300 -j 3` | schematic | 300 |
| F | `signoff sim benches/blocks/cgmref.toml cgmref_op cgmref_startup --samples 0 -j 3` (five corners) | schematic | 0 |
| G | `signoff sim signoff/blongm.toml power --corner tt` and `startup --corner ss_cold`, `--samples 0` | ota and gmneg extracted | 0 |
| A4 | `make mismatch` on the design of Section 7 (tails in the pairs' n-well, replica at four units, source switches eight times wider) | ota and gmneg extracted | 50 |
| A5 | `make mismatch` on the start-up change of doc/failures.md section 14 (faster CMFB, n-well loop at 10/7 current), commit a21e52a | ota and gmneg extracted | 50 |
| D2 | `signoff sim benches/mismatch.toml mm_reach --samples 0 -j 5` on the design of Section 7 (five corners) | ota and gmneg extracted | 0 |
| B2 | `make mismatch-split` on the design of Section 7 (commit 6ff54e9), groups and parts of Tables 12 and 13 | schematic | 50 |

Runs A to D were made with the cgmref that preceded the change of Section 5.1, and runs A2 and
G after it. Run A3 is of the present design: the clamp's move changes the order of the
extracted transconductor's devices, so sample k of run A3 is another die than sample k of
run A2. Its samples 1 to 8 are the dies of the sign-off's mismatch row, whose trimmed
figures are given in Section 6. Runs E and F and the groups ref_core and ref_mirrors of run B were repeated for
each cgmref variant of Table 5. `make mismatch-split` runs B and C together and writes
build/mismatch_split.txt.

## 3 Spread of the untrimmed gain

The untrimmed gain error at code 8 over the 50 samples of runs A and A2 is summarized in
Table 2, together with run B for comparison.

Table 2. Untrimmed 18 dB gain error at code 8, tt, 27 C, 0.6 V

| run | netlist | nominal | mean | sigma | lowest | highest |
|-----|---------|---------|------|-------|--------|---------|
| A | extracted | +0.33% | +0.59% | 2.07% | -3.58% | +4.69% |
| A2 | extracted | +0.35% | +0.44% | 2.05% | -3.46% | +4.69% |
| A3 | extracted | +0.36% | +0.51% | 2.45% | -3.63% | +6.34% |
| B | schematic | +0.33% | +0.71% | 2.15% | -2.78% | +5.50% |

The cgmref change lowers the whole spread by less than the 10% uncertainty of a sigma from 50
samples, as Table 3 leads one to expect. The standard error of each mean is about 0.3%, so the
shift of the mean from the nominal is not resolved by 50 samples. The replica group of Table 3
shifts its own mean by +0.46% and is the likely source.

## 4 Terms by block and device group

The sigma of each group's shift from the nominal, with that group alone drawing mismatch, is
listed in Table 3 (run B). The share is the term's variance over the full run's variance.

Table 3. Terms of the untrimmed gain spread (run B)

| group | devices | sigma | share |
|-------|---------|-------|-------|
| gmneg replica | MR, MRT, MRD, MRM, MRP, MRQ, well loop, kick | 1.60% | 0.56 |
| cgmref core | MP0, MP1, MPK1 to MPK4, MN3, MN4, MNX | 0.76% | 0.13 |
| gmneg DAC | MB, MD, MD0 to MD3 with switches, MN | 0.59% | 0.08 |
| gmneg sinks | ML0a to ML3b, MRL | 0.55% | 0.07 |
| cgmref mirrors | MN5, MN6 | 0.35% | 0.03 |
| gmneg tails | MT0 to MT3, cell switches and control inverters | 0.28% | 0.02 |
| rnet | every resistor and switch | 0.063% | 0.001 |
| ota | every device | 0.033% | below 0.001 |
| cgmref R_S | RS1 to RS10, RST | 0.025% | below 0.001 |
| gmneg pairs | M0a to M3b | 0.013% | below 0.001 |
| cgmref start-up, vcm replica | MS1 to MS3, MV1, MV2 | 0.006% | below 0.001 |
| cfb | C1, C2 | 0 | 0 |

The root sum of squares of the terms is 2.00% against 2.15% for the full run, and the largest
difference of one sample from the nominal plus the sum of its twelve group shifts is 0.55%.
The terms add nearly in squares, and the difference comes from the replica loop, whose
response to a large draw is not linear.

The groups with the largest terms were split further (run C). The parts are given in
Table 4.

Table 4. Parts of the largest groups (run C)

| part | devices | sigma |
|------|---------|-------|
| gmneg replica mirror | MRD, MRM (nfet 27.5/1), MRP, MRQ (pfet 16/2) | 1.54% |
| gmneg replica unit and its tail | MR, MRT | 0.68% |
| cgmref core mirror | MN3, MN4 | 0.57% |
| gmneg replica sink | MRL (nfet 3/12) | 0.55% |
| gmneg sink diode | MN (nfet 3/12) | 0.51% |
| cgmref gm device | MP1 | 0.44% |
| gmneg DAC base and bias diode | MB, MD | 0.35% |
| cgmref output mirror to gmneg | MN6 | 0.35% |
| cgmref K devices | MPK1 to MPK4 | 0.22% |
| gmneg DAC bits | MD0 to MD3 with switches | 0.10% |
| gmneg n-well loop | MWT, MWD, MWS, MWM, MWC | 0.033% |
| cgmref loop devices | MP0, MNX | 0.013% |
| gmneg cell sinks | ML0a to ML3b | 0.009% |

Every large term is a current ratio in weak inversion on the path from the reference to the
pair's tail current. The pair, the loads of the cells and the resistor ratio do not matter. By
the kit's coefficients, the mismatch of the reference's R_S is about 0.1% of R_S. The 1.77%
quoted earlier for R_S (failures section 4 item 7) was the printed r_s_kohm of cgmref_op,
which divides R_S's voltage by MP1's current and so carries the MN3 to MN4 mirror error.

## 5 Reductions

### 5.1 cgmref

Run E gives sigma(I_B) = 3.32% at ib_gm (128 nA) for the design of Tables 3 and 4. The
reference's terms come from the ratios MP1 to MPK, MN3 to MN4 and MN3 to MN6, all in weak
inversion, so they fall only with gate area. Gate area on nodes a and c sets the time
constants of the core, and the gm device's current density must follow the pair's. The kept
change therefore doubles the core's width and its current together: MP1 and MP0 are two
instances each, MPK1 to MPK8 keep K = 4, MN3 and MN4 are 80/4, MNX is 400/4, CK is 5.2 pF, MS1
is 2/0.5, and R_S is halved (RS1 to RS5 and a tail of 40.2 um). MN5 and MN6 stay 40/4 and
mirror 1:2, so both outputs keep I_B. The densities, the node time constants and the operating
points of the core are those of the earlier design. Table 5 compares the kept change with the
earlier design and with the attempts that were dropped.

Table 5. cgmref changes (schematic)

| change | sigma(I_B), run E | cgmref terms of the gain | settling after the ramp, tt / ss_cold | least V_DS margin over 4 U_T at ff_hot_rhigh | I_B over supply at ff_hot_rhigh |
|--------|------|------|------|------|------|
| earlier design | 3.32% | 0.84% | 12.0 / 14.2 us | +51 mV | 0.86% |
| kept: core at twice the width and current | 2.51% | 0.69% | 7.9 / 11.3 us | +51 mV | 0.86% |
| dropped: MP1 as two instances, MPK1 to MPK8, MN3 to MN6 at 80/4, MNX 400/4, same current | 2.03% | 0.58% | 29.3 / 29.6 us | -32 mV | 15.7% |
| dropped: the same with MNX 200/4 | not run | not run | 29.8 / 29.9 us | -12 mV | 18.8% |
| dropped: MP1 as two instances and MPK1 to MPK8 only, same current | 2.62% | not run | 27.3 / 27.1 us | -8 mV | 1.18% |
| dropped: the kept change with MN6 at 80/8 | not run | not run | 14.0 / 14.8 us | +51 mV | 0.86% |

At the same current, more gate area slows the reference's settling by about 15 us, and the
lower density of the gm device takes MN4's V_DS under 4 U_T at ff_hot_rhigh. MN6 at 80/8
mirrors 17% more than MN5 at 40/4 (151 against 129 nA at tt), since the two lengths differ in
threshold, and it slows the settling again.

The kept change gives the figures of Table 6 at the five corners of
benches/blocks/cgmref.toml. I_B and gm·R_S are those of the earlier design to within 0.2%.

Table 6. cgmref_op and cgmref_startup with the kept change (schematic)

| corner | I_B (ib_gm) | gm·R_S | I_B over 0.55 to 0.65 V | least V_DS margin | settling after the ramp | supply current |
|--------|------|------|------|------|------|------|
| tt | 128.5 nA | 1.341 | 0.91% | +153 mV | 7.9 us | 1.07 uA |
| ss_cold | 105.1 nA | 1.327 | 1.01% | +87 mV | 11.3 us | 0.88 uA |
| ff_hot | 167.4 nA | 1.363 | 0.83% | +65 mV | 4.0 us | 2.06 uA |
| ss_cold_rlow | 142.9 nA | 1.319 | 1.00% | +74 mV | 13.2 us | 1.20 uA |
| ff_hot_rhigh | 122.6 nA | 1.370 | 0.86% | +51 mV | 8.0 us | 1.21 uA |

The supply current at tt rises from 0.69 to 1.07 uA (budget 1.3 uA). gm·R_S at ss_cold_rlow
(1.319) is 0.002 above the row's floor, as it was before the change. With the ota and gmneg
extracted (run G), the supply power at tt is 4.59 uW against 4.36 uW before, and the whole
amplifier's start-up at ss_cold is 68.6 us against 68.4 us, which is set by gmneg. With the
kept change, the reference's terms of the gain are 0.58% (core) and 0.38% (MN6 against MN3) in
a run of the groups ref_core and ref_mirrors over 50 samples. MN6 is now the largest of them.

### 5.2 gmneg (measured on a copy, not committed)

A copy of the gmneg schematic was run with the replica mirror at 16 times its area (MRD and
MRM at 110/4, MRP and MRQ at 64/8, the same W/L) and the sink diode MN and the replica sink
MRL at 5/20 (2.8 times the area, W/L 0.25 as before). The results are in Table 7.

Table 7. gmneg copy against the present design (schematic, tt, 50 samples)

| figure | present | copy |
|--------|---------|------|
| nominal untrimmed error at code 8 | +0.33% | -0.28% |
| sigma of the full run | 2.15% | 1.22% |
| replica mirror term | 1.54% | 0.38% |
| replica sink term | 0.55% | 0.31% |
| sink diode term | 0.51% | 0.29% |

The replica loop's phase margin, the start-up and the five corners were not run on the copy.
The remaining gmneg terms are the replica unit and its tail (0.68%, MRT is one tail unit of 60
um²) and the DAC base (0.35%).

## 6 Reach of the trim

The trim chooses the code of least error, and a least error at code 0 or 15 is an error. With
a step L in gain per code and the nominal at code 8, an untrimmed error e is trimmed when
-6.5·L < e < 7.5·L. The reach must therefore hold

    R_up   >= 3·sigma + max(-e_corner) + L/2
    R_down >= 3·sigma + max(+e_corner) + L/2

where R_up and R_down are the gain changes from code 8 to the last codes that may be chosen
(14 and 1), e_corner is the untrimmed error at code 8 at the trim point (27 C, 0.6 V) with
each corner's process and passives, and the quantization S·LSB/2 = L/2 must not exceed 0.3%.
The figures of run D are given in Table 8.

Table 8. Trim point figures at the five corners (run D, extracted)

| corner | error at code 8 | step around code 8 | code 15 against code 8 | code 0 against code 8 |
|--------|------|------|------|------|
| tt | +0.33% | 0.564% | +4.06% | -4.32% |
| ss_cold | +0.06% | 0.573% | +4.12% | -4.38% |
| ff_hot | -0.08% | 0.558% | +4.02% | -4.28% |
| ss_cold_rlow | -0.61% | 0.571% | +4.10% | -4.37% |
| ff_hot_rhigh | +0.50% | 0.561% | +4.05% | -4.30% |

The step is 0.56 to 0.57% of gain (1.9 to 2.0% of g_n), so quantization is 0.28 to 0.29% and
the step cannot grow. The steps shrink toward code 0, so the present 4-bit DAC trims errors
from about -3.7% to +4.1%. One of the 50 samples of run A (+4.69%) lies outside it, and one of
run A2 (+4.69%). In run A3 five of the 50 lie outside it (+6.34%, +6.08%, +5.71% and +4.63%
above, -3.63% below); three of them are samples 1, 5 and 8, which end out of trim range in
the sign-off's row gain_err_18db_mismatch (the trim's least error at code 0, 0 and 15). The
spread of run A3 is about 20% wider than that of run A2, about twice the standard error of a
sigma from 50 samples; the two runs draw different dies, and no group split was run on the
present design.

The reach needed for the present spread (sigma 2.07%) and for the spread with the gmneg copy
of Section 5.2 (sigma 1.22%) is given in Table 9, with L = 0.57%.

Table 9. Reach needed

| spread | sigma | R_up | R_down | codes either side of nominal |
|--------|-------|------|--------|------|
| present | 2.07% | 7.1% | 7.0% | 12.5 |
| gmneg copy | 1.22% | 4.6% | 4.4% | 8.1 |

Neither fits the 4-bit DAC, which gives 6.5 steps upward and 7.5 downward from code 8. The
copy's shift of the nominal (-0.6%) is not included in the second row. The proposal for
gmneg's DAC is a fifth bit at the same step: base 34 units, bits of 1, 2, 4, 8 and 16 units,
nominal between codes 15 and 16, which reaches about ±8.5% of gain and covers the present
spread with margin. It moves g_n over 0.69 to 1.31 of its nominal, so every code must be
checked against latching in the pm bench, and the trim procedure, the register and the
calibration logic need a fifth trim bit. A 4-bit DAC is enough only if sigma falls to about
0.9%.

## 7 The design with the tails in the pairs' n-well

The transconductor of this revision (doc/failures.md, section 13) puts the cells' tails in
the pairs' driven n-well, runs the replica loop at four units of current and area, and
widens every load and sink source switch eight times. Its untrimmed spread is given in
Table 10, with run A3 of the design before for comparison.

Table 10. Untrimmed 18 dB gain error at code 8, tt, 27 C, 0.6 V (extracted)

| run | nominal | mean | sigma | lowest | highest |
|-----|---------|------|-------|--------|---------|
| A3 | +0.36% | +0.51% | 2.45% | -3.63% | +6.34% |
| A4 | +0.11% | +0.36% | 1.58% | -3.00% | +4.24% |
| A5 | +0.10% | -0.11% | 1.54% | -4.27% | +3.33% |

The trim point figures of run D2 are given in Table 11.

Table 11. Trim point figures at the five corners (run D2, extracted)

| corner | error at code 8 | step around code 8 | code 15 against code 8 | code 0 against code 8 |
|--------|------|------|------|------|
| tt | +0.11% | 0.555% | +4.00% | -4.26% |
| ss_cold | +0.02% | 0.572% | +4.13% | -4.39% |
| ff_hot | -0.25% | 0.548% | +3.94% | -4.20% |
| ss_cold_rlow | -0.61% | 0.573% | +4.14% | -4.39% |
| ff_hot_rhigh | +0.35% | 0.551% | +3.97% | -4.23% |

Codes 1 and 14 are the last that may be chosen, so the trim takes untrimmed errors from
about -3.5% to +3.7%. Sample 17 of run A4 (+4.24%) lies beyond it and would end at code 0;
the other 49 lie within -3.00 and +3.20%. By Section 6 the reach would have to be
R_down >= 3 x 1.58 + 0.35 + 0.28 = 5.4% and R_up >= 4.74 + 0.61 + 0.28 = 5.6%, against
about 3.7% and 3.5%, so the spread must still fall to about 0.9% or the reach must grow.
Run A5 draws other dies than run A4, because the start-up change reorders the extracted
devices. Its spread is the same within the 10% uncertainty of a sigma from 50 samples, and
its sample 7 (-4.27%) is the only one beyond the reach. Samples 1 to 8 of run A5 are the
dies of the sign-off's mismatch row (sign-off run of commit a21e52a): seven end at -0.72 to
+0.56% after trim at 0 and 70 C, and sample 7 ends at code 15, out of range, so the row
stands in signoff/pending. In the sign-off run before (`.ci/run` on a clean clone of
e2bf4f3) all 8 samples of that revision's dies ended in range.

Run B2 splits the spread of this design by device group on the schematic, with the same 50
seeds as run B. The full run gives sigma 1.62% and mean +0.19% against a nominal of +0.11%
(lowest -3.12%, highest +4.98%). Its terms are given in Table 12, and the parts of its
largest groups in Table 13.

Table 12. Terms of the untrimmed gain spread (run B2)

| group | sigma | share | shift of the mean |
|-------|-------|-------|-------------------|
| gmneg replica | 1.04% | 0.41 | +0.10% |
| gmneg DAC | 0.77% | 0.23 | +0.01% |
| cgmref core | 0.59% | 0.14 | +0.02% |
| cgmref mirrors | 0.39% | 0.06 | -0.05% |
| gmneg sinks | 0.32% | 0.04 | -0.02% |
| gmneg tails | 0.13% | 0.01 | +0.02% |
| rnet | 0.055% | 0.001 | -0.01% |
| cgmref R_S | 0.032% | below 0.001 | 0 |
| ota | 0.023% | below 0.001 | 0 |
| gmneg pairs | 0.013% | below 0.001 | -0.01% |
| cgmref start-up, vcm replica | 0.002% | below 0.001 | 0 |
| cfb | 0 | 0 | 0 |

The root sum of squares of the terms is 1.52% against 1.62% for the full run, and the
largest difference of one sample from the nominal plus the sum of its group shifts is
0.54%.

Table 13. Parts of the largest groups (run B2)

| part | devices | sigma |
|------|---------|-------|
| gmneg replica mirror | MRD, MRM, MRP, MRQ | 1.01% |
| gmneg sink diode | MN | 0.71% |
| cgmref core mirror | MN3, MN4 | 0.48% |
| cgmref output mirror to gmneg | MN6 | 0.39% |
| gmneg replica sink | MRL | 0.33% |
| cgmref gm device | MP1 | 0.31% |
| gmneg DAC base and bias diode | MB, MD | 0.27% |
| gmneg replica unit and its tail | MR, MRT | 0.24% |
| cgmref K devices | MPK1 to MPK4 | 0.15% |
| gmneg DAC bits | MD0 to MD3 with switches | 0.14% |
| gmneg cell sinks | ML0a to ML3b | 0.011% |
| cgmref loop devices | MP0, MNX | 0.008% |
| gmneg n-well loop | MWT, MWD, MWS, MWM, MWC | 0.002% |

The replica at four units cut its mirror's term from 1.54 to 1.01% and its unit's from 0.68
to 0.24%. The replica mirror and the sink diode MN now give most of what remains, together
with the reference's two mirrors. The sink diode's term grew from 0.51 to 0.71% while MN went
from 3/12 to 6/6 at the same area; the cause of that growth was not traced. To reach a sigma
of 0.9%, the replica mirror and MN would have to fall to about a third of their terms, which
by the area law needs about nine times their area, with the current raised to keep their
poles.
