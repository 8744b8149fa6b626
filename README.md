# PATRO

PATRO is an output-capacitorless low-dropout regulator for IHP SG13G2. It makes
a 1.2 V rail at 0.1 to 10 mA from a 2.7 to 3.3 V input for a duty-cycled
clock-and-data-recovery lane, with 200 pF on the rail, and wakes from
power-down in 2 us or less at 1 mA. Its error amplifier is a class-AB Miller
amplifier: a PMOS input pair, current-replicating branches at 1/5 scale into
adaptive loads held at the edge of triode and saturation, and a push-pull
second stage, so the pass gate is driven hard in both directions. Every
device is sg13_hv.

The whole regulator is in transistors. Its core (bias, error amplifier and
pass device) is drawn in Magic, passes the kit's DRC and an LVS match, and its
extracted netlist runs in every bench of the regulator. Every row of the
specification's locked table is met at the three sign-off corners, including
the agreement of the continuous-time Verilog-A model with the transistors.
The release is not cut. The specification's load-step row holds at every
corner of its ranges, and at ss and 105 C the dip misses it at both input
ends. The condition of the specification's technique, gmf = gm1, is not yet
shown by the gmf bench. A start-up that sticks under mismatch
(`bias_mismatch_rdy`) is open, and en to rdy at ss, 2.7 V and 105 C misses
the project's own budget of 300 ns (see "State of the release" below and
`signoff/pending`). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 vin ──┬───────────────┬──────────────────────────┬─────────────────┐
       │               │                          │                 │
 en ──►├─ patro_bias ──┼─ en_hv, enb_hv, rdy ────►│  every block    │
vdd_lo►│  constant-gm, │                  pbias   ▼                 │
       │  start-up,    ├───────────► patro_ea ── vg ──► patro_pass ─┴─┬──► vout
       │  level shift, │  vref ────► class-AB,                        │   (200 pF and
       │  vdd_lo sense │       fb ─► Cm, Cf, ◄── vout ────────────────┤    load outside)
       └──────┬────────┘             soft start                       │
              │ icmp                     ▲ fb                         │
              │                     patro_fbdiv ◄─────────────────────┘
              │                     80 rppd units, fb at 40, pg at 43 or 44
              ▼                          │ pg   ▲ sel
          patro_pgood ◄──────────────────┘      │
          PMOS pair against vref, good ─────────┘
          pgood = en AND good, on vdd_lo ──────────────────────────────► pgood
