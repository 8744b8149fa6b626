gmf_ratio, attempt 2
====================

Change: the released tail (1/25 sense over 1 kOhm with a ceiling, pair at
96/2 um), with MON and MUN cut from 14.4 to 8.6 um so that the ratio falls
by 0.6. Cm 12 pF in this run.

Figure: gmf/gm1 1.09 to 3.56 on ff_hot (gmf bench, scratch copy, schematic);
undershoot 179 mV on tt and 203 mV on ff_hot (``signoff sim`` loadstep).

Why it fell short: the ratio rises with load on ff_hot (the pair leaves weak
inversion at the tail ceiling while the replica path does not), so one
scale factor cannot bring all three loads into 0.7 to 1.4, and the smaller
MON already costs the ff_hot undershoot its margin.
