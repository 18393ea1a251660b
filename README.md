# blongm

blongm is a 0.6 V fully differential programmable-gain amplifier on SKY130 for a
battery-less sensor chip. It sits between a sensor front end (2 kOhm per side) and a SAR ADC
(2 pF per side) and gives 0, 6, 12 or 18 dB with a gain error within 3% after trim. A
single-stage inverter-based OTA gives about 34 dB of open-loop gain at tt. A programmable
negative transconductor at its virtual ground cancels the conductance of the feedback
network, so the closed-loop gain is R_F/R_in whatever the OTA's gain. The IP includes its calibration logic in
SystemVerilog and a Verilog-A model. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## 1 Block diagram

```
              g<2:0>                        t<3:0>   g<2:0>
                |                              |        |
 inp --2k-- [rnet: R_in branches + switches]--xp--+--[gmneg: cross-coupled pfet cells 2,1,2,4 x G_F,
 inn --2k-- [                              ]--xn--+    tails from a replica, 4-bit current trim]
                |   R_F (+ always-on switch) || C_F [cfb]    |
                +------------------outp/outn-----------------+--[ota: inverters under a header
                                                                  and over a CMFB footer]--> 2 pF each
 [cgmref: three-branch constant-gm (R_S res_high_po in the K device's source), start-up,
          replica inverter -> vcm]  --ib--> ota, gmneg     vcm --> ota, gmneg, source CM
 [blongm_ctrl: gain and trim registers, thermometer decode, calibration search] --g, t-->
```

The top cell `blongm` (netlist/blongm.spice) has the ports `vdd vss inp inn outp outn vcm
g0 g1 g2 t0 t1 t2 t3`. The gain g<2:0> is thermometer-coded (000 0 dB, 001 6 dB, 011
12 dB, 111 18 dB) and the trim t<3:0> binary.

## 2 Results

The results of the sign-off run of this revision (`signoff run signoff/blongm.toml`, run by
`.ci/run` on a clean clone) are given in Table 1, at 18 dB unless stated, each corner at the
trim code it picks at 27 C and 0.6 V. The OTA and the transconductor are extracted from
their layouts (capacitance only), and cgmref, rnet and cfb are schematics. The corners are
those of the lock: tt (27 C, 0.6 V), ss_cold (ss, 0 C, 0.55 V, high R and C), ff_hot (ff,
70 C, 0.65 V, low R and C), ss_cold_rlow (ss, 0 C, 0.55 V, low R and C) and ff_hot_rhigh
(ff, 70 C, 0.55 V, high R and C).

Table 1. Results

| figure | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh | limit | bench |
|---|---|---|---|---|---|---|---|
| trim code | 8 | 8 | 8 | 9 | 7 | 1 to 14 | ac |
| gain error after trim, 0.55 to 0.65 V and 0 to 70 C | -0.80 to +0.71% | -1.58 to +0.90% | -2.07 to -0.05% | -2.02 to +0.88% | -2.48 to +0.06% | +-3% | ac |
| worst gain error, 0/6/12/18 dB from a supply ramp, controls from the logic | -0.06% | -1.36% | -0.83% | -1.87% | -3.98% (not met) | +-3% | func |
| -3 dB bandwidth | 126.3 kHz | 100.3 kHz | 126.8 kHz | 132.0 kHz | 86.2 kHz (not met) | >= 100 kHz | ac |
| THD, 10 kHz, 300 mVpp differential out | -58.8 dB | -63.5 dB | -44.3 dB | -66.3 dB | -37.3 dB (not met) | <= -40 dB | thd |
| input-referred noise, 1 to 100 kHz | 33.2 uV | 32.9 uV | 34.8 uV | 28.0 uV | 40.04 uV (not met) | <= 40 uV | noise |
| supply power, worst setting (junction current 1.3 nA) | 5.26 uW | | | | | <= 7.5 uW at tt | power |
| phase margin, trimmed code +-1, every setting | 66.7 deg | 59.9 deg | 78.4 deg | 58.7 deg | 81.8 deg | >= 55 deg | pm |
| codes that latch | 0 | 0 | 0 | 0 | 0 | 0 | pm |
| settling after a 10 us supply ramp, worst of the four settings (that setting) | 44.9 us (0 dB) | 45.1 us (0 dB) | 17.3 us (18 dB) | 47.0 us (18 dB) | 20.9 us (18 dB) | <= 50 us | startup |
| largest forward body bias | 241 mV | 275 mV | 198 mV | 283 mV | 188 mV | <= 300 mV | fbb |
| least internal loop margin | 55.6 deg | 67.9 deg | 64.4 deg | 66.5 deg | 69.2 deg | >= 45 deg | stab |
| model against transistors, 18 dB at the trimmed code | 0.0002 dB | 0.0007 dB | 0.0013 dB | 0.0008 dB | 0.0069 dB | <= 0.1 dB | model |
| model gain error over 0 to 70 C, trimmed | +0.51% | -1.59% | -0.37% | -2.03% | -2.40% | +-3% | model |
| gain error after trim, source common mode vcm +-25 mV (project row) | -1.28% | -9.01% (not met) | -0.70% | -10.31% (not met) | -3.26% (not met) | +-3% | cm |
| CMFB footer gate from its rails, source common mode vcm +-25 mV (project row) | 265 mV | 19 mV (not met) | 297 mV | 10 mV (not met) | 261 mV | >= 60 mV | cm |
| trim code change to 1% of the final gain (project row) | 13.1 us | 17.0 us | 12.5 us | 12.7 us | 14.4 us | <= 20 us | trimstep |
| calibration bench failures, unknown outputs after reset | 0, 0 | | | | | 0, 0 | cal |
| logic setup and hold slack (slow and fast, 5% derate), route violations | 15.22 ns, 0.203 ns, 0 | | | | | >= 0, >= 0, 0 | flow |

