# blongm datasheet

## 1 Description

blongm is a 0.6 V fully differential programmable-gain amplifier on SKY130 for a
battery-less sensor chip. It sits between a sensor front end (2 kOhm per side) and a SAR ADC
(2 pF per side) and gives 0, 6, 12 or 18 dB with a gain error within 3% after a one-time
trim. A single-stage inverter-based OTA gives only 32.6 to 33.8 dB of open-loop gain at tt
over 0 to 70 C (model bench's block runs in the sign-off run, extracted OTA), so a
programmable negative transconductor at the OTA's virtual ground cancels the conductance of
the feedback network. The closed-loop gain is then R_F/R_in whatever the OTA's gain. A
4-bit trim scales every transconductor cell together, so one code serves every setting.
The trim code is found at test (production trim) or in the field by the calibration logic.

```
            g<2:0>                          t<3:0>   g<2:0>
              |                                |        |
 inp --2k-- [rnet: R_in branches, switches]--xp--+--[gmneg: cross-coupled cells 2, 1, 2, 4 x G_F,
 inn --2k-- [                              ]--xn--+   tails from a replica, 4-bit trim]
              |   R_F || C_F (cfb)                  |
              +------------------outp/outn----------+--[ota: inverters between a header
                                                         and a CMFB footer]--> 2 pF each
 [cgmref: three-branch constant-gm reference, R_S in the K device's source, start-up,
          replica inverter -> vcm] --I_B--> ota, gmneg     vcm --> ota, gmneg, source
 [blongm_ctrl (rtl/): gain and trim register, thermometer decode, calibration search]
          --g<2:0>, t<3:0>--> level shifters --> rnet, gmneg
```

The OTA and the transconductor are drawn (`layout/`). The reference, the resistor network
and the feedback capacitors are schematics (`xschem/`). The top cell is
`netlist/blongm.spice`. The calibration logic is synthesisable SystemVerilog in `rtl/`.

## 2 Pins

The pins of the top cell `blongm` are listed in Table 1.

Table 1. Pins of the amplifier

| pin | direction | description |
|---|---|---|
| vdd | supply | 0.55 to 0.65 V |
| vss | supply | ground |
| inp, inn | input | differential input, through the source's 2 kOhm per side |
| outp, outn | output | differential output into the SAR ADC, 2 pF per side |
| vcm | output | common mode that the source must take (replica inverter trip point) |
| g0, g1, g2 | input | gain, thermometer: 000 0 dB, 001 6 dB, 011 12 dB, 111 18 dB |
| t0 to t3 | input | trim code, binary, t0 the LSB |

Control inputs swing between vss and vdd. The logic runs on the chip's digital supply, so
g<2:0> and t<3:0> reach the amplifier through level shifters (not part of this IP).

## 3 Operating conditions

The amplifier is specified over the conditions of Table 2. The sign-off runs every row at
the five corners of the lock: tt, ss_cold (ss, 0.55 V, 0 C, high R and C), ff_hot (ff,
0.65 V, 70 C, low R and C), and the two crossings of passives against transistors,
ss_cold_rlow (ss, 0.55 V, 0 C, low R and C) and ff_hot_rhigh (ff, 0.55 V, 70 C, high R and
C).

Table 2. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 0.55 | 0.6 | 0.65 | V |
| temperature | 0 | 27 | 70 | C |
| source resistance, each side | | 2 | | kOhm |
| load capacitance, each side | | 2 | | pF |
| trim point (production trim) | | 27 C, 0.6 V | | |
| source common mode against vcm | | 0 | | mV |
| ADC rate during calibration | | | 250 | kS/s |

The source must take its common mode from vcm, and no tolerance about it is given yet. The
cm bench moves the source's common mode 25 mV either side of vcm at each corner (sign-off
run of Table 3, extracted core). 25 mV above vcm, the 18 dB gain error after trim reaches
-10.3% at ss_cold_rlow and -9.0% at ss_cold (-1.3% at tt), because the virtual ground's
common mode follows the source and the transconductor's tails have little V_SD at ss.
25 mV below vcm, the gain error stays within 3% at every corner, but at ss_cold_rlow the
CMFB footer's gate comes within 10 mV of vdd and the output common mode sits 77 mV above
vcm. Offsets between were not run.

## 4 Electrical characteristics

