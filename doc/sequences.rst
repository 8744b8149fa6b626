Load trains and enable sequences
================================

The lane switches its load and its enable far more often than a transistor
bench can follow. The loadstep bench runs one step up and back, and the cycle
bench one off time, each for a few microseconds of the extracted core. To see
the regulator over thousands of load steps and tens of enable cycles we run
the Verilog-A model (``model/patro.va``, module ``patro_model``) with the
parameters that the model bench fits at each corner. These runs stay outside
CI and are started with ``make sequences``.

The decks are written by ``scripts/sequences.py`` and use the sources of the
benches: vin from the corner's supply through 1 Ohm, vref at 0.6 V through
5 kOhm, en from a vdd_lo-level source with 5 ns edges through 1 kOhm, and a
B-source load that follows a control voltage and falls off smoothly below
about 0.2 V. The 200 pF on vout is a plain capacitor, because a model-only deck
loads no kit models. Supply, temperature and vdd_lo come from the locked
corner (tt 3.0 V and 27 C, ss_cold 2.7 V and -40 C, ff_hot 3.3 V and 105 C,
with vdd_lo at 1.2, 1.08 and 1.32 V), and the solver options are those of the
sign-off configuration. Every parameter in the fitted ``model_params.json``
goes onto the ``.model`` line, and a parameter that the model source does not
declare stops the run.

Load train
----------

One train of 1,000 load steps is drawn from a fixed seed (``TRAIN_SEED`` in
the script), so every corner and every rerun sees the same train. The levels
are drawn log-uniformly between 0.1 and 10 mA and the dwell times
log-uniformly between 2 and 30 us, which gives about 10.3 ms of simulated
time. Every edge takes 100 ns. en rises at 1 us and the first edge comes at
10 us, once the output has settled.

Each step is measured as in the loadstep bench. The dip is the lowest output
and the rise the highest output between the start of the edge and the start
of the next one, both taken against the output settled over the 100 ns before
the edge. The worst dip and worst rise are reported with their step (its
number, the load before and after it, and the time of the edge), together
with the average input current from the first edge to the end.

Enable sequences
----------------

en rises every period and stays high for the duty cycle's share of it. After
the last cycle it rises once more and stays high for 10 us, which sets the
final output. The load control is constant over the whole run, so while en is
low the load keeps drawing from vout until the output falls below about
0.2 V. We run twelve sequences at each corner.

=========  =====================  ======  ====
Period     Duty cycles            Cycles  Load
=========  =====================  ======  ====
4 us       25, 50 and 90%         50      1 mA
4 us       50%                    50      10 mA
20 us      25, 50 and 90%         30      1 mA
20 us      50%                    30      10 mA
200 us     25, 50 and 90%         20      1 mA
200 us     50%                    20      10 mA
=========  =====================  ======  ====

Every on-phase is measured against the final output, the mean over the last
200 ns of the run:

- The wake-up is timed as in the wakeup bench, from en's rise to the moment
  vout enters 2% of the final output for good. An on-phase whose output is
  still outside that band when en falls counts as not settled and has no
  wake-up time. The table gives the worst wake-up of the settled on-phases and
  the number of on-phases that did not settle.
- The rise is the highest output above the final one, which with a steady
  load is the wake-up's overshoot.
- The dip is the lowest output below the final one after vout first reaches
  it, so that the approach from below does not count. An on-phase in which
  vout never reaches the final output has no dip.
- pgood is judged in every on-phase whose output has settled at least 200 ns
  before en falls, and must then rise through half of vdd_lo in that
  on-phase.
- The average input current is taken over the whole periods, from the first
  rise of en to the final one.

A 1 us on-phase (4 us at 25%) is shorter than the 2 us that the
specification allows for the wake-up, so some of those on-phases may not
settle. That is reported and is not a failure of the run.

Running it
----------

``make sequences`` runs two steps:

- ``make sequence-fits`` runs the model bench at each corner with ``signoff
  sim signoff/patro.toml model --corner C --samples 0`` into
  ``build/sequences/fit_C/`` and collects the rows that it prints into
  ``build/sequences/fit.rst`` with ``scripts/crossings_table.py``. A missed row
  is listed there, and a failed run or a log with no row fails the target.
