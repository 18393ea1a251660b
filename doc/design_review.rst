Second review of the plan
=========================

Cases found by reading the plan and the specification a second time. Each was checked
with the shortest simulation that shows it (schematic, ngspice, SKY130 models); the
runs are the block benches of ``make blocks`` (output in ``build/blocks.txt``) and the
rows of ``signoff run signoff/blongm.toml``. Both cases held for the plan.

Case 1: the transconductor's bulk loop has about a third of the range it needs
------------------------------------------------------------------------------

*The case.* The pair's sources sit on a rail and its gates at vcm, the trip point of a
fixed-bulk inverter, so its current follows the inverter's; the bulk gives about 97 mV
of threshold, while process, supply and temperature move the pair's overdrive by about
265 mV. The replica loop clamps, xp/xn leave vcm and g_n is wrong.

*The run that shows it.* ``benches/review/case1_pair_current.sp`` (block configuration
``benches/blocks/gmneg.toml``): one unit device of the pair, source on vdd, gate and drain
at vcm as cgmref's replica gives it. Its current is 2.02 uA at tt, 66 nA at ss_cold and
31.2 uA at ff_hot with no body bias, and 8.5 uA, 0.57 uA and 68.8 uA with 0.3 V of
forward bias; the cell needs about 58 nA at every corner. The spread, about 470 times from
ss_cold to ff_hot, is far beyond the bulk's factor of 4 to 8. The case held.

*What the design does.* Each cell has a PMOS tail under its common source, driven by the
replica (its drain tied to the tails' gate, a one-pole loop); the pair's bulk is tied to
its own source, and the pair is sized for ss_cold (64 um per unit). At tt the tails
throttle the pair to V_SG = 0.16 V and g_n is within 1.3% of its targets (gmneg_gn); at
ss_cold g_n is 9.33 uS of 11.25 uS at 18 dB with the tails fully on. At ff_hot it is not
enough: the pair's gate and drain both sit at the common mode, so throttling it by the
source puts it in triode, and g_n comes out at -15.6 uS: the cell adds conductance
instead of cancelling it; the replica rails (vtail 0.625 V) and xp/xn sit 14 mV below
vcm (gmneg_op).

*Row kept.* ``review_vx_cm`` in ``signoff/blongm.toml``: the DC common mode of xp/xn
against vcm at the trimmed code, within 10 mV at every corner (tt -0.6 mV, ss_cold
-2.2 mV, ff_hot not measured: the trim is out of range there). Still open, and listed in
``signoff/pending``; the threshold knob that ff_hot needs (a reverse body bias of the pair
from its replica, with cgmref's device following the same bulk) is stage 2.

Case 2: the slope factor n does not cancel in the constant-gm reference as described
------------------------------------------------------------------------------------

*The case.* With two devices 1:K on a shared bulk and R_S in a source, weak inversion
gives I·R_S = U_T·ln K without n, so the pair's gm = ln K/(n·R_S) keeps n; the bulk loop
moves n by about 4%, and the trim code is held over supply and temperature.

*The run that shows it.* ``benches/review/case2_textbook.sp`` (block configuration
``benches/blocks/cgmref.toml``): the textbook loop with cgmref's own unit device gives
gm·R_S = 0.88 at tt (0.60 at ss_cold, 1.18 at ff_hot), an implied n of 1.58 at tt,
against ln 4 = 1.386 when n cancels. The case held.

*What the design does.* cgmref puts R_S between the unit device's gate and drain and
drives the K device's gate from that drain, both sources and bulks on vdd, so
I·R_S = n·U_T·ln K; the gm device is the pair's own (pfet_01v8_lvt, L = 0.5 um, bulk on its
source). ``cgmref_op`` prints gm·R_S = 1.34 at tt: n cancels there within 3.4% (the rest
is the device's moderate inversion). At ss_cold it is 0.94 (moderate inversion) and at
ff_hot 1.82 (the unit device is in triode: its V_SD equals the K device's V_SG, 64 mV).

*Row kept.* ``review_n_cancel`` in ``signoff/blongm.toml``: cgmref's gm·R_S within 5% of
ln 4 at every corner. Met at tt only; still open, and listed in ``signoff/pending``.
