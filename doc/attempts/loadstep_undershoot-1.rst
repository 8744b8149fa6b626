loadstep_undershoot, attempt 1
==============================

Change: pass device widened from 345 to 1380 um, sense and kick copies scaled
with it, MON at 0.28 of MXD so that gmf is near gm1, M5 and MQ as a pair on a
load-following tail (Cm 4 pF, Cf 5 pF, no divider capacitor).

Figure: 225 mV undershoot and 187 mV overshoot at tt (``signoff sim``
loadstep, schematic), against 200 mV and the 160 mV budget.

Why it fell short: for 40 ns vg still follows vout through Cf, and the
replica pull-down arrives about 50 ns into the edge.
