Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second time later by reading the plan
against the specification. The table keeps each failing case, how bad it is,
what the design does about it and which run covers it. Rows and benches are
those of ``signoff/patro.toml``. Where a case is still open it is also on
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.1 mA on tt and ff_hot: with only the pass device's Cgd between vg and
       vout, the vg and vout pole pair is barely damped and the loop rings,
       while the margin at the first unity crossing looks large.
     - fatal
     - Explicit inner capacitor Cf (5 pF cap_cmim) from vout to vg. The
       margin is read at every unity crossing. Still open: the 0.1 to 0.2 mA
       step rings (second over first excursion 0.54 at tt) because the V1
       transconductor M5 runs at a fixed 20 uA, which leaves the inner pair
       at a damping near 0.2 at light load.
     - ``loopgain`` (``phase_margin``, smallest margin over all crossings,
       gain margin printed); ``loadstep`` light step, row
       ``light_load_ringing`` (open)
   * - R2
     - Wake-up from 0 V on ss_cold: V1 parked at vss leaves the pull-up off
       while the replica pull-down is at its maximum, and vout overshoots by
       25 to 37%.
     - fatal
     - vg held at vin and V1 held at M5's operating point by a source
       follower until rdy. A soft-start ramp, started from fb, takes over the
       vref side of the pair and both replicas, and a start-up kick brings vg
       down to conduction.
     - ``wakeup``, three cases (``wakeup_time``, ``wakeup_overshoot``,
       ``main_typical``, ``main_corners``)
   * - R3
     - 10 mA at 100 kHz on ss_cold: with a weakly tracking tail the loop gain
       gives 17 to 24 dB of supply rejection.
     - fatal
     - The tail is 0.5 uA fixed plus a 1/50 sense device with a 13 kOhm
       source resistor, so it follows the load, more slowly above 1 mA.
     - ``psrr`` at every corner
   * - R4
     - 10 mA on tt: tracking current reaches the fb-side replica and returns
       as pull-down on vg, so vg is regenerative with the loop open.
     - serious
     - A second replica on the vref side, with its own adaptive load, feeds
       the pull-up through a device identical to the pull-down, so a tail
       change moves both halves alike. The sense current is cut in
       power-down, where the operating point had found the latched state.
     - ``loopopen``: one DC sweep of fb down and back up with the loop open,
       row ``loop_open_single_point`` (switching fb the same both ways)
   * - R5
     - ff_hot at 0.1 mA: the pass device's gm is near its weak-inversion
       limit, so the output pole sits near 1.1 MHz.
     - serious
     - The 0.1 mA crossover is kept near 0.36 MHz at tt by a small fixed
       tail.
     - ``loopgain`` at 0.1 and 10 mA, every corner
   * - R6
     - ss_cold at 1 mA: a fast soft start needs a degenerate pair, which
       costs offset.
     - serious
     - Pair of 48 um2 in weak to moderate inversion. The ramp is set by the
       soft-start capacitor, not by the pair.
     - ``wakeup``; ``accuracy`` with 30 mismatch samples
   * - R7
     - vdd_lo present with vin at 0 V, or the vin ramp with en high: pgood
       read high with no supply.
     - serious
     - The vin-domain output is held low until rdy, and pgood is a NAND of
       good and en on vdd_lo followed by an inverter.
     - ``startup``, rows ``pgood_low_during_ramp`` and
       ``pgood_low_without_vin``
   * - R8
     - ff_hot at 3.3 V: short-channel hv devices see 3.3 V gate to drain.
     - serious
     - Every hv NMOS at L of 0.6 um or more, every hv PMOS at 0.5 um or more.
     - ``tests/test_lengths.py`` reads every device of the built netlists
   * - R9
     - ff_hot at 10 mA: a 240 kOhm divider puts a pole at fb near 10 MHz.
     - margin
     - 120 kOhm divider, 30 kOhm at fb.
     - ``loopgain`` at 10 mA, every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down on ff at 3.3 V and 105 C with no load: pass leakage charges
       vout towards vin.
     - serious
     - A weak hv NMOS on vout, gated by enb_hv, sinks a few uA against
       8.5 nA of leakage.
     - ``shutdown``: vout 60 us into power-down from 1.2 V, row
       ``powerdown_output``
   * - 2
     - V1 cannot be held at its operating point before rdy, because stage 1
       sinks the tail from it and 2 uA charges Cm too slowly.
     - serious
     - Stage 1 reaches V1 through a switch closed at rdy, and V1 is set by
       a source follower that can source about 50 uA. The on-off-on cycle
       with several off times is not built yet.
     - ``wakeup`` from 0.6 V; the cycle bench is on ``signoff/pending``
   * - 3
     - The level shifter at ss, -40 C, vdd_lo 1.08 V and vin 3.3 V needs
       pull-downs about 18 times its PMOS.
     - serious
     - Pull-downs over 30 times the latch PMOS in W/L.
     - ``bias`` rows ``bias_enhv_on`` and ``bias_enhv_off`` at vin 2.7 and
       3.3 V on every corner
   * - 4
     - vdd_lo absent: the latch keeps its old state, or settles by mismatch
       when vin comes first.
     - serious
     - A vin-domain detector of vdd_lo forces en_hv low and enb_hv high, and
       MOS capacitors make the latch come up disabled.
     - ``bias`` rows ``bias_enhv_no_vdd_lo`` and ``bias_enhv_vdd_lo_lost``
