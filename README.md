# PATRO

PATRO is an output-capacitorless low-dropout regulator for IHP SG13G2. It makes
a 1.2 V rail at 0.1 to 10 mA from a 2.7 to 3.3 V input for a duty-cycled
clock-and-data-recovery lane, with 200 pF on the rail, and wakes from
power-down in 2 us or less. Its error amplifier is a class-AB Miller amplifier:
a PMOS input pair, current-replicating branches at 1/5 scale into adaptive
loads held at the edge of triode and saturation, and a push-pull second stage,
so the pass gate is driven hard in both directions. Every device is sg13_hv.

This is a first cut. Every block is in transistors and the whole regulator
works at every corner, but the core is not drawn yet, there is no Verilog-A
model, and four rows are still open (listed below and in `signoff/pending`).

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

`patro_core` (bias, error amplifier, pass device) is the block that will be
drawn. The divider and the comparator stay schematics.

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

From `signoff run signoff/patro.toml` on the schematic (every block in
transistors, leaf cells with estimated wire loads), the run of this commit's
`make check`. The worst value over the corners tt, ss_cold and ff_hot is given.
No figure comes from an extracted layout or a model yet.

| Row | Limit | Worst (schematic) | Where | Status |
| --- | --- | --- | --- | --- |
| Settled output after wake-up, 1 mA | 1.164 to 1.236 V | 1.2018 V | ff_hot | met |
| Wake-up, enable to 2% of final, 1 mA | 2 us or less | 1.72 us | ss_cold | met |
| Wake-up overshoot | 5% or less | 0.09% | ff_hot | met |
| Load step 1 to 10 mA, undershoot | 200 mV or less | 320 mV | ff_hot | open |
| Load step 10 to 1 mA, overshoot | 200 mV or less | 230 mV | ff_hot | open |
| Phase margin at 0.1 and 10 mA | 45 deg or more | 49.2 deg | ff_hot, 10 mA | met |
| Bias start-up from a zero state | 1 us or less | 0 us | all | met |
| Output accuracy over 0.1 to 10 mA, mean plus 3 sigma of 30 samples | 1.236 V or less | 1.2137 V | tt, 105 C, 3.3 V | met |
| Output accuracy over 0.1 to 10 mA, mean minus 3 sigma of 30 samples | 1.164 V or more | 1.1877 V | tt, 105 C, 2.7 V | met |
| Supply rejection at 100 kHz, 10 mA | 25 dB or more | 50.3 dB | ss_cold | met |
| Quiescent current at 0.1 mA | 120 uA or less | 93.1 uA | tt | met |
| Power-down input current | 5 uA or less | 0.22 uA | ff_hot | met |
| Power-good rising threshold | 92 to 94% | 93.12% | ff_hot | met |
| Power-good hysteresis | 1.5 to 2.5% | 2.15% | ss_cold | met |
| Model against transistors, undershoot | 25 mV or less | no model yet | | open |
| Light-load ringing, 0.1 to 0.2 mA (project row) | 0.3 or less | 0.64 | ff_hot | open |

The stretch rows are printed and gate nothing: the gate slew ratio is met
(1.38 at worst, limit 1.5) and the 120 mV undershoot is missed. The project's
own rows on the review cases (loop-open sweep, pgood during the vin ramp and
without vin, output in power-down, the level shifter at both supply ends, the
bias block alone) are all met. `build/signoff/patro/spec/table.md` of a run
has every figure.

The accuracy rows run 30 fixed-seed mismatch samples at each of -40 and 105 C
and 2.7 and 3.3 V on the typical process. The output needs several
microseconds to close its last few millivolts at 0.1 mA after a wake-up, which
the accuracy bench waits for (see the design notes).

![Wake-up at tt](doc/plots/wakeup.png)

![Load step at tt](doc/plots/loadstep.png)

Both plots are from the tt runs of the same sign-off, schematic. The load
step shows a weakness that no row holds: after the 10 to 1 mA edge the output
rings down to about 0.87 V before it settles. It is open together with the
load-step and ringing rows.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, xschem, GNU make, Python 3 with pip, and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`). Python packages are listed in
`requirements.txt`.

Run the main job (wake-up and load step at tt, figures printed, plots in
`build/plots/`):

    python3 -m pip install -r requirements.txt && make sim

Run the tests and the whole sign-off (what CI runs):

    python3 -m pip install -r requirements.txt && make check

`make check` builds the leaf-cell netlists with xschem, checks that the
committed schematics are what their generators write, runs pytest, runs
`signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. Only a sign-off whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf cells. Each `CELL.py` writes `CELL.sch` and `CELL.sym` through `schgen.py`; the schematics are generated, so edit the Python |
| `spice/` | Hand-written levels above the leaf cells: `patro_core.spice`, `patro.spice` |
| `benches/` | ngspice decks, one per bench of the sign-off configuration |
| `scripts/` | Measurements that the benches' post steps run, and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `cases/`, planted faults in `faults/` |
| `doc/` | Design review table and design notes |

The leaf cells are netlisted into `build/xschem/`, and every run writes below
`build/`.