Table 3 gives each figure as the least, typical (tt, 27 C, 0.6 V) and greatest value over
the five corners of Section 3, and over the supply
and temperature points where the conditions name them. Each corner runs at the trim code
that the production trim picks at 27 C and 0.6 V. The figures come from the sign-off run
`signoff run signoff/blongm.toml` of this revision, made by `.ci/run` on a clean clone of
commit e2bf4f3. "Extracted core" means the OTA and the
transconductor extracted from their layouts (capacitance only) with the reference, the
resistor network and the feedback capacitors on their schematics. The table is written by
`python3 -m blongm.datasheet build/signoff/blongm/spec doc/datasheet.md` from that run.

Table 3. Electrical characteristics

<!-- characteristics: generated by blongm/datasheet.py, do not edit -->
| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| Gain error after trim | 18 dB, 1 kHz, 0.55 to 0.65 V, 0 to 70 C | -2.446 | 0.1042 | 0.8989 | -3 to 3 | % | extracted core |
| Gain error before trim | as above, trim code 8 | -2.626 | 0.1042 | 0.8989 |  | % | extracted core |
| Gain error after trim, mismatch | 8 samples, tt, 0 and 70 C | -0.8206 | - | 0.6178 | -3 to 3 | % | extracted core |
| Gain error, every setting | supply ramp, 10 kHz, controls from the logic | -3.969 | -0.1254 | -0.1254 | -3 to 3 | % | extracted core |
| -3 dB bandwidth | 18 dB, 2 pF per output | 84.23 | 125.4 | 133.9 | 100 min | kHz | extracted core |
| THD | 10 kHz, 300 mVpp differential out, 18 dB | -66.41 | -58.84 | -37.35 | -40 max | dB | extracted core |
| Input-referred noise | 1 to 100 kHz, 18 dB | 27.99 | 33.25 | 40.04 | 40 max | uVrms | extracted core |
| Supply power | tt, worst setting, settled | 5.187 | 5.187 | 5.187 | 7.5 max (tt) | uW | extracted core |
| Junction current of forward-biased devices | tt, worst setting, inside the supply current | 1.322 | 1.322 | 1.322 |  | nA | extracted core |
| Phase margin | every setting, trimmed code +-1 | 60.76 | 69.03 | 83.54 | 55 min | deg | extracted core |
| Codes that latch | kicked transient, every setting and code | 0 | 0 | 0 | 0 max | codes | extracted core |
| Start-up time | 10 us supply ramp to 2% of final | 17.31 | 49.26 | 49.26 | 50 max | us | extracted core |
| Largest forward body bias | every setting and code | 187.6 | 240.6 | 283.1 | 300 max | mV | extracted core |
| Internal loop phase margin | CMFB, replica, header and well loops | 55.24 | 59.71 | 69.97 | 45 min | deg | extracted core |
| Virtual ground DC against vcm | 18 dB, trimmed code | -0.1199 | 1.596 | 5.245 | -10 to 10 | mV | extracted core |
| gm R_S of the reference's unit device | at I_B | 1.319 | 1.341 | 1.37 | 1.317 to 1.455 |  | schematic |
| Model against transistors | 18 dB gain at the trimmed code | 0.0001899 | 0.0001899 | 0.006964 | 0.1 max | dB | model, extracted core |
| Model gain error over temperature | 0 to 70 C in 5 C steps | -2.367 | 0.5076 | 0.5076 | -3 to 3 | % | model |
| Calibration search bench | Icarus, 15 cases | 0 | 0 | 0 | 0 max | failures | RTL |
| Unknown outputs after reset | Icarus | 0 | 0 | 0 | 0 max | outputs | RTL |
| Setup slack of the logic | slow and fast, 5% derate, 50 ns clock | 15.22 | 15.22 | 15.22 | 0 min | ns | stock flow |
| Hold slack of the logic | slow and fast, 5% derate | 0.203 | 0.203 | 0.203 | 0 min | ns | stock flow |
| Route violations of the logic | after detailed routing | 0 | 0 | 0 | 0 max |  | stock flow |
<!-- end of characteristics -->

The main curves at tt are shown in Figures 1 to 5. They are drawn by `python3 -m
blongm.plot` from the runs of `make curves` (`signoff sim benches/curves.toml ... --corner
tt` and the model bench at tt), at 27 C and 0.6 V and trim code 8, with the extracted core
(commit e2bf4f3).

