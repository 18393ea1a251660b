# blongm

A 0.6 V fully differential programmable-gain amplifier on SKY130 for a battery-less
sensor chip: 0, 6, 12 and 18 dB between a sensor front end (2 kOhm per side) and a SAR ADC
(2 pF per side), gain error within 3% after trim. A single-stage inverter-based OTA gives
about 35 dB; a programmable negative transconductor at its virtual ground cancels the
conductance of the feedback network, so the closed-loop gain is R_F/R_in whatever the
OTA's gain. Every branch is two stacked transistors.

```
              g<2:0>                        t<3:0>   g<2:0>
                |                              |        |
 inp --2k-- [rnet: R_in branches + switches]--xp--+--[gmneg: cross-coupled pfet cells 2,1,2,4 x G_F,
 inn --2k-- [                              ]--xn--+    tails from a replica, 4-bit current trim]
                |   R_F (+ always-on switch) || C_F [cfb]    |
                +------------------outp/outn-----------------+--[ota: inverters, CMFB on the
                                                                  PMOS bulk, NMOS bulk from ib]--> 2 pF each
 [cgmref: constant-gm (R_S gate-drain, res_high_po + replica switch), start-up,
          replica inverter -> vcm]  --ib--> ota, gmneg     vcm --> ota, gmneg, source CM
```

Ports of the top cell `blongm` (netlist/blongm.spice): `vdd vss inp inn outp outn vcm
g0 g1 g2 t0 t1 t2 t3`. Gain g<2:0> thermometer (000 = 0 dB, 001 = 6, 011 = 12, 111 = 18),
trim t<3:0> binary, chosen by the production trim (blongm/trim.py). The source's common
mode is taken from `vcm`.

## Status

First cut on transistors. `signoff run signoff/blongm.toml` ends **SIGNOFF OPEN**: the
whole amplifier does its job at the typical corner (row `function_tt` met), every other
row runs and prints, and what is not met or not built stands in
[signoff/pending](signoff/pending). The corners are measured, not closed: at ss_cold the
gain falls short at 0 C/0.55 V, and at ff_hot the negative transconductor's pair falls
into triode, so the trim reports "trim out of range" and every bench stops there. No
block is drawn yet; nothing below is from an extracted layout.

## Results at the typical corner

tt, 27 C, 0.6 V, 18 dB unless stated, trim code 6 (the trim's own choice). All from the
**schematic** (first-cut transistors with estimated wire loads), by the benches of
`signoff run signoff/blongm.toml`; `make typical` prints the same figures.

| figure | value | limit | bench |
|---|---|---|---|
| worst gain error, 0/6/12/18 dB, from a supply ramp, 10 kHz tone | -0.35% | +-3% | func |
| gain error after trim | -0.01% | +-3% | ac |
| gain error after trim, 0.55 to 0.65 V and 0 to 70 C | -9.3% to +2.6% (not met) | +-3% | ac |
| gain error before trim (code 8) | +0.82% | printed | ac |
| -3 dB bandwidth | 183 kHz | >= 100 kHz | ac |
| THD, 10 kHz, 300 mVpp differential out | -61.4 dB | <= -40 dB (stretch -50) | thd |
| input-referred noise, 1 to 100 kHz | 34.0 uVrms | <= 40 uVrms | noise |
| supply power, worst setting (18 dB) | 3.73 uW | <= 7.5 uW | power |
| phase margin, every setting, trimmed code +-1 | 91.3 deg | >= 55 deg | pm |
| codes that latch (kicked transients) | 0 | 0 | pm |
| settling after a 10 us supply ramp, every bias and output CM | 14.9 us | <= 50 us | startup |
| largest forward body bias, all settings and codes | 175 mV | <= 300 mV | fbb |
| least phase margin of the internal loops | 58.5 deg | >= 45 deg | stab |
| gain error under mismatch (8 samples, 0 and 70 C) | trim out of range in 14 of 16 runs | +-3% | ac |

At ss_cold (ss, 0.55 V, 0 C, schematic): bandwidth 115 kHz, THD -55.9 dB, noise 31.5 uV,
phase margin 66.3 deg, start-up 81 us, gain error -28.6% at the corner's own point.
The block benches (`make blocks`) and the review of the plan are in
[docs/review.md](docs/review.md); design failures and their fixes in
[docs/failures.md](docs/failures.md); the second review's cases in
[docs/design_review.rst](docs/design_review.rst).

## Using it

The project needs the machine's EDA tools: **signoff** (the project's sign-off command),
ngspice with libngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and make.
`signoff run` ends with one line; only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means
everything that failed is on the pending list).

The two commands:

    make typical     # set up (pip), build the netlists, run the whole amplifier at tt and print its figures
    make test        # set up, build the netlists, run the tests of the product code (what .ci/run calls)

Other targets: `make blocks` (block benches at tt, ss_cold and ff_hot, output in
build/blocks.txt), `make signoff` (the whole sign-off, every configuration in signoff/;
minutes), `make netlists` (the leaf cells' SPICE from their xschem schematics, in
build/sch; not committed). `.ci/run` installs what the project uses, runs `make test`,
then `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Layout of the project

- `xschem/` leaf cells, one block a file: `ota`, `gmneg`, `cgmref`, `rnet`, `cfb`
- `netlist/blongm.spice` the hand-written top
- `blongm/` Python product code: the production trim (`trim.py`), THD, tone, settling and
  bandwidth (`measure.py`), loop gain and Nyquist-aware phase margin (`margin.py`), the
  netlist reader used by the benches (`netlist.py`), libngspice (`spice.py`), and the
  command benches of the whole amplifier (`bench.py`)
- `tests/` pytest tests of the product code
- `benches/blocks/` block benches; `benches/review/` runs for the second review's cases
- `signoff/` the configuration, the locked limits (a copy of the lock) and the pending list
- `docs/` review table, design failures, second review

Not built yet (in signoff/pending): the drawn OTA and transconductor, the Verilog-A model,
the calibration logic and its flow, the planted faults, the datasheet.

## Prior art

L. C. Severo, "ULV and ULP active-RC filters combining single-stage OTA and negative input
transconductance for low energy RF receivers", doctoral thesis, Polytechnic School of the
University of São Paulo, 2019 (Chapter 3, Sections 3.2 and 3.3; Section 5.2). P. Gupta and
S. K. Jana, "Design of Gate-Driven Quasi Floating Bulk OTA-Based Gm-C Filter for PLL
Applications", Iranian Journal of Electrical and Electronic Engineering, 2021.
Changes from the published design and their reasons go in the datasheet (pending); so far:
0.6 V instead of 0.4 V (SKY130 thresholds), a PMOS tail under each transconductor cell
driven by its replica instead of a replica on the pair's bulk (second review, case 1), the
constant-gm resistor between gate and drain (case 2), native thick-oxide gain switches
(review R5).
