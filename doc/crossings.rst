Crossings and wake-up mismatch
==============================

The locked corners pair slow devices with a cold die and a low supply
(ss_cold) and fast devices with a hot die and a high supply (ff_hot). The
specification's ranges also allow the other pairings, which CI does not run
because they would double its time. We run each block's shortest bench once at
these crossings, outside CI, before the corners count as closed. Every row of
the sign-off configuration that the benches feed is judged there against its
own limit.

Crossings
---------

The six crossings are defined as corners in ``crossings/patro_crossings.toml``,
which includes ``signoff/patro.toml`` and so takes over every locked and
project row unchanged. Slow devices get vdd_lo at 1.08 V and fast devices
1.32 V, as in the locked corners. Where passives are set against the devices,
each sits at the temperature and supply of its device corner.

============  =======  ====  ===========  ========  ======
Crossing      Devices  vin   Temperature  Passives  vdd_lo
============  =======  ====  ===========  ========  ======
ss_hot        ss       2.7   105 C        wcs       1.08
ff_cold       ff       3.3   -40 C        bcs       1.32
ff_hot_low    ff       2.7   105 C        bcs       1.32
ss_cold_high  ss       3.3   -40 C        wcs       1.08
ff_hot_wcs    ff       3.3   105 C        wcs       1.32
ss_cold_bcs   ss       2.7   -40 C        bcs       1.08
============  =======  ====  ===========  ========  ======

The benches are bias (the bias block alone), wakeup and loadstep (error
amplifier and pass device in the whole regulator), loopgain (at 0.1 and 10 mA)
and pgood (divider and comparator). Each crossing is one call of
``signoff sim`` with ``--samples 0``, so the mismatch rows stay out. The
rows with ``at = {vdd = [2.7, 3.3]}`` move vin at every crossing, so the bias
rows show the worse of both supplies.

Run it with::

    make crossings

It takes about 20 minutes on two cores (``JOBS=2``). The logs and runs go to
``build/crossings/``, and ``scripts/crossings_table.py`` collects the rows
into ``build/crossings/table.rst``. The table gives signoff's value and
verdict for each row. The target fails when a run fails or a crossing prints
no row, and a missed row is only listed.

Results
-------

Schematic, every block in transistors with estimated wire loads, commit
22caa8d (the circuit of the first cut), ``make crossings``. Every run
finished. The stretch rows (the 120 mV undershoot and the gate slew ratio)
gate nothing.

.. The table below is written by scripts/crossings_table.py.

===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
Row                          Limit                            ss_hot           ff_cold          ff_hot_low       ss_cold_high     ff_hot_wcs       ss_cold_bcs
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
main_typical                 at least 1.164, at most 1.236 V  1.2008 met       1.2003 met       1.2015 met       1.1998 met       1.2009 met       1.2002 met
main_corners                 at least 1.164, at most 1.236 V  1.2008 met       1.2003 met       1.2015 met       1.1998 met       1.2009 met       1.2002 met
wakeup_time                  at most 2 us                     1.9593 met       1.1 met          1.3751 met       1.5887 met       1.652 met        1.2942 met
wakeup_overshoot             at most 5 %                      0.1014 met       0.0542 met       0.0888 met       0.0661 met       0.0883 met       0.0677 met
loadstep_undershoot          at most 200 mV                   642.3715 MISSED  246.1015 MISSED  520.2976 MISSED  577.1111 MISSED  597.0945 MISSED  270.8447 MISSED
loadstep_overshoot           at most 200 mV                   277.6595 MISSED  134.7957 met     237.061 MISSED   213.4595 MISSED  252.8373 MISSED  153.653 met
loadstep_undershoot_stretch  at most 120 mV                   642.3715 MISSED  246.1015 MISSED  520.2976 MISSED  577.1111 MISSED  597.0945 MISSED  270.8447 MISSED
gate_slew_ratio              at most 1.5                      1.2109 met       1.3811 met       1.356 met        1.2743 met       1.2708 met       1.3378 met
phase_margin                 at least 45 deg                  55.509 met       53.5038 met      51.5778 met      56.6579 met      52.6067 met      56.3031 met
pgood_rise                   at least 92, at most 94 %        93.0711 met      93.0588 met      93.1062 met      93.0583 met      93.0941 met      93.0458 met
pgood_hysteresis             at least 1.5, at most 2.5 %      2.14067 met      2.14867 met      2.138 met        2.15792 met      2.14725 met      2.14367 met
light_load_ringing           at most 0.3                      0.449 MISSED     0.5786 MISSED    0.6093 MISSED    0.4458 MISSED    0.4727 MISSED    0.5634 MISSED
bias_block_startup           at most 1 us                     0.018068 met     0 met            0 met            0.00555 met      0 met            0 met
bias_rdy                     at most 300 ns                   310.483 MISSED   75.998 met       273.292 met      87.151 met       137.146 met      161.553 met
bias_enhv_on                 at least 0.9                     1 met            1 met            1 met            1 met            1 met            1 met
bias_enhv_off                at most 0.1                      2.10561e-08 met  1.74314e-09 met  1.17589e-07 met  2.82458e-10 met  1.17542e-07 met  2.82553e-10 met
bias_enhv_no_vdd_lo          at most 0.1                      0.0351831 met    0.046589 met     0.0317712 met    0.0479421 met    0.0270572 met    0.0571269 met
bias_enhv_vdd_lo_lost        at most 0.1                      4.02226e-09 met  8.74907e-10 met  1.67023e-08 met  1.46998e-10 met  1.6678e-08 met   1.47227e-10 met
bias_powerdown               at most 0.5 uA                   0.0844903 met    0.289651 met     0.0688399 met    0.321147 met     0.190014 met     0.11701 met
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============

