Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, a second time later by reading the plan
against the specification, and a third time on the landed first cut. The table keeps each failing case, how bad it is,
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

Review of the first cut
-----------------------

The landed first cut was read as a designer reads it (netlists, the tt
waveforms of the load step and wake-up, the sign-off table, runs at the
crossings and with 30 mismatch samples), and the revised plan was reviewed
once more by working cases by hand. Findings D6 to D8 concern the drawn core.
D12 was found when the drawn core was first simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - tt, 10 to 1 mA edge: the pull-up carried vg 0.33 V past its 1 mA
       value and vout fell to 0.87 V, while the rows read only the dip after
       the rising edge and the peak after the falling one.
     - fatal
     - The load-step figures are the largest dip and the largest rise after
       either edge, each against the output settled before that edge. The
       gate overrun is gone with the M5 and MQ pair and the faster stage 1.
     - ``loadstep`` rows ``loadstep_undershoot`` and ``loadstep_overshoot``
       at every corner; pytest cases with a ring-back after the falling edge
       and unequal excursions in both orders
   * - D2
     - Every corner: the adaptive load made gmf several times gm1, so the
       zero cancellation of the technique was not in the circuit.
     - serious
     - MR and MON resized (first step, 0.98 to 1.17). The released design
       trades part of it back for the load step, so gmf/gm1 is 1.4 to 2.0 on
       tt and ss_cold and higher on ff_hot at 10 mA. Open, with three
       attempt records.
     - ``gmf`` bench, rows ``gmf_ratio_low`` and ``gmf_ratio_high``
       (pending)
   * - D3
     - tt, 1 to 10 mA: a 0.68 V gate swing and vg following vout through Cf
       gave 312 mV of dip (409 mV at ss, 2.7 V, 105 C).
     - fatal
     - Pass device four times wider (1380 um, swing 0.33 to 0.39 V over
       the corners in the loadstep runs of the CI sign-off, schematic), a
       2 pF capacitor across the divider's upper half, and a stage 1 with
       about 25 uA of tail at 1 mA and four times wider replica pull-downs.
     - ``loadstep`` at every corner and at the crossings
   * - D4
     - ss, 2.7 V, 105 C: wake-up 1.96 us against 2 us.
     - serious
     - Cm of 6 pF with the faster stage 1 removes the slow final approach.
     - Row ``wakeup_time_ss_hot``; ``make crossings``
   * - D5
     - tt, 30 mismatch samples of the pgood bench: two samples stopped with
       'timestep too small' at the rising threshold.
     - serious
     - Two faults at the tap switch-over fixed (a 310 kOhm filter ahead of
       the comparator's gate, a select inverter that stays on its rails).
       The stop itself moves between seeds at about 1% of runs and looks
       like a Newton step of the device model rather than the circuit.
     - Rows ``pgood_rise_mismatch`` and ``pgood_hysteresis_mismatch`` (30
       samples, 3 sigma)
   * - D6
     - Any leaf cell opened in xschem: a grid of unwired devices written by a
       generator, so the circuit could not be read from its schematic.
     - serious
     - patro_bias, patro_ea, patro_pass and patro_pgood redrawn by hand,
       devices wired in signal-flow order with the reason for each size
       beside it; the generator library removed. The divider's string is
       still typed out by ``xschem/patro_fbdiv.py``, now standalone.
     - One netgen comparison per cell of the old netlist (wire loads
       dropped) against the redrawn one: all five match uniquely with no
       property error
   * - D7
     - Core drawn, ``signoff/patro.toml`` listing ``patro_core`` and dropping
       its leaves: the bias and pgood benches would stop on an unknown
       ``patro_bias``.
     - fatal
     - The three leaves stay listed with no layout beside ``patro_core``
       (layout and a schematic of the three leaf netlists and
       ``spice/patro_core.spice``). The gmf bench builds the core from its
       leaves, so it stays a schematic block bench.
     - ``bias`` and ``pgood`` rows in the CI sign-off
   * - D8
     - ``signoff/patro_core.toml`` listing the divider and comparator with no
       layout: ``core_phase_margin`` could never pass in kind analog.
     - fatal
     - Only ``patro_core`` is listed. The loopgain deck includes the divider
       and comparator netlists itself (in ``signoff/patro.toml`` they are
       listed cells and sign-off drops the deck's copies).
     - ``signoff run signoff/patro_core.toml`` in CI
   * - D12
     - ff_hot, 3 mA, extracted core: 41.0 deg of phase margin against
       51.8 deg on the schematic, from about 60 fF of wiring on each
       replica node (x, xu) and 15 fF between them.
     - serious
     - MXD and MXU at 21.6 um, MON and MUN at 10.8 um (same ratio), which
       lowers the gate capacitance on those nodes: 50.4 deg extracted.
     - Row ``phase_margin_over_load`` at every corner on the extracted core
   * - D9
     - 0.1 mA, tt: with MR saturating at 2 times and MON five times MXD,
       gmf/gm1 was about 4.
     - serious
     - As D2.
     - ``gmf`` bench at every corner
   * - D10
     - 0.1 to 0.2 mA step: the vg and vout pair damped to about 0.2 by a
       fixed 20 uA in M5.
     - serious
     - M5 and MQ on a tail of 1 uA plus a 1/200 sense copy, Cf 5.5 pF.
     - Row ``light_load_ringing`` at every corner
   * - D11
     - ss, 2.7 V, -40 C: a kick device scaled with the pass would charge its
       gate too late for rdy.
     - serious
     - Only the kick's sense copy MKS is scaled with the pass device. MK,
       its diode and its bias are unchanged.
     - ``wakeup`` and ``cycle`` at every corner, row
       ``wakeup_time_ss_hot``
   * - D13
     - Wake-up at 0.1 mA, a much slower vin ramp, the full-range load step on
       transistors and wake-up under ss_cold mismatch lie outside the runs
       behind the documents' claims.
     - minor
     - Claims narrowed to their conditions.
     - No bench; ``bias_mismatch_rdy`` pending