```

`patro_core` (bias, error amplifier, pass device) is drawn as one layout.
The divider and the comparator stay schematics.

| Port | Direction | Range | Function |
| --- | --- | --- | --- |
| vin | supply | 2.7 to 3.3 V | Input supply |
| vss | ground | 0 V | Ground and substrate |
| vout | output | 1.2 V, 0.1 to 10 mA | Regulated rail, 200 pF outside the IP |
| vref | input | 0.6 V | Reference, gate load only |
| en | input | vdd_lo logic | High enables the regulator |
| vdd_lo | supply | 1.08 to 1.32 V | Always-on logic supply of en and pgood |
| pgood | output | vdd_lo logic | High above 93% of 1.2 V rising, low below 91%, low when en is low or vin is absent |

## Results

From the sign-off release run of commit 0cea21f (`signoff run
signoff/patro.toml --release` on 8 cores, 18.4 minutes; its verdict is below
under "State of the release"). The worst value over the corners tt, ss_cold
and ff_hot is given. The regulator's benches ran the extracted core (Magic,
capacitance only) with the divider and comparator as schematics; the bias,
pgood and gmf benches ran the leaf schematics, and the model bench compares
the model with the extracted core. Sign-off's table for a configuration of
kind models says "met on the schematic" for every row, so the Source column
below says what each bench actually simulated. `doc/datasheet.rst` gives
every row with its minimum, typical and maximum.

| Row | Limit | Worst | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| Settled output after wake-up, 1 mA | 1.164 to 1.236 V | 1.2026 V | ff_hot | extracted core | met |
| Wake-up, enable to 2% of final, 1 mA | 2 us or less | 1.25 us | ss_cold | extracted core | met |
| Wake-up overshoot | 5% or less | 0.15% | ff_hot | extracted core | met |
| Load step 1 to 10 mA and back, largest dip after either edge | 200 mV or less | 185.3 mV | ff_hot | extracted core | met |
| Load step 1 to 10 mA and back, largest rise after either edge | 200 mV or less | 114.5 mV | ff_hot | extracted core | met |
| Phase margin at 0.1 and 10 mA | 45 deg or more | 69.4 deg | ff_hot, 10 mA | extracted core | met |
| Phase margin at 0.1 and 10 mA, core configuration | 45 deg or more | 69.4 deg | ff_hot, 10 mA | extracted core | met |
| Bias start-up from a zero state | 1 us or less | 0.53 us | ss_cold | extracted core | met |
| Output accuracy over 0.1 to 10 mA, mean plus 3 sigma of 30 samples | 1.236 V or less | 1.2216 V | tt, 105 C, 3.3 V | extracted core | met |
| Output accuracy over 0.1 to 10 mA, mean minus 3 sigma of 30 samples | 1.164 V or more | 1.1962 V | tt, -40 C, 2.7 V | extracted core | met |
| Supply rejection at 100 kHz, 10 mA | 25 dB or more | 61.4 dB | ss_cold | extracted core | met |
| Quiescent current at 0.1 mA | 120 uA or less | 37.6 uA | tt | extracted core | met |
| Power-down input current | 5 uA or less | 0.25 uA | ff_hot | extracted core | met |
| Power-good rising threshold | 92 to 94% | 93.12% | ff_hot | schematic | met |
| Power-good hysteresis | 1.5 to 2.5% | 2.17% | ss_cold | schematic | met |
| Model against transistors, load-step dip | 25 mV or less | 14.5 mV | ff_hot | model against extracted core | met |
| Core area (bounding box) | reported | 58,161 um2 | | layout | |

The phase margin of the core configuration (`signoff/patro_core.toml`)
comes from its release run at the same commit, which also passes the kit's
DRC with zero errors and the LVS match, and catches its planted fault.

Rows that the project adds to the configuration, same run:

| Row | Limit | Worst | Where | Source | Status |
| --- | --- | --- | --- | --- | --- |
| Phase margin at 0.1, 0.3, 1, 3 and 10 mA | 45 deg or more | 50.4 deg | ff_hot, 3 mA | extracted core | met |
| Light-load ringing, 0.1 to 0.2 mA | 0.3 or less | 0.294 | ff_hot | extracted core | met |
| Wake-up at ss, 2.7 V, 105 C | 2 us or less | 1.64 us | | extracted core | met |
| Load-step dip at ss, 2.7 V, 105 C | 200 mV or less | 209.9 mV | | extracted core | open |
| Wake-up after 0.2, 1, 5 and 20 us off | 2 us or less | 1.36 us | ss_cold, 0.2 us off | extracted core | met |
| Overshoot after 0.2, 1, 5 and 20 us off | 5% or less | 0.003% | ff_hot | extracted core | met |
| Loop-open sweep, one operating point | 1 mV or less | 0.000012 mV | tt | extracted core | met |
| Power-good rising threshold, 30 samples, 3 sigma | 92 to 94% | 92.76 to 93.45% | tt | schematic | met |
| Power-good hysteresis, 30 samples, 3 sigma | 1.5 to 2.5% | 2.10 to 2.22% | tt | schematic | met |
| en to rdy, ss at 2.7 V and 105 C | 300 ns or less | 310.3 ns | | schematic | open |
| gmf/gm1 at 0.1, 1 and 10 mA | 0.7 to 1.4 | 1.47 to 1.95 on ff_hot; no value on tt and ss_cold | ff_hot, 10 mA | schematic | open |

The stretch rows are printed and gate nothing: the gate slew ratio is met
(1.48 at worst, limit 1.5) and the 120 mV undershoot is missed (185.3 mV).
The other project rows (pgood during the vin ramp and without vin, output in
power-down, the level shifter at both supply ends, the bias block alone) are
all met. `build/signoff/patro/spec/table.md` of a run has every figure.

The gmf row is the one that says whether the technique's zero cancellation
(gmf = gm1) is in the circuit. Before the core was drawn the amplifier kept
gmf at 1.4 to 2 times gm1, because every version with gmf near gm1 missed the
ff_hot load step (the design notes and `doc/attempts/` give the three
attempts). Since the leaves took the layout's finger counts, the gmf bench
reads 1.47 to 1.95 on ff_hot, while on tt the operating point fails outright
and on ss_cold it lands at 0.06 V at 0.1 mA, so those corners give no value. The phase margins above are measured on the circuit as it is. In
some loopgain runs the operating point converges only through ngspice's
transient fallback, which sign-off prints as a note; the bench measures only
when vout regulates at the operating point.

The accuracy rows run 30 fixed-seed mismatch samples at each of -40 and 105 C
and 2.7 and 3.3 V on the typical process.

![Wake-up at tt](doc/plots/wakeup.png)

![Load step at tt](doc/plots/loadstep.png)

Both plots are drawn by `scripts/plot_main.py` from the tt runs of the
release run named above (extracted core). `make sim` draws the same plots into
`build/plots/` from its own runs.

The crossings of the specification's ranges that CI does not run (ss at
105 C, ff at -40 C, ff at 2.7 V, ss at 3.3 V, passives against devices) were
run on the extracted core with `make crossings` at commit 6b07185, whose
circuit is the one signed off here, and are recorded in `doc/crossings.rst` with the earlier schematic
run. Two cases miss there and stay open: the load-step dip at ss and 105 C
(210.1 mV at 2.7 V, 205.5 mV at 3.3 V) and rdy at ss, 2.7 V and 105 C (310 ns,
321 ns with bcs passives, against 300 ns). In the 30 fixed-seed mismatch
samples of the project's `make wake-mismatch` run on ss_cold (extracted core,
circuit of commit 6b07185) every wake-up is met, the slowest at 1.82 us. That
holds for those 30 samples only. At ss_cold under mismatch, wake-ups longer
than 2 us occur, and so do dies that never leave start-up (pending
`bias_mismatch_rdy`). The tail of the distribution is not traced.

## State of the release

`signoff run signoff/patro.toml --release` at commit 0cea21f ends in
`SIGNOFF FAIL patro (not signed off)`. The lock check passes, and so do the
faults: each of the three planted faults (inputs of the amplifier swapped in
the layout, the divider's cut switch on sel, Cf at a tenth in the amplifier's
schematic) makes its row fail. The spec check fails with 34 of 38 items
passed. The four items that fail are rows that the project adds to the
configuration, and each stands in `signoff/pending`. The load-step dip at ss,
2.7 V and 105 C is the specification's load-step row at a corner inside its
ranges, and the gmf rows hold the condition of the specification's technique.

| Row | Figure | Limit |
| --- | --- | --- |
| Load-step dip at ss, 2.7 V, 105 C | 209.9 mV | 200 mV or less |
| en to rdy at ss, 2.7 V, 105 C | 310.3 ns | 300 ns or less |
| gmf/gm1, smallest | no value on tt and ss_cold (operating point) | 0.7 or more |
| gmf/gm1, largest | 1.95 on ff_hot, no value on tt and ss_cold | 1.4 or less |

In a plain `signoff run`, as CI runs it, the same failures are all on the
pending list, so the verdict is `SIGNOFF OPEN patro` and CI passes. With
`--release` an open item fails, so no release is cut until these rows are met.
The gmf rows have three recorded attempts (`doc/attempts/gmf_ratio-1` to
`-3`), but they cannot stand as out of reach while their bench gives no value
at two corners. `signoff run signoff/patro_core.toml --release` at the same
commit ends in `SIGNOFF PASS patro_core`.

## Model

`model/patro.va` (module `patro_model`, with the regulator's ports) is a
continuous-time Verilog-A model, compiled with OpenVAF by `make model`. The
enable goes through a tanh threshold and first-order lags for the level
shifter and the bias, which sets rdy. Stage 1 drives V1 and Cm with gm1 and
its largest currents following the pass current, as the tail does. The
class-AB stage is a smooth pull-down and pull-up on the gate (the replica
feedforward and the second stage) with Cf. The pass device is a smooth power
law with channel-length modulation and its capacitances, and the divider,
the soft-start ramp, the start-up kick and the power-good comparator (a state
with tanh feedback between its rising and falling thresholds) complete it.
There are no events: every switch is a tanh and every delay a `ddt` state.

The `model` bench of `signoff/patro.toml` (`scripts/model_bench.py`) runs at
each corner. It simulates the blocks in `benches/model/`: the pass device
(current over vsg and vsd, capacitances), the amplifier with its bias (gm1,
gmf and the second stage at five loads, their largest pull-down and pull-up
currents, Cm and Cf, the enable timing and the supply currents), the
divider, the comparator's thresholds, and the extracted core with its loop
open, which gives the lags and node loads that the wiring adds. It fits the
67 parameters with scipy (`scripts/model_fit.py`), compiles the model, and
runs the model and the regulator over the extracted core through the same 1
to 10 mA step and back. No parameter is taken from the regulator's step.
The figures below are from the release run named above.

| Corner | Extracted core, dip | Model, dip | Difference (limit 25 mV) |
| --- | --- | --- | --- |
| tt | 163.1 mV | 150.0 mV | 13.1 mV |
| ss_cold | 152.4 mV | 143.6 mV | 8.9 mV |
| ff_hot | 185.2 mV | 170.7 mV | 14.5 mV |

The model is compared with the transistors only on this step, where it is
optimistic by 9 to 15 mV at every corner. The design notes say what it still
leaves out. The planted fault `tests/faults/ea_cf_tenth.patch` draws Cf in
the amplifier's schematic at a tenth of its area. The model reads Cf from
that schematic, rings at 1 mA on tt and ff_hot, and misses the row at
every corner in the release run's fault check (83.7, 34.1 and 773.8 mV at
tt, ss_cold and ff_hot), while the drawn core keeps its Cf.

`make sequences` (outside CI, about 8 minutes on 2 cores) fits the model at
each corner and runs it through a seeded train of 1,000 load steps between
0.1 and 10 mA and through twelve enable sequences of the lane (periods of 4,
20 and 200 us, 25 to 90% on, 1 and 10 mA). `doc/sequences.rst` holds the
results of its run at commit ace8f42, whose model and fit are the ones
signed off here. The worst step of the train is a full-range step from 0.16 to
9.9 mA, which dips 245 to 305 mV in the model (ff_hot worst), far more than
the 1 to 10 mA step that the specification holds. On the full-range step the
extracted core dips further than the model, by more than the model's error on
the 1 to 10 mA step, so the model's figure is a lower bound. Every on-phase of
2 us or more wakes in 0.93 to 1.48 us, and pgood rises in each one that
settles 200 ns or more before en falls. On-phases of 1 us are too short to settle.

![Load train and enable sequence on the model](doc/plots/sequences.png)

## Layout

The core is one cell, `patro_core`, drawn by `layout/patro_core.tcl`, which
Magic runs in batch (`make layout`, GDS in `build/layout/`). The pass device
lies along the bottom as one row of 150 fingers of 9.2 um at L = 0.5 um. Its
sense copies (MS, MBS, MQS, MKS) sit at the centre of the row between dummy
fingers, and an n-well tie row runs under the whole array. The vin strap runs
below the row and the vout strap above it, each about 10 um tall on Metal2
to Metal5, with vin leaving at the left end and vout at the right. The bias is at the upper left
and the amplifier at the upper right, with Cm and Cf as five cap_cmim units
each above its devices. The input pair and its replicas form one
common-centroid array of 9.6 um units with dummies at the ends, the mirrors,
adaptive loads and pull-downs are interdigitated (ABBA), the bias resistor is
one rppd array with a dummy at each end, and every NMOS row has a substrate
tie ring. A channel of Metal4 tracks joins the three parts, with the pass
device's pins rising on Metal3 and the others coming down on Metal5.

![Layout of patro_core](doc/plots/layout.png)

The plot is rendered from the GDS by `make layout-plot`. The bounding box is
290.3 by 200.3 um, 58,161 um2 (`patro_core.area_um2`, row `core_area`).

Sign-off's DRC runs the kit's KLayout deck on the GDS, and its LVS compares
Magic's extraction with `build/core/patro_core.spice`, which joins the three
leaf netlists and `spice/patro_core.spice`. The regulator's benches in
`signoff/patro.toml` run the extracted core, and `signoff/patro_core.toml`
holds the core alone with its phase-margin row. The specification also asks
for LU.b and the wide-line spacing rules to be measured by a script of the
project's own. We do not write one: the kit's deck that sign-off runs holds
both (LU.b, M1.e, M1.f, M2.e to M5.e, TM2), and the project writes no check
that sign-off makes. The item stays in `signoff/pending` under `kit_rules`
with this reason. The planted layout fault, which leaves the substrate tie
rings out of the script, shows LU.b caught.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, xschem, Magic, Netgen and KLayout (for sign-off's LVS and
DRC), GNU make, Python 3 with its venv module, and OpenVAF, and the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The layout plot uses the
klayout Python module of `$PYTHON_EXE`. The Python packages in
`requirements.txt` go into a virtual environment in `.venv/`, because a
distribution's own Python refuses a system-wide `pip install`.

Run the main job (wake-up and load step at tt, figures printed, plots in
`build/plots/`):

    python3 -m venv .venv && . .venv/bin/activate && pip install -r requirements.txt && make sim

`make sim` runs both benches and writes the plots even when a row is missed,
and only then returns a missed row or a failed run in its exit status.

Run the tests and the whole sign-off (what CI runs):

    python3 -m venv .venv && . .venv/bin/activate && pip install -r requirements.txt && make check

`make check` builds the leaf-cell netlists with xschem, the core's schematic
and its layout with Magic, checks that the committed divider schematic is what
its script writes, runs pytest, runs
`signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. Only a sign-off whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two longer runs stay outside CI and have their results recorded in
`doc/crossings.rst`: `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, and `make wake-mismatch` runs the
wake-up with 30 mismatch samples on ss_cold. Both take `JOBS=N` for the
number of cores. `make sequences` fits the Verilog-A model at each corner and
runs it through a train of 1,000 load steps and duty-cycled enable sequences
of the lane, which are too long for the transistors (`doc/sequences.rst`).

`make datasheet RUN=build/signoff/patro RUN_NAME="..." RUN_COMMIT=...`
writes `doc/datasheet.rst` and its plots from the folder of a sign-off run
(`scripts/datasheet.py`). The datasheet takes every figure from that run's
`spec/table.md` and `spec/values.csv`, and the source of each (extracted core,
schematic or model) from the cells that each bench simulated.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf cells. patro_bias, patro_ea, patro_pass and patro_pgood are drawn schematics; the divider's 80-unit string is regular, so `patro_fbdiv.py` types out `patro_fbdiv.sch` and `.sym` (generated, edit the script) |
| `spice/` | Hand-written levels above the leaf cells: `patro_core.spice`, `patro.spice` |
| `layout/` | `patro_core.tcl`, the Magic script that draws the core (pass device, bias and amplifier parts, the channel between them, the ports) |
| `model/` | `patro.va`, the Verilog-A model of the regulator |
| `benches/` | ngspice decks, one per bench of the sign-off configuration; `model/` holds the model bench's block runs |
| `scripts/` | Measurements that the benches' post steps run, the model bench and its fit, the sequence runs, the datasheet generator, and plots |
| `signoff/` | Sign-off configurations (`patro.toml` for the regulator, `patro_core.toml` for the drawn core), the locked limits and the pending list |
| `crossings/` | Configuration of the crossings run, outside CI |
| `tests/` | pytest tests, their inputs in `cases/`, planted faults in `faults/` |
| `doc/` | Datasheet (generated), design review table, design notes, crossings results, model sequence runs, attempt records, plots |

The leaf cells are netlisted into `build/xschem/`, and every run writes below
`build/`.
