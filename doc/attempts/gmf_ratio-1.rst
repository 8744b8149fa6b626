gmf_ratio, attempt 1
====================

Change: first step of the loop redesign. MR and MRU at 2/2 um (saturation
near twice the quiescent replica current), MON at half of MXD (3.6 against
7.2 um), tail 0.5 uA plus a 1/50 sense device over 13 kOhm.

Figure: gmf/gm1 0.98 to 1.17 at 0.1, 1 and 10 mA on every corner (gmf
bench, schematic), so both gmf rows were met. The load step was not:
214 mV of undershoot on tt and 450 mV on ff_hot (``signoff sim`` loadstep,
schematic).

Why it fell short: with about 7 uA of tail at 1 mA, gmf equal to gm1 is too
weak a pull-down to move the pass gate in the first 50 ns of the edge.