![Figure 1](gain_freq.png)

Figure 1. Gain against frequency at the four settings. The -3 dB bandwidth is 126.1,
125.9, 125.7 and 125.4 kHz at 0, 6, 12 and 18 dB.

![Figure 2](gain_temp.png)

Figure 2. Gain error at 18 dB against temperature, trimmed at 27 C and held, transistors
(extracted core) and the Verilog-A model. The transistors read -0.39% at 0 C and +0.48% at
70 C.

![Figure 3](thd_amp.png)

Figure 3. THD at 10 kHz and 18 dB against differential output amplitude. THD is -58.8 dB
at 300 mVpp and reaches -39.6 dB at 599 mVpp.

![Figure 4](noise_density.png)

Figure 4. Input-referred noise density at 18 dB, referred to the differential source EMF
with the 2 kOhm per side included: 107 nV/sqrt(Hz) at 1 kHz and 104 nV/sqrt(Hz) at 10 kHz.

![Figure 5](startup.png)

Figure 5. Start-up from a 10 us supply ramp: the output common mode and the main biases.
All are within 2% of their final values after 49.3 us, the transconductor's n-well last.

## 5 Trim and calibration

### 5.1 Production trim

At 27 C, 0.6 V and 18 dB the trim code is stepped from 0 to 15 and the gain from the
source EMF to outp - outn is measured at 1 kHz. The code of least |gain/8 - 1| is kept,
the lower code on a tie (`blongm/trim.py`). A least error at code 0 or 15 means that the
spread lies outside the trim's reach and the part is rejected. The first code is measured
again at the end of the sweep, and the sweep is rejected if its gain moved. One trim step
moves the 18 dB gain by about 0.56% at tt (trim sweep of the sign-off run's ac bench,
extracted core). Each bit of the trim DAC keeps its gate on the bias line and has its
current steered, so a code change settles within 1% of the final gain in 16.4 us or less
(12.5 to 16.4 us over the five corners of Table 3, the longest at ss_cold; trimstep bench,
codes one either side of the trimmed code and across the MSB).

### 5.2 Calibration logic

`blongm_ctrl` (rtl/blongm_ctrl.sv) holds the gain and trim registers, decodes the gain to
g<2:0> and runs the foreground calibration search. Its ports are listed in Table 4 and its
registers in Table 5. It runs from a 20 MHz clock on the chip's digital supply.

Table 4. Ports of blongm_ctrl

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | system clock, 20 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| wr_en | input | 1 | register write strobe, one clock |
| addr | input | 2 | register address |
| wdata | input | 8 | write data |
| rdata | output | 8 | read data of addr |
| adc_valid | input | 1 | adc_data holds a new sample, one clock |
| adc_data | input | 12 | SAR ADC sample of outp - outn, two's complement |
| g | output | 3 | gain to the amplifier, thermometer |
| t | output | 4 | trim code to the amplifier |
| cal_en | output | 1 | connects the known calibration input |
| cal_pol | output | 1 | polarity of the calibration input, 1 positive |

Table 5. Registers of blongm_ctrl

| addr | name | bits | access | reset | description |
|---|---|---|---|---|---|
| 0 | CTRL | [1:0] gain, [7] start | read/write | 0 | gain 0 to 3 for 0, 6, 12, 18 dB. Writing 1 to [7] starts a search (ignored while busy) |
| 0 | STATUS (read) | [2] busy, [3] done, [4] out_of_range, [5] error | read | 0 | state of the last search, read with [1:0] gain |
| 1 | TRIM | [3:0] | read/write | 8 | trim code; the search writes it when it ends without error |
| 2 | TARGET_LO | [7:0] | read/write | 0 | expected measurement, low byte |
| 3 | TARGET_HI | [3:0] | read/write | 0 | expected measurement, high bits |

