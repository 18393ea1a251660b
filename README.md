# blongm

A 0.6 V fully differential programmable-gain amplifier on SKY130 for a battery-less
sensor chip: 0, 6, 12 and 18 dB between a sensor front end (2 kOhm per side) and a SAR ADC
(2 pF per side), gain error within 3% after trim. A single-stage inverter-based OTA gives
32 to 37 dB; a programmable negative transconductor at its virtual ground cancels the
conductance of the feedback network, so the closed-loop gain is R_F/R_in whatever the
OTA's gain. The OTA's inverters sit between a header and a footer that may enter triode.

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
```

Ports of the top cell `blongm` (netlist/blongm.spice): `vdd vss inp inn outp outn vcm
g0 g1 g2 t0 t1 t2 t3`. Gain g<2:0> thermometer (000 = 0 dB, 001 = 6, 011 = 12, 111 = 18),
trim t<3:0> binary, chosen by the production trim (blongm/trim.py). The source's common
mode is taken from `vcm`.

## Status

Corners and mismatch worked on the schematic, the OTA and the negative transconductor drawn
in Magic and extracted. `signoff run signoff/blongm.toml` ends **SIGNOFF OPEN**: every
binding row runs at tt, ss_cold and ff_hot with the drawn core extracted, and what is not met
or not built stands in [signoff/pending](signoff/pending): start-up at ss_cold, one of eight
mismatch samples out of trim range, the transconductor's LSB at ss_cold, one crossing, and
the model, logic and datasheet. `signoff run signoff/ota.toml` ends SIGNOFF PASS (DRC, LVS,
the extracted row and both planted faults); `signoff run signoff/gmneg.toml` passes DRC and
LVS and ends SIGNOFF OPEN on its LSB row.

## Results

Whole amplifier, 18 dB unless stated, each corner at the trim code it picks at 27 C and
0.6 V. The OTA and the transconductor are **extracted** from their layouts (capacitance
only); cgmref, rnet and cfb are schematics. Run: `signoff sim signoff/blongm.toml BENCH
--corner tt,ss_cold,ff_hot` on the committed design, the same benches as `signoff run`.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| trim code | 7 | 8 | 8 | 1 to 14 | ac |
| gain error after trim, 0.55 to 0.65 V and 0 to 70 C | -1.62 to +0.35% | -2.98 to +1.22% | -2.21 to +0.15% | +-3% | ac |
| worst gain error, 0/6/12/18 dB from a supply ramp, 10 kHz | -0.39% | -2.98% | -1.02% | +-3% | func |
| -3 dB bandwidth | 125.6 kHz | 104.5 kHz | 122.2 kHz | >= 100 kHz | ac |
| THD, 10 kHz, 300 mVpp differential out | -58.6 dB | -64.2 dB | -43.7 dB | <= -40 dB | thd |
| input-referred noise, 1 to 100 kHz | 33.5 uV | 32.8 uV | 35.5 uV | <= 40 uV | noise |
| supply power, worst setting | 4.36 uW | 2.59 uW | 9.44 uW | <= 7.5 uW at tt | power |
| phase margin, trimmed code +-1, every setting | 70.3 deg | 64.1 deg | 80.9 deg | >= 55 deg | pm |
| codes that latch | 0 | 0 | 0 | 0 | pm |
| settling after a 10 us supply ramp | 37.4 us | 68.4 us (not met) | 43.9 us | <= 50 us | startup |
| largest forward body bias | 260 mV | 290 mV | 221 mV | <= 300 mV | fbb |
| least internal loop margin | 55.7 deg | 68.2 deg | 51.8 deg | >= 45 deg | stab |

Block figures, the crossings and the review table are in
[doc/design_review.rst](doc/design_review.rst) and [doc/crossings.md](doc/crossings.md);
design failures and their fixes in [doc/failures.md](doc/failures.md). Layouts:
[doc/ota_layout.png](doc/ota_layout.png) (174 x 234 um) and
[doc/gmneg_layout.png](doc/gmneg_layout.png) (96 x 473 um).

## Using it

The project needs the machine's EDA tools: **signoff** (the project's sign-off command),
ngspice with libngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3.11 and make.
`signoff run` ends with one line; only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means
everything that failed is on the pending list).

The two commands:

    make typical     # set up (pip), build the netlists, run the whole amplifier at tt and print its figures
    make test        # set up, build the netlists, run the tests of the product code (what .ci/run calls)

Other targets: `make blocks` (block benches at tt, ss_cold and ff_hot, output in
build/blocks.txt), `make crossings` (each block's shortest bench at the crossings of the
ranges, outside CI), `make layout` (the drawn blocks' GDS from layout/*.tcl in Magic, in
build/layout; not committed), `make plots` (the layout pictures in doc/), `make signoff`
(the whole sign-off, every configuration in signoff/; about half an hour), `make netlists`
(the leaf cells' SPICE from their xschem schematics, in build/sch; not committed). `.ci/run` installs what the project uses, runs `make test`,
then `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Layout of the project

- `xschem/` leaf cells, one block a file: `ota`, `gmneg`, `cgmref`, `rnet`, `cfb`
- `netlist/blongm.spice` the hand-written top
- `blongm/` Python product code: the production trim (`trim.py`), THD, tone, settling and
  bandwidth (`measure.py`), loop gain and Nyquist-aware phase margin (`margin.py`), the
  netlist reader used by the benches (`netlist.py`), libngspice (`spice.py`), and the
  command benches of the whole amplifier (`bench.py`)
- `tests/` pytest tests of the product code
- `layout/` Magic Tcl of the drawn blocks (`ota.tcl`, `gmneg.tcl`, shared `draw.tcl`) and
  the picture script `plot.py`
- `benches/blocks/` block benches; `benches/ota/`, `benches/gmneg/` the drawn blocks' rows;
  `benches/crossings.toml`; `benches/review/` runs for the second review's cases
- `signoff/` the configurations (`blongm.toml`, `ota.toml`, `gmneg.toml`), the locked limits
  (a copy of the lock) and the pending list
- `tests/faults/` planted faults (deliberate test bugs, applied to a copy by signoff)
- `doc/` review table, crossings, design failures, layout pictures

Not built yet (in signoff/pending): the Verilog-A model, the calibration logic and its flow,
the model and logic faults, the datasheet.

## Prior art

L. C. Severo, "ULV and ULP active-RC filters combining single-stage OTA and negative input
transconductance for low energy RF receivers", doctoral thesis, Polytechnic School of the
University of São Paulo, 2019 (Chapter 3, Sections 3.2 and 3.3; Section 5.2). P. Gupta and
S. K. Jana, "Design of Gate-Driven Quasi Floating Bulk OTA-Based Gm-C Filter for PLL
Applications", Iranian Journal of Electrical and Electronic Engineering, 2021.
Changes from the published design and their reasons go in the datasheet (pending); so far:
0.6 V instead of 0.4 V (SKY130 thresholds), a PMOS tail under each transconductor cell
driven by its replica with the pair's n-well moved by a second loop, cells switched at
their tails' and loads' sources (second review, case 1; review R14), a three-branch
constant-gm reference with R_S in the K device's source (case 2), native thick-oxide gain
switches (review R5), an OTA whose current is set by a header from a replica loop and whose
output common mode is held by a footer, sensed through two 2 MOhm resistors (review R13).
