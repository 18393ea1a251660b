# blongm crossings of the ranges

## 1 Runs

The shortest bench of each block runs once, outside CI, at four crossings of the ranges that
the specification allows. The run is `make crossings` (configuration benches/crossings.toml,
output build/crossings.txt). All figures are from the schematics; vcm and I_B come from
cgmref's own replica and core wherever a bench includes them. The crossings are listed in
Table 1.

Table 1. Crossings

| name       | transistors | supply | temperature | resistors and capacitors |
|------------|-------------|--------|-------------|--------------------------|
| ss_cold    | ss          | 0.55 V | 0 C         | high                     |
| ff_hot_low | ff          | 0.55 V | 70 C        | low                      |
| ss_rc_low  | ss          | 0.55 V | 0 C         | low                      |
| ff_rc_high | ff          | 0.65 V | 70 C        | high                     |

## 2 Results

The figures of each block at the crossings are given in Table 2, with the budget that each
is held to.

Table 2. Block figures at the crossings

| block, bench        | figure                     | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | budget       |
|---------------------|----------------------------|---------|------------|-----------|------------|--------------|
| ota, ota_ac         | S                          | 0.372   | 0.390      | 0.395     | 0.321      | <= 0.45      |
| ota, ota_ac         | output CM error (mV)       | 3.7     | 1.9        | 3.7       | 1.5        | a few mV     |
| gmneg, gmneg_rs     | eps at code 8 (%)          | 6.6     | 5.9        | 14.0      | 1.5        | +-5          |
| gmneg, gmneg_rs     | g_n R_S drift (%)          | -7.1    | -6.2       | -14.1     | -2.3       | +-4          |
| gmneg, gmneg_rs     | well forward bias (mV)     | 245     | -117       | 263       | -176       | <= 300       |
| cgmref, cgmref_op   | I_B (nA)                   | 105.1   | 164.4      | 142.9     | 124.5      | printed      |
| cgmref, cgmref_op   | gm R_S of the gm device    | 1.327   | 1.361      | 1.319     | 1.372      | 1.317-1.455  |
| rnet, rnet_r        | ratio error at 18 dB (%)   | 0.19    | -0.26      | -0.41     | 0.31       | printed      |
| cfb, cfb_ac         | C_F (pF)                   | 0.283   | 0.219      | 0.219     | 0.283      | printed      |

## 3 Cases

The OTA, the reference and the resistor network work at every crossing. The OTA's S stays
within 0.45 but above the 0.3 aimed at.

The transconductor misses its budgets at three crossings. At ss_rc_low the low resistors
raise I_B to 143 nA, the tails fall deeper into triode (31 mV of V_SD) and eps at code 8
reaches 14%, beyond the trim's reach of about +-12%. The lock now holds this crossing as the
corner ss_cold_rlow, where the sign-off runs the whole amplifier: the case is the row
gain_err_18db there (-5.48% at 0 C and 0.55 V), listed in signoff/pending, and its project
row crossing_ss_rc_low was removed.

rnet_r reads a ratio error of 4.4% at 0 dB at ff_hot_low. That bench holds its ports at a vcm
chosen from the supply alone (0.231 V at 0.55 V, the ss value), while cgmref gives 0.299 V
there. Run once with 0.299 V (a copy of the deck in build/, not committed), the error at 0 dB
is 0.05%, so the 4.4% belongs to the bench, not to the network.
