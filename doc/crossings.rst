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

With the extracted core it takes about 26 minutes on eight cores (``JOBS=8``). The logs and runs go to
``build/crossings/``, and ``scripts/crossings_table.py`` collects the rows
into ``build/crossings/table.rst``. The table gives signoff's value and
verdict for each row. The target fails when a run fails or a crossing prints
no row, and a missed row is only listed.

Results
-------

Extracted core (the regulator's benches) and leaf schematics (bias, pgood),
``make crossings JOBS=8`` on the circuit of commit 6b07185, the one that the
CI run in the README signed off. The project rows held at 105 C on ss_cold
(``wakeup_time_ss_hot``, ``loadstep_undershoot_ss_hot``, ``bias_rdy_hot``)
take 105 C at every crossing here, so at ss_cold_high and ss_cold_bcs they
read ss at 3.3 V and 105 C and ss at 2.7 V, 105 C with bcs passives, two more
points inside the specification's ranges. The stretch rows (the 120 mV
undershoot and the gate slew ratio) gate nothing.

.. The table below is written by scripts/crossings_table.py.

===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
Row                          Limit                            ss_hot           ff_cold          ff_hot_low       ss_cold_high     ff_hot_wcs       ss_cold_bcs
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
main_typical                 at least 1.164, at most 1.236 V  1.2011 met       1.2004 met       1.2022 met       1.2003 met       1.2011 met       1.2003 met
main_corners                 at least 1.164, at most 1.236 V  1.2011 met       1.2004 met       1.2022 met       1.2003 met       1.2011 met       1.2003 met
wakeup_time                  at most 2 us                     1.6396 met       0.9841 met       1.1825 met       1.2515 met       1.3202 met       1.0451 met
wakeup_overshoot             at most 5 %                      0.0475 met       0.0045 met       0.0942 met       0.0004 met       0.0349 met       0.0047 met
loadstep_undershoot          at most 200 mV                   210.1459 MISSED  130.745 met      189.1485 met     147.366 met      195.5596 met     142.7285 met
loadstep_overshoot           at most 200 mV                   136.6404 met     87.5433 met      116.8299 met     104.6998 met     127.541 met      96.0807 met
loadstep_undershoot_stretch  at most 120 mV                   210.1459 MISSED  130.745 MISSED   189.1485 MISSED  147.366 MISSED   195.5596 MISSED  142.7285 MISSED
gate_slew_ratio              at most 1.5                      1.4968 met       1.157 met        1.4869 met       1.4125 met       1.5222 MISSED    1.279 met
phase_margin                 at least 45 deg                  77.2461 met      71.0027 met      76.1682 met      74.5612 met      77.7477 met      73.0312 met
pgood_rise                   at least 92, at most 94 %        93.0814 met      93.0631 met      93.1023 met      93.0687 met      93.1008 met      93.0547 met
pgood_hysteresis             at least 1.5, at most 2.5 %      2.15425 met      2.15917 met      2.13533 met      2.16825 met      2.15667 met      2.15175 met
light_load_ringing           at most 0.3                      0.2402 met       0.1406 met       0.2971 met       0 met            0.1981 met       0.1893 met
phase_margin_over_load       at least 45 deg                  61.3821 met      58.465 met       53.0639 met      62.9416 met      57.7147 met      64.849 met
wakeup_time_ss_hot           at most 2 us                     1.6396 met       0.944 met        1.1825 met       1.3832 met       1.3202 met       1.2993 met
loadstep_undershoot_ss_hot   at most 200 mV                   210.1459 MISSED  185.4945 met     189.1485 met     205.5479 MISSED  195.5596 met     198.373 met
bias_block_startup           at most 1 us                     0.043296 met     0 met            0 met            0 met            0 met            0 met
bias_rdy                     at most 300 ns                   310.331 MISSED   74.684 met       275.757 met      90.677 met       135.678 met      173.671 met
bias_rdy_hot                 at most 300 ns                   310.331 MISSED   177.578 met      275.757 met      180.865 met      135.678 met      320.524 MISSED
bias_enhv_on                 at least 0.9                     1 met            1 met            1 met            1 met            1 met            1 met
bias_enhv_off                at most 0.1                      2.143e-08 met    1.74318e-09 met  1.23652e-07 met  2.82438e-10 met  1.23598e-07 met  2.82508e-10 met
bias_enhv_no_vdd_lo          at most 0.1                      0.0324211 met    0.04518 met      0.0298447 met    0.0453416 met    0.0254982 met    0.0538345 met
bias_enhv_vdd_lo_lost        at most 0.1                      4.05453e-09 met  8.75372e-10 met  1.66654e-08 met  1.47184e-10 met  1.66466e-08 met  1.47186e-10 met
bias_powerdown               at most 0.5 uA                   0.0845038 met    0.289664 met     0.0688972 met    0.32116 met      0.19008 met      0.117021 met
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============

What missed:

* The load-step dip at ss, 2.7 V and 105 C is 210.1 mV, 10.1 mV over the
  limit, and 205.5 mV at ss, 3.3 V and 105 C. The slow devices at 105 C give
  the weakest replica pull-down, and the narrower replica loads that the
  extracted core's 3 mA margin needed took 3.4 mV more (design notes). The
  case is the project row ``loadstep_undershoot_ss_hot``, listed in
  ``signoff/pending``.