What misses
-----------

The load step misses at every crossing, worst at ss_hot with a 642 mV dip.
The dip is the ring-back after the 10 to 1 mA edge: at ss_hot the pull-up
carries vg to 2.55 V, the pass device turns off, vout falls to 0.65 V about
250 ns after the edge and rings for another 700 ns. It is the fault of the
load-step and light-load ringing rows that are open on the locked corners,
only larger at 105 C with a 2.7 V input. The light-load ringing misses at every
crossing too (0.45 to 0.61).

rdy takes 310 ns after en at ss_hot, against the 300 ns that the wake-up
budget gives it. The row is held at ss_cold alone, where the first cut's
sign-off run measured 134 ns, but rdy is slow when hot and at a low input
(273 ns at ff_hot_low, 180 ns at ss_hot with 3.3 V), not when cold. The row
should also hold at 105 C and 2.7 V.

The wake-up meets 2 us everywhere, but at ss_hot it takes 1.96 us, which
leaves 2% of margin and misses the 1.6 us budget that the redesign set for
this crossing. It is 0.24 us slower than at ss_cold, and rdy, which comes
176 ns later than there, is probably most of the difference.

Wake-up mismatch
----------------

The wakeup rows of the lock carry no samples, so the crossings configuration
adds rows on the same figures with 30 fixed-seed mismatch samples at ss_cold,
the slowest locked corner for the wake-up. Run it with::

    make wake-mismatch

Each sample is one run of the whole wakeup bench (from 0 V, from 0.6 V, and
en high while vin ramps). The rows hold every sample to the wake-up limits.
signoff takes a statistic only from one value a sample, and this bench prints
each figure once for each of its cases, so ``scripts/sample_summary.py`` gives
the mean and sigma of each case from the samples' own output.

Schematic, ss_cold, 30 samples, commit 6de28a0 (the same circuit), ``signoff sim
crossings/patro_crossings.toml wakeup --corner ss_cold -j 2``. Every sample
finished, and both rows were met: the slowest wake-up was 1.843 us (sample 29,
from 0 V) and the highest overshoot 0.080% (sample 16, vin ramp). The nominal
run of the same call gave 1.716 us.

=========  =============  ========  =======  ======  ========
Case       Figure         Mean      Sigma    Least   Greatest
=========  =============  ========  =======  ======  ========
wake_zero  wake_us        1.717     0.083    1.58    1.843
wake_zero  overshoot_pct  0.004157  0.00265  0.0005  0.0104
wake_half  wake_us        1.667     0.083    1.537   1.804
wake_half  overshoot_pct  0.00341   0.00236  0.0003  0.0084
wake_ramp  overshoot_pct  0.06558   0.00687  0.0514  0.0802
wake_zero  vout_v         1.199     0.003    1.192   1.206
=========  =============  ========  =======  ======  ========

The mean plus three sigma of the wake-up from 0 V is 1.97 us, so mismatch
alone takes most of the margin at ss_cold. The specification holds the
wake-up at every corner rather than as a statistic, so this is a warning for
the redesign and not a miss.

This run was made with four more rows that asked signoff for the mean, sigma
and mean plus three sigma. They were not measured, for the reason above, so
the run and ``make wake-mismatch`` as it was then both failed. Those rows have
been removed and the summary script added since, and the target has not been
rerun.