- ``make sequence-runs`` compiles the model with OpenVAF, runs the train and
  the sequences at each corner from
  ``fit_C/spec/model/C/model_params.json``, and writes
  ``build/sequences/table.rst`` and ``build/sequences/sequences.png``.

``MODEL_SOURCE`` and ``FITS`` (the folder that holds the ``fit_C`` folders)
move the inputs, and ``JOBS`` sets how many ngspice runs go at once (two by
default). A run that ngspice reports as failed, an error in its log, a record
that stops short of the end of the run or cannot be parsed, or a parameter
file that is missing, is not JSON, or holds a value that is not a finite
number fails the target.

The dips and rises are extremes of the recorded samples, so the largest time
step is held at 5 ns in the train and 10 ns in the sequences. The train's
record then has about two million rows, and each corner leaves about 300 MB of
records under ``build/sequences/C/``.

Results
-------

The tables below are ``build/sequences/table.rst`` of one ``make sequences``
run (``scripts/sequences.py table``), copied in unchanged apart from these
two paragraphs.

The worst step of the train is a full-range step from 0.16 to 9.9 mA. The
model dips 245 to 305 mV there (ff_hot worst) and rises 201 to 220 mV after
the step from 10 to 0.14 mA, far more than the 144 to 171 mV it dips in the
1 to 10 mA step of the loadstep row. The model is compared with the
transistors only on that 1 to 10 mA step, where it dips 9 to 15 mV less than
the extracted core. On the full-range step the extracted core dips further
than the model, by more than on the 1 to 10 mA step, so the model's 245 to
305 mV is a lower bound. The specification's load-step rows hold only the 1 to
10 mA step, so a lane that steps from near zero load to 10 mA must allow more
dip than the model gives. The on-phases of 1 us (4 us at 25%) are shorter
than the wake-up of 1.27 to 1.48 us and do not settle.

Model runs at commit ace8f42, from model/patro.va with the parameters that the model bench fitted at each corner. Every figure below comes from the model, not from the transistors.

tt (3 V, 27 C, vdd_lo 1.2 V)
------------------------------------------------------------

Command: ``scripts/sequences.py run --model model/patro.va --params build/sequences/fit_tt/spec/model/tt/model_params.json --corner tt --out build/sequences/tt -j 2``

Train of 1000 load steps (seed 7321):

=====================  ========  ====  ================  ==========
Figure                 Value     Step  Load              Edge
=====================  ========  ====  ================  ==========
Worst dip              265.0 mV  610   0.163 to 9.91 mA  6252.66 us
Worst rise             202.7 mV  359   9.99 to 0.135 mA  3738.74 us
Average input current  2.263 mA        load 2.147 mA     10.28 ms
=====================  ========  ====  ================  ==========

Enable sequences:

===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
Period (us)  Duty (%)  Load (mA)  Cycles  Wake-up (us)  Not settled  Rise (mV)  Dip (mV)  Input (mA)  pgood rose
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
4            25        1          50      1.271         50 of 51     0.0        0.0       0.234       1 of 1
4            50        1          50      1.271         0 of 51      0.0        0.0       0.510       51 of 51
4            90        1          50      1.271         0 of 51      0.0        0.0       0.949       51 of 51
4            50        10         50      1.049         0 of 51      0.0        0.0       4.142       51 of 51
20           25        1          30      1.271         0 of 31      0.0        none      0.266       31 of 31
20           50        1          30      1.271         0 of 31      0.0        none      0.538       31 of 31
20           90        1          30      1.271         0 of 31      0.0        none      0.974       31 of 31
20           50        10         30      1.049         0 of 31      0.0        none      4.942       31 of 31
200          25        1          20      1.271         0 of 21      0.0        none      0.272       21 of 21
200          50        1          20      1.271         0 of 21      0.0        none      0.544       21 of 21
200          90        1          20      1.271         0 of 21      0.0        none      0.980       21 of 21
200          50        10         20      1.049         0 of 21      0.0        none      5.122       21 of 21
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========

ss_cold (2.7 V, -40 C, vdd_lo 1.08 V)
------------------------------------------------------------

