loadstep_undershoot, attempt 3
==============================

Change: more tail at 1 and 10 mA through a smaller source resistor on the
tail's sense device (9 and 6.5 kOhm against 13 kOhm), and separately MR
saturating at 1.8 and 2 times the replica current with MON at half of MXD.

Figure: the smaller resistors gave a large-signal oscillation at 1 and 10 mA
(over 1 V of undershoot at tt). The MR variants gave 206 and 212 mV at tt,
191 mV on ss_cold and 450 mV on ff_hot (``signoff sim`` loadstep,
schematic).

Why it fell short: the tail needed for a fast x makes the sense loop
unstable, and on ff_hot vg overruns by 0.39 V after the 10 to 1 mA edge so
the pass device turns off and the tail collapses with it.