* rdy takes 310 ns at ss_hot and 321 ns at ss, 2.7 V, 105 C with bcs
  passives, against 300 ns. The rdy detector is unchanged since the first
  cut. The case is the project row ``bias_rdy_hot``, listed in
  ``signoff/pending``.

The light-load ring at ff, 2.7 V and 105 C (0.302 on the schematic before the
core was drawn) reads 0.297 on the extracted core, and the 3 mA loop-gain run
there, which had no operating point, now gives 53.1 deg.

Earlier run, schematic
----------------------

Schematic, every block in transistors with estimated wire loads, the
circuit released before the core was drawn (commit 7c19b7c, run from commit 9fd7aff), ``make crossings
JOBS=8``. The project rows held at 105 C on ss_cold (``wakeup_time_ss_hot``,
``loadstep_undershoot_ss_hot``, ``bias_rdy_hot``) take 105 C at every
crossing here, so at ss_cold_high and ss_cold_bcs they read ss at 3.3 V and
105 C and ss at 2.7 V, 105 C with bcs passives, two more points inside the
specification's ranges. ``loadstep_undershoot_ss_hot`` was added to the
configuration while the target ran, so the first three crossings did not run
it ("not run"); the plain ``loadstep_undershoot`` row gives the ss_hot figure.
The stretch rows (the 120 mV undershoot and the gate slew ratio) gate
nothing.

.. The table below is written by scripts/crossings_table.py.

===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
Row                          Limit                            ss_hot           ff_cold          ff_hot_low       ss_cold_high     ff_hot_wcs       ss_cold_bcs
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============
main_typical                 at least 1.164, at most 1.236 V  1.2012 met       1.2005 met       1.2025 met       1.2003 met       1.2012 met       1.2004 met
main_corners                 at least 1.164, at most 1.236 V  1.2012 met       1.2005 met       1.2025 met       1.2003 met       1.2012 met       1.2004 met
wakeup_time                  at most 2 us                     1.5035 met       1.1582 met       1.0088 met       1.337 met        1.27 met         1.1971 met
wakeup_overshoot             at most 5 %                      0.0662 met       0.0137 met       0.1159 met       0.019 met        0.0553 met       0.0373 met
loadstep_undershoot          at most 200 mV                   206.7214 MISSED  126.3875 met     188.3175 met     140.1135 met     193.2047 met     137.399 met
loadstep_overshoot           at most 200 mV                   133.0265 met     84.9803 met      116.8796 met     99.4081 met      126.1241 met     93.214 met
loadstep_undershoot_stretch  at most 120 mV                   206.7214 MISSED  126.3875 MISSED  188.3175 MISSED  140.1135 MISSED  193.2047 MISSED  137.399 MISSED
gate_slew_ratio              at most 1.5                      1.5174 MISSED    1.1216 met       1.4259 met       1.3484 met       1.5354 MISSED    1.1636 met
phase_margin                 at least 45 deg                  78.9971 met      67.4711 met      70.1787 met      69.6807 met      79.1508 met      70.7424 met
pgood_rise                   at least 92, at most 94 %        93.0831 met      93.0688 met      93.1104 met      93.0691 met      93.1002 met      93.0542 met
pgood_hysteresis             at least 1.5, at most 2.5 %      2.15658 met      2.16633 met      2.14542 met      2.17667 met      2.15542 met      2.15058 met
light_load_ringing           at most 0.3                      0.2488 met       0.1126 met       0.3022 MISSED    0.0001 met       0.2159 met       0.165 met
phase_margin_over_load       at least 45 deg                  59.1394 met      50.4118 met      FAILED           56.4056 met      55.8612 met      56.0252 met
wakeup_time_ss_hot           at most 2 us                     1.5035 met       0.8263 met       1.0088 met       1.298 met        1.27 met         1.0832 met
bias_block_startup           at most 1 us                     0.018068 met     0 met            0 met            0.00555 met      0 met            0 met
bias_rdy                     at most 300 ns                   310.483 MISSED   75.998 met       273.292 met      87.151 met       137.146 met      161.553 met
bias_rdy_hot                 at most 300 ns                   310.483 MISSED   173.534 met      273.292 met      180.127 met      137.146 met      321.571 MISSED
bias_enhv_on                 at least 0.9                     1 met            1 met            1 met            1 met            1 met            1 met
bias_enhv_off                at most 0.1                      2.10561e-08 met  1.74314e-09 met  1.17589e-07 met  2.82458e-10 met  1.17542e-07 met  2.82553e-10 met
bias_enhv_no_vdd_lo          at most 0.1                      0.0351831 met    0.046589 met     0.0317712 met    0.0479421 met    0.0270572 met    0.0571269 met
bias_enhv_vdd_lo_lost        at most 0.1                      4.02226e-09 met  8.74907e-10 met  1.67023e-08 met  1.46998e-10 met  1.6678e-08 met   1.47227e-10 met
bias_powerdown               at most 0.5 uA                   0.0844903 met    0.289651 met     0.0688399 met    0.321147 met     0.190014 met     0.11701 met
loadstep_undershoot_ss_hot   at most 200 mV                   not run          not run          not run          201.6783 MISSED  193.2047 met     196.0915 met
===========================  ===============================  ===============  ===============  ===============  ===============  ===============  ===============