Command: ``scripts/sequences.py run --model model/patro.va --params build/sequences/fit_ss_cold/spec/model/ss_cold/model_params.json --corner ss_cold --out build/sequences/ss_cold -j 2``

Train of 1000 load steps (seed 7321):

=====================  ========  ====  ================  ==========
Figure                 Value     Step  Load              Edge
=====================  ========  ====  ================  ==========
Worst dip              244.6 mV  610   0.163 to 9.91 mA  6252.66 us
Worst rise             200.9 mV  359   9.99 to 0.135 mA  3738.74 us
Average input current  2.243 mA        load 2.147 mA     10.28 ms
=====================  ========  ====  ================  ==========

Enable sequences:

===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
Period (us)  Duty (%)  Load (mA)  Cycles  Wake-up (us)  Not settled  Rise (mV)  Dip (mV)  Input (mA)  pgood rose
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
4            25        1          50      1.477         50 of 51     0.0        0.0       0.211       1 of 1
4            50        1          50      1.477         0 of 51      0.0        0.0       0.492       51 of 51
4            90        1          50      1.477         0 of 51      0.0        0.0       0.925       51 of 51
4            50        10         50      1.376         0 of 51      0.0        0.0       3.990       51 of 51
20           25        1          30      1.477         0 of 31      0.0        0.0       0.260       31 of 31
20           50        1          30      1.477         0 of 31      0.0        0.0       0.528       31 of 31
20           90        1          30      1.477         0 of 31      0.0        0.0       0.958       31 of 31
20           50        10         30      1.376         0 of 31      0.0        none      4.894       31 of 31
200          25        1          20      1.477         0 of 21      0.0        none      0.268       21 of 21
200          50        1          20      1.477         0 of 21      0.0        none      0.536       21 of 21
200          90        1          20      1.477         0 of 21      0.0        none      0.966       21 of 21
200          50        10         20      1.376         0 of 21      0.0        none      5.097       21 of 21
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========

ff_hot (3.3 V, 105 C, vdd_lo 1.32 V)
------------------------------------------------------------

Command: ``scripts/sequences.py run --model model/patro.va --params build/sequences/fit_ff_hot/spec/model/ff_hot/model_params.json --corner ff_hot --out build/sequences/ff_hot -j 2``

Train of 1000 load steps (seed 7321):

=====================  ========  ====  ================  ==========
Figure                 Value     Step  Load              Edge
=====================  ========  ====  ================  ==========
Worst dip              305.4 mV  610   0.163 to 9.91 mA  6252.66 us
Worst rise             220.1 mV  359   9.99 to 0.135 mA  3738.74 us
Average input current  2.292 mA        load 2.147 mA     10.28 ms
=====================  ========  ====  ================  ==========

Enable sequences:

===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
Period (us)  Duty (%)  Load (mA)  Cycles  Wake-up (us)  Not settled  Rise (mV)  Dip (mV)  Input (mA)  pgood rose
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
4            25        1          50      1.304         50 of 51     0.0        0.0       0.230       1 of 1
4            50        1          50      1.304         0 of 51      0.0        0.0       0.511       51 of 51
4            90        1          50      1.304         0 of 51      0.0        0.0       0.956       51 of 51
4            50        10         50      0.930         0 of 51      0.0        0.0       4.110       51 of 51
20           25        1          30      1.304         0 of 31      0.0        0.0       0.269       31 of 31
20           50        1          30      1.304         0 of 31      0.0        0.0       0.546       31 of 31
20           90        1          30      1.304         0 of 31      0.0        0.0       0.990       31 of 31
20           50        10         30      0.930         0 of 31      0.0        0.0       4.964       31 of 31
200          25        1          20      1.304         0 of 21      0.0        none      0.277       21 of 21
200          50        1          20      1.304         0 of 21      0.0        none      0.554       21 of 21
200          90        1          20      1.304         0 of 21      0.0        none      0.997       21 of 21
200          50        10         20      0.930         0 of 21      0.0        none      5.156       21 of 21
===========  ========  =========  ======  ============  ===========  =========  ========  ==========  ==========
