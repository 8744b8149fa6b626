loadstep_undershoot, attempt 2
==============================

Change: compensation and feedback capacitors varied on top of attempt 1. Cm
2 to 6 pF, Cf 5 to 8 pF, a capacitor of 2 to 6 pF across the divider's upper
half, MON 3.6 or 5 um, M5's fixed tail 0.5 to 3 uA (twelve variants).

Figure: 206 to 236 mV at tt (``signoff sim`` loadstep, schematic). With the
divider capacitor the overshoot fell to 158 to 198 mV.

Why it fell short: fb now steers the pair fully within 50 ns, but the
replica current beyond MR's saturation is a small share of a tail of under
10 uA at 1 mA, so x rises only about 0.2 V in that time (scratch step with
internal nodes). None of these parts changes that current.
