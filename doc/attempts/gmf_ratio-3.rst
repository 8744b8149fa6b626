gmf_ratio, attempt 3
====================

Change: the released tail with MR and MRU widened to 3/2 and 4/2 um, so the
adaptive load sits deeper in triode and the replica gain falls without
touching MON.

Figure: with 3/2 um, gmf/gm1 0.74 to 0.98 on tt and 0.81 to 0.95 on
ss_cold, but up to 2.18 on ff_hot at 10 mA, and 214 mV of undershoot on
ff_hot. With 4/2 um, 0.54 to 0.66 on tt (below the 0.7 floor), at most 1.40
on ff_hot, and 230 mV of undershoot on ff_hot. Scratch copies, gmf bench and
``signoff sim`` loadstep, schematic.

Why it fell short: every setting that holds the ratio near 1 takes the
ff_hot undershoot past the specification's 200 mV. The locked load-step rows
come first, so the released design keeps gmf at 1.4 to 2 times gm1 and the
two gmf rows stay open.