What missed:

* The load-step dip at ss, 2.7 V and 105 C is 206.7 mV, 6.7 mV over the
  limit, and 201.7 mV at ss, 3.3 V and 105 C. The slow devices at 105 C give
  the weakest replica pull-down. A 1.5 times wider pull-down brought it to
  200.4 mV but took the 3 mA margin to 34 deg, so the case is kept as the
  project row ``loadstep_undershoot_ss_hot`` and listed in
  ``signoff/pending``.
* The light-load ring ratio is 0.302 at ff, 2.7 V and 105 C against 0.3.
  It is the same light-load offset at 105 C that sets the ff_hot figure
  (0.294) and is listed under ``crossings`` in ``signoff/pending``.
* The loop-gain run at 3 mA on ff_hot_low has no operating point (transient
  fallback stopped), so the five-load margin row is not measured there.
* rdy takes 310 ns at ss_hot and 322 ns at ss, 2.7 V, 105 C with bcs
  passives, against 300 ns. The bias block is unchanged since the first cut.
  The case is kept as the project row ``bias_rdy_hot`` and listed in
  ``signoff/pending``.

The wake-up at ss_hot, 1.96 us in the first cut, is now 1.50 us, inside the
1.6 us budget, and is held by the project row ``wakeup_time_ss_hot``.

The first run of this target, on the first cut's circuit (commit 22caa8d),
missed the load-step dip at every crossing (246 to 642 mV, a ring-back after
the 10 to 1 mA edge) and the light-load ring at every crossing (0.45 to
0.61). Those faults are fixed in the released loop.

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

Extracted core, ss_cold, 30 samples, the circuit of commit 6b07185,
``make wake-mismatch JOBS=8``. Every sample finished and both mismatch rows
were met. The slowest wake-up was 1.817 us (from 0 V) and the highest
overshoot 0.0097% (vin ramp). In the vin-ramp case every sample regulated,
which checks the start_flag capacitor added for the drawn core (design
notes). The nominal run of the same call gave 1.25 us.

=========  =============  =======  =========  ========  ======  ========
Case       Figure         Samples  Mean       Sigma     Least   Greatest
=========  =============  =======  =========  ========  ======  ========
wake_zero  vout_v         30       1.2        0.00142   1.197   1.203
wake_zero  wake_us        30       1.287      0.116     1.202   1.817
wake_zero  overshoot_pct  30       0.00039    0.000514  0.0001  0.0029
wake_half  vout_v         30       1.2        0.00142   1.197   1.203
wake_half  wake_us        30       1.282      0.124     1.188   1.812
wake_half  overshoot_pct  30       0.0007433  0.00118   0.0001  0.0043
wake_ramp  vout_v         30       1.201      0.00141   1.197   1.204
wake_ramp  overshoot_pct  30       0.001527   0.00265   0       0.0097
=========  =============  =======  =========  ========  ======  ========

The mean plus three sigma of the wake-up from 0 V is 1.64 us. Sample 26 sits
well above the others (1.817 us, the next is 1.449 us), so the distribution
has a tail that 30 samples only hint at. It is not traced yet.

The earlier run on the schematic, before the core was drawn:

Schematic, ss_cold, 30 samples, the circuit released before the core was
drawn (commit 7c19b7c, run from commit 9fd7aff), ``make wake-mismatch JOBS=8``. Every sample finished and
both mismatch rows were met: the slowest wake-up was 1.643 us (from 0 V) and
the highest overshoot 0.026% (vin ramp). The nominal run of the same call
gave 1.39 us.

=========  =============  =======  =======  =======  ======  ========
Case       Figure         Samples  Mean     Sigma    Least   Greatest
=========  =============  =======  =======  =======  ======  ========
wake_zero  vout_v         30       1.2      0.00182  1.198   1.205
wake_zero  wake_us        30       1.399    0.115    1.175   1.643
wake_zero  overshoot_pct  30       0.00176  0.00101  0       0.0034
wake_half  vout_v         30       1.2      0.00182  1.198   1.205
wake_half  wake_us        30       1.377    0.114    1.159   1.629
wake_half  overshoot_pct  30       0.00189  0.00088  0.0001  0.0034
wake_ramp  vout_v         30       1.2      0.00182  1.198   1.205
wake_ramp  overshoot_pct  30       0.01831  0.00443  0.0057  0.0264
=========  =============  =======  =======  =======  ======  ========

The mean plus three sigma of the wake-up from 0 V is 1.74 us. The spread
(sigma 0.115 us) is larger than in the first cut (0.083 us), but the mean is
0.32 us lower.

The first run of this target, on the first cut's circuit (commit 6de28a0),
gave a mean of 1.717 us, a sigma of 0.083 us and a slowest sample of
1.843 us, with every sample finished.