A search forces 18 dB and cal_en while busy. For each code from 0 to 15, t shows the code,
8 samples are discarded after each change of code or polarity (32 us at the highest ADC rate
of Table 2, above the 20 us within which a code change must settle and the 16.4 us
measured), and 16 samples are summed with cal_pol at 1 and 16 with cal_pol at 0. The measurement is the difference of the two
sums divided by 16, so the amplifier's offset cancels. TARGET must be set to the expected
measurement, 2 x 8 x V_cal / LSB for a calibration input of V_cal. The code of least
|measurement - TARGET| is kept, the lower code on a tie, as in the production trim. A least
error at code 0 or 15 sets out_of_range and still writes the end code. No sample within
4096 clocks (missing measurement) or a sample at either rail code, 12'h800 or 12'h7FF
(ADC over-range), stops the search with error set and TRIM unchanged. When the search
ends, busy falls, done rises, and g and t follow the registers again.

The logic is checked by a self-checking Icarus testbench around a model of gain against
code (tb/blongm_ctrl_tb.sv, 15 cases) and a reset test (tb/blongm_reset_tb.sv). Through the
stock OpenROAD flow on sky130hd (flow/) it takes 840 cells and 7,804 um2 of cell area at
40% utilisation, with 15.22 ns of setup slack and 0.203 ns of hold slack over the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate, and no route
violation (`python3 flow/run.py`). In the whole amplifier's functional bench the logic runs
in ngspice through d_cosim (Icarus) and drives g<2:0> and t<3:0> through bridges with
10 ns edges. Its registers are written as the gain is stepped.

## 6 Model

`model/blongm.va` (OpenVAF) is the half-circuit model of the amplifier. The OTA is held as
gm, g_o, C_i, C_o and its own C_gd, and the transconductor as g_n for the trim code and its
input capacitance. R_F, R_in and C_F complete it. The path across the OTA carries gm's current forward, so
the right-half-plane zero at (gm - 1/R_F)/(C_F + C_gd) is part of the equations. The
resistors follow the kit's res_high_po body tempco (tc1 0.514e-3, tc2 1.22e-6 per K, from
30 C). The reference sets g_n R_S, so g_n is interpolated as g_n R_S through 0, 27 and
70 C and divided by R_S at the temperature. gm and g_o are interpolated through the same
three temperatures.

The parameters come from block runs of the closed design at the corner's process
(`python3 -m blongm.model`). They are:

- the OTA on the reference's I_B, with its outputs held, free and driven in turn,
- the transconductor at every code,
- the resistor network and the feedback capacitor.

They are taken at 27 C and 0.6 V for the model's own trim, and at 0, 27 and 70 C at the
corner's supply for the sweep. In the sign-off run's model bench at tt (extracted OTA and
transconductor), the OTA gives gm 98.0 uS and A0 48.3 and g_n is 11.29 uS at code 8. The
block runs' R_F and R_in move with temperature within 0.01% of the poly tempco. The model's trim picks the same code as the transistors at every corner.

The model is compared with the transistors in rows model_18db and model_sweep of Table 3.
The difference at the trimmed code is largest at ff_hot_rhigh (0.0070 dB in the sign-off
run of Table 3). The model against the
transistors over the whole code, temperature and supply grid is a record outside CI
(`make model-grid`), given in doc/model.md.

## 7 Power

The supply power of Table 3 is the mean supply current of a settled transient times vdd, at
each setting, at tt. Its worst value is 5.19 uW at 18 dB (sign-off run of Table 3, extracted
core). The OTA's bulks and the
transconductor pair's n-well are forward-biased by bias nets, and their junction current
flows in those nets. The power bench reads it with a 0 V probe in series with every bulk
net that is not a rail, and Table 3 gives it as the junction current. It is about 1.3 nA
at tt, which is 0.8 nW of the 5.19 uW.

## 8 Area

The drawn blocks' boxes and the device area of the others are given in Table 6.

Table 6. Area of each block

| block | area | basis |
|---|---|---|
| ota | 174.5 x 233.6 um (40,760 um2) | drawn (layout/ota.tcl) |
| gmneg | 122.9 x 514.2 um (63,180 um2) | drawn (layout/gmneg.tcl) |
| cgmref | 8,230 um2 of devices (320 resistor, 2,600 MIM) | schematic, not drawn |
| rnet | 8,780 um2 of devices (8,590 resistor) | schematic, not drawn |
| cfb | 240 um2 of MIM | schematic, not drawn |
| blongm_ctrl | 7,804 um2 of cells | stock flow, sky130hd |

The device areas are sums of W x L over the schematic's devices (`build/sch/*.spice`).

## 9 Changes from the published design