Under mismatch (8 samples at tt, 0 and 70 C, same sign-off run, extracted core) seven
samples end at -0.72 to +0.56% after trim. Sample 7 reads -4.27% at code 8 and ends at code
15, out of trim range (not met, in signoff/pending). Codes 1 to 14 correct untrimmed errors
of about -3.3 to +3.9% at tt (the trim sweep of that run's ac bench at tt). doc/mismatch.md
splits the spread by block and device group (`make mismatch`, `make mismatch-split`): sigma
of the untrimmed gain 1.54% over 50 samples (run A5, extracted core).

`signoff run signoff/blongm.toml` ends **SIGNOFF OPEN**: every row that is not met stands in
[signoff/pending](signoff/pending). `signoff run signoff/ota.toml` ends SIGNOFF PASS (DRC,
LVS, the extracted row and two planted faults) and `signoff run signoff/gmneg.toml` ends
SIGNOFF PASS (DRC, LVS and the trim step at the five corners). The four planted faults
(deep n-well left out, the OTA header's target sink at half width, R_F in another poly, the
search keeping the last code) are caught. `.ci/run` passed on a clean clone of commit
ed37ab1 with an empty HOME in 56 min 4 s, beyond the 40 minutes that CI must keep (Section
3).

## 3 Using it

The project needs the machine's EDA tools: **signoff** (the project's sign-off command),
ngspice with libngspice, xschem, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and
make. `signoff run` ends with one line, and only **SIGNOFF PASS** is signed off (SIGNOFF
OPEN means that everything that failed is on the pending list).

The two commands:

    make typical     # set up (pip), build the netlists and layouts, run the whole amplifier at tt and print its figures
    make test        # set up, build the netlists and layouts, run the tests of the product code (what .ci/run calls)

Other targets are listed in Table 2.

Table 2. Other make targets

| target | does |
|---|---|
| `make signoff` | the whole sign-off, every configuration in signoff/ (about half an hour on 8 cores) |
| `make netlists`, `make layout` | the leaf cells' SPICE from xschem and the drawn blocks' GDS from Magic, in build/ |
| `make cal`, `make flow` | the calibration logic's Icarus bench and reset test; the logic through the stock flow |
| `make blocks` | block benches at the five corners (build/blocks.txt) |
| `make mismatch`, `make mismatch-split` | the untrimmed gain over 50 mismatch samples, and split by device group (doc/mismatch.md) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (doc/crossings.md) |
| `make curves` | the datasheet's curves (doc/*.png) |
| `make model-grid` | the model against the transistors over code, temperature and supply (doc/model.md) |
| `make plots` | the layout pictures in doc/ |

`.ci/run` installs what the project uses, runs the main job as far as its first figures
(`make typical TYPICAL_BENCHES=ac`, so that a main command that cannot run in a fresh clone
fails CI), runs `make test`, then `signoff run` on every configuration in signoff/ and prints
signoff/pending. On this machine (8 cores) it took 64 min 14 s and 56 min 4 s on clean
clones of commits b8fdb49 and ed37ab1 with an empty HOME (the same figures), against
29 min 4 s and 41 min 4 s on clean clones of e2bf4f3 and 6851113 before the start-up
change. That change does not add to it: run alone, one
after the other, the ac bench at tt took 93 s before it and 88 s after, and the start-up
bench at tt 142 s and 132 s. The logic flow, which no change touched, took 291 s in this CI
run against 137 and 215 s in the two before. CI is over its 40 minutes, and about half of
its CPU time is the 117 trim sweeps (doc/failures.md section 13 item 14 and section 14
item 5).

## 4 Project layout

- `xschem/` leaf cells, one block a file: `ota`, `gmneg`, `cgmref`, `rnet`, `cfb`
- `netlist/blongm.spice` the hand-written top
- `layout/` Magic Tcl of the drawn blocks (`ota.tcl`, `gmneg.tcl`, shared `draw.tcl`)
- `model/blongm.va` the Verilog-A model
- `rtl/` the calibration logic; `tb/` its testbenches and the d_cosim wrapper; `flow/` the
  stock-flow script
- `blongm/` Python product code: the production trim, the measurements, the command benches
  of the whole amplifier (`bench.py`), the model bench (`model.py`), the curves and the
  datasheet table
- `benches/` block benches, the drawn blocks' rows, the crossings and the curves
- `signoff/` the configurations, the locked limits (a copy of the lock) and the pending list
- `tests/` pytest tests; `tests/faults/` planted faults (deliberate test bugs, applied to a
  copy by signoff)
- `doc/` datasheet, review table, crossings, design failures, model record, pictures

## 5 References

L. C. Severo, "ULV and ULP active-RC filters combining single-stage OTA and negative input
transconductance for low energy RF receivers", doctoral thesis, Polytechnic School of the
University of São Paulo, 2019 (Chapter 3, Sections 3.2 and 3.3; Section 5.2). P. Gupta and
S. K. Jana, "Design of Gate-Driven Quasi Floating Bulk OTA-Based Gm-C Filter for PLL
Applications", Iranian Journal of Electrical and Electronic Engineering, 2021. The changes
from the published design and their reasons are in Section 9 of the datasheet.
