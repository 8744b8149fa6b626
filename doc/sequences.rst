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

The model has not been handed over yet, so this section holds no figures.
Once ``model/patro.va`` and the model bench are in the project, ``make
sequences`` writes the tables for this section to
``build/sequences/table.rst``, with the command and commit of the run, and the
plot to ``build/sequences/sequences.png`` for ``doc/plots/sequences.png``.