The design follows the PGA of the thesis cited in Section 11 (Chapter 3, Sections 3.1 to
3.3, and Section 5.2). The changes and their reasons are listed in Table 7.

Table 7. Changes from the published design

| change | reason |
|---|---|
| 0.6 V supply instead of 0.36 to 0.4 V | SKY130's thresholds; the inverter OTA needs gm >= 55 uS at ss, 0.55 V, 0 C |
| A PMOS tail under each transconductor cell, driven by a replica loop, and the pair's n-well set by a second loop | the published cell sets its input DC by the pair's V_GS, which moves with process and temperature; the tail holds the virtual ground at vcm (within 5.3 mV) and the pair's current at every corner |
| The cells' tails in the pairs' driven n-well, the replica loop at four units of current | a pair whose drain and gate both sit at vcm cannot keep its tail saturated from ss, 0 C to ff, 70 C at 0.55 V; with the tails in the same well the replica holds the current where the tails run in triode, and the four units halve the replica's mismatch |
| Cells switched at their tails' and loads' sources, gates held on vtail and vbl | gate-switched cells settled over hundreds of microseconds |
| Three-branch constant-gm reference with R_S in the K device's source | the textbook two-device loop gave gm R_S 0.88 at tt and I_B followed the supply; R_S between the gm device's gate and drain (an earlier revision) raised I_B 2.1 times at ff_hot. gm R_S is now 1.33 to 1.36 against ln 4 = 1.386 |
| Native thick-oxide (nfet_03v3_nvt) gain switches with a T switch holding off branches at vcm | low on-resistance at V_GS = vdd - vcm, and no off-branch leak into the virtual ground |
| Inverters between a header set by a replica loop and a CMFB footer, Miller-compensated | the bulk-driven common-mode control of the published OTA could not reach gm >= 55 uS at ss_cold within the power limit |
| Output common mode sensed through two 2 MOhm res_high_po | a transistor sense pair rectified the swing (THD -31.6 dB at ff_hot) |
| C_F 0.25 pF (1 pF in the first revision) | the OTA's own C_gd (0.9 to 1.2 pF) and the drawn wiring lie across it |
| 4-bit current trim of every cell, its bits' current steered with their gates held on the bias, and a calibration search in logic | the published circuit was calibrated by an external resistor; gate-switched bits took 250 to 650 us to settle after a code change |

The figures in the reasons come from the runs recorded in doc/failures.md (schematic unless
marked there) and, for the virtual ground, from the sign-off run (extracted core). The
quasi-floating-bulk OTA paper in Section 11 was read for its bulk-bias technique. The OTA
here keeps fixed diode bulk biases.

## 10 Open items

The rows below are not met in the sign-off run of this revision (Table 3) and stand in
signoff/pending with their figures. The attempts at each are recorded in doc/failures.md.
Bandwidth, THD, noise and the function row at ff_hot_rhigh are the next revision's work,
and the source's common-mode tolerance (Section 3) needs a loop that holds the input common
mode.

Table 8. Open items

| row | limit | figure |
|---|---|---|
| function | +-3% | -3.97% at ff_hot_rhigh; -0.13 to -1.92% at the other corners |
| bw_18db | 100 kHz | 84.2 kHz at ff_hot_rhigh; 101.8 to 133.9 kHz at the others |
| thd_18db | -40 dB | -37.4 dB at ff_hot_rhigh; -44.3 to -66.4 dB at the others |
| noise_18db | 40 uV | 40.04 uV at ff_hot_rhigh; 28.0 to 34.9 uV at the others |
| gain_err_cm (project row) | +-3% | -10.28% at ss_cold_rlow, -9.02% at ss_cold, -3.22% at ff_hot_rhigh, source 25 mV above vcm |
| cm_vf_rail (project row) | 60 mV | 10.1 mV at ss_cold_rlow and 18.5 mV at ss_cold, source 25 mV below vcm |

## 11 References

L. C. Severo, "ULV and ULP active-RC filters combining single-stage OTA and negative input
transconductance for low energy RF receivers", doctoral thesis, Polytechnic School of the
University of São Paulo, 2019.

P. Gupta and S. K. Jana, "Design of Gate-Driven Quasi Floating Bulk OTA-Based Gm-C Filter
for PLL Applications", Iranian Journal of Electrical and Electronic Engineering, 2021.
