Design review table
==================

1 Scope
-------

The table lists each finding of the design review of the plan (R1 to R12), of the review of
its revision 2 (R13 to R17) and of the second review (cases 1 and 2). Each row gives the
failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its result. Severity is *high* where a binding row fails without the fix, *medium* where
a budget is exceeded but the row can still hold, and *low* where a method or a record is at
fault.

All figures are from schematic simulations (ngspice, SKY130 models) unless marked
*extracted*. The runs named are:

- **signoff**: ``signoff run signoff/blongm.toml`` (whole amplifier; each bench's figures in
  build/signoff/blongm/spec/BENCH/CORNER/command.log);
- **ota**, **gmneg**: ``signoff run signoff/ota.toml`` and ``signoff run signoff/gmneg.toml``
  (drawn blocks, extracted);
- **blocks**: ``make blocks`` (block benches of benches/blocks/*.toml at tt, ss_cold,
  ff_hot and ff_hot_low = ff, 0.55 V, 70 C), output in build/blocks.txt;
- **crossings**: ``make crossings`` (doc/crossings.md);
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
   @ROWS@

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
