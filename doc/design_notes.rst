Design notes
============

Each entry is a failure met while designing, its cause and the fix. Figures
are from hand-run ngspice decks of the error amplifier and pass device with a
stand-in bias (scratch runs, schematic, tt) unless an entry names a
``signoff sim`` bench.

Error amplifier and loop
------------------------

Light-load margin of 14.5 degrees at 1.7 MHz
  The first sizes followed the plan (2 uA fixed tail, 1/400 sense). At
  0.1 mA the pair runs at 1.1 uA a side in weak inversion, so gm1 was about
  three times the plan's figure. The crossover also carries the replica
  feedforward through Cf, roughly beta (gm1/Cm + gmf/Cf) over 2 pi. Fix: the
  fixed tail went to 0.5 uA and the pair to W/L 12 at 48 um2, so it is weakly
  inverted at 0.1 mA and strongly at 10 mA.

Regulation lost above 4 mA
  At 10 mA vout rose to 1.35 V. The pull-up diode M6 was too small, M5 went
  into triode and V1 climbed into the pair's headroom until M2 left
  saturation. Fix: M6 and M7 widened to 16 um, M5 sized so that V1 stays
  near 1 V.

Inner pole pair ringing after M5 was doubled
  The vg and vout pair has a damping of about
  Cf sqrt(gmp) / (2 sqrt(gm5 CL (Cgg + Cf))), which fell to about 0.26.
  Fix: Cf went up, first to 10 pF. It was later brought back to 5 pF for the
  load step, once gm5 was fixed.

Latched power-down state found by the operating point (R4)
  With every node started from an operating point, the amplifier sat in
  power-down with vg at 0.22 V and 2.2 uA in the tail. The loop from vg
  through the sense device, the tail, the fb-side replica and the pull-down
  back to vg is regenerative, because the tracking current only reached the
  pull-down. Fix: a replica on the vref side with its own adaptive load
  drives the pull-up through a device identical to MON, so a change of tail
  current moves both halves alike. M5 carries only a fixed share, set by a
  fixed pull-down MQ (20 uA in the released sizes). A switch on enb_hv cuts the sense current in
  power-down. A first try with the pull-up replica 2.5 times narrower left
  V1 near 0 V at 1 mA, because the narrow devices did not scale exactly.

Wake-up: gate did not move after rdy
  With the sense device off (pass off) the 0.5 uA fixed tail gives almost no
  pull-down, and the tail node sits near 0.65 V with fb at 0 V, so the
  adaptive load cannot lift x. Fix: a start-up kick of about 200 uA on vg
  that flows while a 1/200 sense copy carries under 0.25 uA (pass under about
  50 uA). Its 2.5 uA bias was needed to charge the kick device's 0.66 pF gate
  in time. MHV was widened to hold vg near vin against the kick before rdy.

Wake-up: V1 hold too slow (second review, case 2)
  The hold diode fed 2.5 uA into V1 and Cm, about 0.6 V/us, so V1 was near
  0.07 V at rdy. Fix: a source follower with a matched 2.5 uA sink sets V1 at
  M5's operating point and can source about 50 uA. Stage 1 reaches V1 through
  a switch closed at rdy.

Wake-up overshoot of 13 to 32%
  Fully steered, the class-AB pull-down drives vout at about I/Cf, far faster
  than the loop can stop it. Fix: a soft-start ramp (1 uA into 0.8 pF) drives
  a third input device M2B beside M2, so the pair follows the lower of vref
  and the ramp. The ramp starts from fb rather than 0 V. A slower ramp was
  tried and lost time with no gain in overshoot.

Wake-up overshoot of 22% with the real bias (signoff sim wakeup, tt)
  The real bias raises rdy sooner than the stand-in. The vref-side replica
  M2R still looked at vref while the main pair followed the ramp, so the
  pull-up replica was steered off and the sense-fed tail drove only the
  pull-down. Fix: M2RB, a ramp copy of M2R, as M2B is of M2. After it the
  overshoot is 0.07% or less.

Slow final approach after wake-up
  After the ramp the output crept into the 2% band over about 1 us. The
  replica feedforward, several times gm1 when the adaptive load sits close to
  its edge, forms a doublet with the V1 integrator. Fix: MR saturates at 1.5
  times its quiescent current rather than 1.3, and M5 and MQ run at 20 uA
  (20.7 uA measured at 0.1 mA, tt).

Adaptive load never saturating in a load step
  MR's gate bias followed the sense current instantly, so its saturation
  current rose with the replica current and x rose slowly. Filtering vbr was
  tried: it saturated both adaptive loads in common mode and made the
  undershoot worse, so it was removed. A version in which each adaptive
  node takes the difference of the two replicas was also tried and gave no
  better undershoot. The best balance found is the 1/50 sense with a
  10 kOhm source resistor and Cf of 5 pF. The undershoot is still about
  300 mV at tt against 200 mV (open, see ``signoff/pending``).

Phase margin of 44.3 degrees on ff_hot at 10 mA (signoff run)
  The 10 mA crossover was 7.4 MHz on ff_hot. A larger Cm fixed the margin
  but slowed the wake-up on ss_cold to 1.9 to 2.1 us. Fix: the sense
  device's source resistor went from 10 to 13 kOhm, so the tail grows less
  at 10 mA. The margin is now 49 degrees and the wake-up 1.7 us on ss_cold.
  The 10 to 1 mA overshoot rose to 230 mV on ff_hot with it.

Output oscillating at 0.1 mA after a wake-up (variant with Cm of 5 pF, ff_hot)
  The start-up kick turned off at about 50 uA of pass current, which on
  ff_hot left only 1.4 times margin below the 0.1 mA load, so a dip of the
  pass current switched it back on and the output oscillated. The released
  design did not oscillate, but the margin was too thin. Fix: the kick's sink
  mirror went from x10 to x25, so the kick is off above about 20 uA.

Light-load ringing (R1, open)
  The 0.1 to 0.2 mA step rings at about 2.5 MHz with a second-over-first
  excursion near 0.5. At 0.1 mA the loop gain flattens near -3 dB from 0.5 to
  1.5 MHz and then loses phase quickly. Above the zero at
  gm5 gm1 / (2 pi Cm gmf) the gain sits at beta gmf / gm5, and with M5 at a
  fixed 20 uA the vg and vout pair is damped only about 0.2 at 0.1 mA by the
  estimate of the entry on inner pole pair ringing. Cutting
  M5 to 2.5 uA damps the ring (ratio 0.20) but pushes the 10 to 1 mA
  overshoot past 200 mV and the 0.1 mA crossover to 1.2 MHz. The next step is
  a V1 transconductor whose current follows the load in both halves, with
  gmf near gm1.

Ringing after the 10 to 1 mA step (open)
  The plot of the tt load step (sign-off run, schematic) shows the peak of
  about 1.38 V followed by a dip to 0.87 V about 250 ns after the edge. The
  pull-up drives vg past its 1 mA value (2.42 V against 2.09 V), the pass
  device is off for about 130 ns and the 1 mA load pulls the output down at
  5 V/us. The kick stays off throughout. The overshoot row reads only the
  peak. The cause is the poorly damped large-signal loop of the entry above,
  and it is open with it.

Loop redesign
-------------

The loop was redesigned in two steps. The first widened the pass device to
1380 um (sense and kick copies scaled with it), set the replica gain so that
gmf was close to gm1, and replaced the fixed M5 and MQ by a pair on a tail
that follows the load. It met the margins but not the load steps. The second
gave stage 1 about four times the tail at 1 mA, with a ceiling at 10 mA, and
reset the compensation. Figures are from ``signoff sim`` runs (schematic)
unless an entry says scratch deck, which means a copy of the tree with one
change, run through ``signoff sim`` at the named corner.

gmf several times gm1 (first step)
  The gmf bench read 1.85, 2.21 and 2.24 at 0.1, 1 and 10 mA (tt) with MON
  at 0.56 of MXD, about twice the weak-inversion estimate. With MR saturating
  at 1.5 times the replica current the ratio also rose with load, because MR
  and MB leave weak inversion. Fix: MR and MRU at 2/2 um (saturation near
  twice the replica current) and MON at half of MXD. The ratio was then 0.98
  to 1.17 over the three loads and corners, with the small tail of the first
  step. The second step raised it again (open entry below).

M5's current could not simply follow the load
  A pull-down MQ fed from a sense copy of the pass device makes vg
  regenerative with the loop open, as in R4, since vg low then means more
  pull-down. Fix: M5 and MQ form an NMOS pair whose tail (1 uA plus a 1/200
  sense copy) enters the pull-up and the pull-down alike. M5 and MQ balance
  when V1 equals vr, a diode at the V1 hold's own level, so the hold targets
  the balance point at every load. The pair also caps the pull-up that V1 can
  command at the tail current, which removed the 0.33 V gate overrun of the
  first cut at tt.

Undershoot held near 210 mV by a small tail
  After the first step every change of Cm (2 to 6 pF), Cf (5 to 8 pF), the
  divider capacitor (0 to 6 pF) or MR's saturation point left the undershoot
  at 206 to 236 mV on tt and 220 to 450 mV on ff_hot. Internal nodes of a
  scratch step show the cause. fb steers the pair fully within 50 ns, but
  with about 7 uA of tail at 1 mA the replica can add well under 1 uA to x,
  so vg only follows vout through Cf and the amplifier adds almost nothing
  for 50 ns. A 13 kOhm resistor under the 1/50 sense device kept the tail
  small. Fix: the sense device went to 1/25 of the pass device over 1 kOhm,
  the pair and its replicas to four times the width (96/2 um, still weakly
  inverted), and MON and MXD to four times the width. The tail is now about
  25 uA at 1 mA. Scratch runs show the dip tracking gmf (the pull-down's
  small-signal strength) almost one to one, and hardly moving with Cm.

Regulation lost at 10 mA on ff_hot with the larger tail
  Without a limit the tail reached about 100 uA at 10 mA and the output sat
  at 1.13 V on ff_hot (operating point of a scratch deck). Two causes: the
  pair's tail node was only 0.12 V above the mirror diode d3, so M1 was in
  triode with fb at 0.6 V, and the 8/6 um mirror needed 1.18 V of VGS at
  30 uA. Fix: MSC, a pbias-biased PMOS in series with the sense device,
  caps the tail near 60 uA (MBC does the same for the adaptive-load bias),
  and M3 and M4 went to 32/6 um. The output is now within 2 mV of 1.2 V at
  10 mA on every corner.

Margin of 28 to 37 deg at 1 to 3 mA
  With 6 pF across the divider's upper half the larger gmf put the unity
  crossing at 6 to 16 MHz. Cm hardly moves it, because this crossing is set
  by the fast path through the replicas and Cf, not by Cm. Fix: the divider
  capacitor went to 2 pF and Cf to 5.5 pF. The smallest margin over the five
  loads is now about 50 deg (ff_hot, 3 mA), at the cost of a few mV of
  undershoot.

Cm of 12 pF broke the 0.1 mA start-up
  A large Cm looked free in the load step and the margins, but the scratch
  runs' light-load step started from an output that had risen to 2 to 3 V
  after the 0.1 mA wake-up on tt and ff_hot. V1, charged through Cm, could
  not bring up the pull-up in time, and the ring ratio read near zero from a
  still-falling output. Fix: Cm of 8 pF at most, and every variant since has
  been checked for the highest output of the light-load run.

Wake-up of 1.97 us on ss_cold with Cm of 8 pF (signoff run)
  The output reached 1.15 V in 1 us and then crept into the 2% band over
  another microsecond, and the cycle bench took 2.16 us. The creep is the
  doublet of the V1 integrator with gmf above gm1. Fix: Cm of 6 pF, with Cf
  at 5.5 pF to keep the 3 mA margin. Scratch runs gave 1.39 us on ss_cold
  and 1.40 to 1.52 us in the cycle bench.

Light-load ring on ff_hot near the limit
  The 0.1 to 0.2 mA step reads 0.29 to 0.31 on ff_hot, against 0.01 to 0.2
  elsewhere. At 105 C on the fast corner the output sits 19 mV high at
  0.1 mA and 8 mV lower at 0.2 mA (operating point, scratch deck), so most of
  the rebound is the change of the settled level. The DC loop gain at
  0.1 mA is 52 dB there against 91 dB on tt. The offset at light load and
  high temperature is open; Cf of 5.5 pF brought the ratio just under 0.3.

gmf above gm1 (open)
  gmf/gm1 is 1.4 to 2.0 on tt and ss_cold and up to about 3 on ff_hot at
  10 mA. Bringing it to 1 with a smaller MON or an earlier saturating MR
  costs the undershoot one for one (records under ``doc/attempts/``). The
  load step needs a strong fast path, and with gmf held at gm1 that means a
  larger gm1 too, which the tail ceiling and the 10 mA headroom limit.

Benches and simulation
----------------------

gmf bench: holds that moved the operating point
  The first gmf bench closed two voltage sources on V1 and vg at the values
  of a free operating point. Held that way, vg sets vout through the whole
  gain of the pass device, so an error of a few tenths of a mV in vg moved
  vout and drove 0.1 to 0.9 uA into the holds. Fix: 1 F from each node to
  ground through a 0 V source, open at DC and about 1.6 mOhm at 100 Hz, and a
  nodeset on vout and fb so the operating point starts near regulation. On
  ff_hot at 0.1 mA the operating point still lands with vout at vin, and the
  post refuses it (open).

Accuracy runs taking 60% of CI
  The 120 accuracy runs (30 samples at four conditions) took 70 of the 115
  CPU minutes of a sign-off run, because the 2 ns print step also capped the
  time step over 16 us. Fix: a 10 ns step. The settled outputs agree within
  0.1 mV at the four conditions (nominal sample, tt) and each run takes a
  third of the time.

CI over its time budget with the extracted core
  The CI runs of the drawn core took 23 to 27 minutes, about 160 CPU minutes
  of them in the regulator's sign-off, before the model bench and its fault
  were added. The load-step and wake-up decks printed every 1 ns, which capped
  the time step of the extracted core at 1 ns, and the accuracy deck's 10 ns
  did the same over 16 us. Fix: a 2 ns step in the load-step and wake-up
  decks and 100 ns in the accuracy deck. In ``signoff sim`` runs of commit
  5b71e77 with the change (extracted core) the ff_hot load step took 93 s
  instead of about 270 s, with the dip at 185.28 mV against 185.49 mV; the
  ss_cold wake-up took 123 s instead of about 240 s and moved by 0.5 ns; the
  nominal accuracy run at tt, -40 C and 2.7 V gave the same three outputs to
  0.1 mV in three quarters of the time. A 5 ns step lowered the dip by
  2.8 mV, so it was not used.

Loop-open sweep without an operating point on ss_cold (closed)
  After the loop redesign the first point of the loopopen sweep (pass device
  off) no longer converged on ss_cold. gmin and source stepping failed and
  the transient fallback stopped. A nodeset on vg and more stepping did not
  help. With the extracted core the sweep converges on every corner and
  reads 0.000012 mV of hysteresis at worst (first CI run of the drawn core),
  so the row is met and has left the pending list.

Supply rejection of a dead regulator
  With the amplifier's inputs swapped (the planted fault) the psrr bench
  printed 89.5 dB, because an output stuck at 0 V rejects the supply well.
  Fix: the bench measures only when vout is between 1.1 and 1.3 V at the
  operating point.

Loop gain of a dead regulator
  The loopgain bench measured whatever operating point it found, and in
  seven of its fifteen runs that point comes from ngspice's transient
  fallback. Fix: like psrr, it measures only when vout is between 1.1 and
  1.3 V at the operating point, and otherwise writes no data, so the post
  fails.

Planted fault no longer failing main_typical
  With the inputs swapped the output now decays towards 0 V instead of
  settling at a wrong level, so the wakeup post finds no wake-up time and
  the run gives no value, which the fault check does not count as a catch.
  The same fault sends the input current to 602 uA at 0.1 mA, so its entry
  now names the quiescent row.

Output at 1.69 V 36 ns into a wake-up
  A deck started with ``uic`` had vg at 0 V at t = 0, which turned the pass
  device on. Fix: wake-up decks start from the power-down operating point.

Operating point failures at -40 C in the accuracy runs
  18 of 60 mismatch runs at -40 C stopped with 'timestep too small' in the
  transient's operating point. Fix: 1 TOhm from every node to ground
  (``rshunt``) in the shared options, which adds 1 pA per volt.

Accuracy low by up to 35 mV at 0.1 mA and -40 C (signoff run)
  The 0.1 mA reading was taken 3.6 us after enable, before the output had
  closed its last few mV at light load, so it spread with a sigma of 8 mV.
  Fix: the accuracy bench holds 0.1 mA for 10 us before reading. The slow
  light-load approach itself is the doublet of the entry above.

Loop-open sweep showing 28.6 mV of hysteresis (R4)
  The first operating point of the sweep had left the bias in its
  zero-current state, and the sweep's first points carried it out. The
  crossings are now taken after the first quarter of the sweep, which starts
  with the pass device off. The two directions then agree within 0.0001 mV.

pgood at 0.13 to 0.19 V in the start-up bench
  vdd_lo stepped from 0 V with every node at 0 V, so pgood followed vdd_lo
  until the vdd_lo logic had a supply. That is not the review's case, which
  has vdd_lo present. Fix: the bench brings vdd_lo and en up first and ramps
  vin from 100 ns.

Stale netlist
  ``make build`` did not rerun a schematic generator when its Python
  changed, so a sign-off run used an old amplifier netlist. Fix: a Makefile
  rule makes each schematic from its generator.

Bias, divider and comparator
----------------------------

Bias start-up and rdy
  The latch of the level shifter came up enabled in a fast vin ramp (en_hv
  at 0.38 of vin). Fix: MOS capacitors tie its nodes so it resolves disabled.
  rdy could rise during the vin ramp while the bias was still in its
  zero-current state, where the detector node floats. Fix: a start-up flag
  keeps rdy low until a copy of the bias current is present.

Comparator output flashing high at wake-up
  The gain stage's pull-up could win before the first stage conducted.
  Fix: the pull-up copies a quarter of the reference-side current, and the
  gain stage's output is held low until rdy.

Divider select inverter
  The complement of sel is made by an inverter supplied from en_hv, since
  the divider has no vin port. It was made weak (0.5/4 um) after a strong one
  was seen in runs that stopped with 'timestep too small' as the comparator
  switched. It is short again now (see selb driven past its rails below).

Power-good comparator
---------------------

The comparator is judged by the pgood bench, which ramps vout at 0.1 mV/us
from 1.0 to 1.2 V and back. Figures here are schematic, tt, from that deck run
by hand with the sign-off seeds, unless an entry names a ``signoff sim`` run.

Mismatch samples stopping at the rising threshold (D5, open)
  Samples 10 and 30 of ``signoff sim signoff/patro.toml pgood --corner tt
  --samples 30`` stopped with 'timestep too small' at 1186.4 and 1167.5 us.
  In every stop seen since, the last accepted point has goodb just leaving
  its rail with sel not yet moving. The next step spans the decision, it is
  rejected, and after that every node is NaN (``show all``), so each shorter
  step fails too. The PSP model has no limiting, so we think a Newton
  iterate that throws a node far past the rails returns NaN there. The two
  faults found at the switch-over were fixed (entries below), but the stop
  stayed. It is rare and moves with any change to the circuit or the step.
  On a deck that ends after the rising threshold, seeds 1 to 180 stopped
  twice before and once after each of several fixes, and on a 400 us ramp
  through it seeds 1 to 200 stopped once before and once after. With the
  final circuit, sample 27 of the sign-off set stops at 1178.4 us. Holding
  the step to 0.1 us did not cure it either (sample 4 stopped), so the
  bench keeps its 1 us step. After the loop redesign all 30 samples of the
  sign-off run finish, which says more about the seeds than about a cure.

pg pushed below vref at the tap switch-over
  With a 5 ns time step, sel and selb moved about 10 fC of gate charge
  through the tap switches onto pg. For about 10 ns pg fell to 15 mV under
  vref, 30 mV below the new tap, while the comparator was still deciding, so
  the tap loop briefly worked against the decision. A 1 pF cap_cmim on pg
  cut the dip to 2 mV but loaded the divider three units above fb and cost
  6 deg of phase margin at 10 mA on tt. Fix: 310 kOhm of rppd between pg and
  the input gate (pgf), which filters the spike and leaves pgf flat. It also
  takes the comparator's input capacitance off the divider, so the 10 mA
  phase margin rose from 52.7 to 62.3 deg on tt, 49.2 to 59.7 deg on ff_hot
  and 58.8 to 67.1 deg on ss_cold (``signoff sim ... loopgain --samples
  0``). The rising threshold moved up by 0.017%.

selb driven past its rails
  The 0.5/4 um select inverter could not hold selb against the sel edge
  coupled through its own long gates. selb went 0.21 V above en_hv on the
  rising edge and 0.11 V below vss on the falling one. Fix: minimum-length
  devices (0.5/0.5 and 0.5/0.6 um), after which selb stays within 3 mV of
  its rails. They charge one switch gate, so en_hv sees a few fC.

Sample 52 never asserting pgood
  In seed 52 at tt the comparator output flips at 93%, but rdy stays low for
  the whole run, so MNHOLD keeps n2 at 0 V and the deck prints no
  thresholds. It does the same before the changes above. The cause lies in
  the bias block's rdy detector and is open there.

Tried and removed
  A current-starved sel driver (0.5 uA into 0.18 pF, about 1 us edges) was
  meant to move the tap only after the comparator had decided. It stopped
  far more often, at the falling threshold (7 of 93 runs, nominal and 30
  samples at each corner), as goodb left 0 V after 1 us steps. A latched n2
  stage and minimum-length NAND inputs on n2 made no measurable difference
  to the stops.

Cycle and crossings
-------------------

Load step at every crossing (open)
  ``make crossings`` (schematic) gave dips of 246 to 642 mV and rises of up to
  278 mV against 200 mV, worst at ss with 2.7 V and 105 C. The dip is the
  ring-back after the 10 to 1 mA edge. At that crossing the pull-up carries vg
  to 2.55 V, the pass device turns off and vout falls to 0.65 V about 250 ns
  after the edge. It is the large-signal ringing of the entries above, and is
  open with them.

rdy 310 ns after en at ss, 2.7 V and 105 C (open)
  The bias row on rdy holds 300 ns at ss_cold only, but rdy is slowest hot and
  at a low input (273 ns at ff, 2.7 V, 105 C). The crossings run is the only
  one that sees it. Fix: still to be made in the bias, and the row should
  also hold at 105 C and 2.7 V.

Wake-up of 1.96 us at ss, 2.7 V and 105 C (second review, case 4, open)
  Met, but with 2% of margin against a budget of 1.6 us. The slower rdy is
  probably most of the 0.24 us lost against ss_cold. With 30 mismatch samples
  at ss_cold (``make wake-mismatch``) the wake-up from 0 V has a mean of
  1.717 us and a sigma of 0.083 us, so mismatch is a second threat to the
  same margin.

Adaptive-load node kept through a short off time
  After 0.2 us off (cycle bench, tt) the output first rises to 1.216 V, 1.37%
  above its final value, against 1.05 V after 20 us off. In power-down the
  replica's adaptive-load node x loses its charge only through leakage. It is
  still at 0.44 V 0.2 us after en falls (0.14 V after 20 us), so the class-AB
  pull-down starts stronger at rdy. The row is met at every corner. A reset of
  x and xu in power-down, like the one on vcm, would make the wake-up
  independent of the off time.

Mismatch statistics on the wakeup bench not measured
  Rows asking signoff for the mean, sigma and mean plus three sigma of the
  wake-up time gave no value, because the bench prints each figure once for
  each of its cases and a statistic needs one value a sample. Fix: the
  mismatch rows hold every sample, and ``scripts/sample_summary.py`` gives the
  mean and sigma of each case.

Layout
------

The core is drawn by ``layout/patro_core.tcl`` in three parts (pass device,
amplifier, bias) joined by a channel. Each part was first drawn alone and run
through ``signoff run --only drc,lvs`` in a scratch configuration of its own,
then the core as a whole through ``signoff run signoff/patro_core.toml``.

Every device drawn at the origin of the cell
  Calling the kit's MOS generators in the edit cell painted each device at
  the cell origin, whatever the box said, so the first pass array had 38
  devices on top of each other and failed Gat.a4, Cnt.f and M1.b. Fix: each
  device is made once as its own cell (``magic::gencell_makecell`` or a cell
  of its own) and placed as an instance with ``getcell``.

Via procedures drawing nothing
  The kit's via procedures read the box in internal units. With the script
  in microns they printed "Via1 width must be at least 0.2um" and drew
  nothing. Fix: the amplifier part switches to internal units while it draws
  and restores the setting after.

rppd not recognised by LVS
  Magic writes rppd without the EXTBlock layer (111/0), so the extraction
  found no resistor and LVS failed on RS, RBS and the bias string. Fix: each
  rppd cell carries a ``MASKHINTS_EXTBLOCK`` property (its poly grown by
  0.18 um), which Magic's GDS writer turns into 111/0. The property must be
  set inside ``pushstack`` with ``units microns``; set through ``cellname
  property`` it came out at the wrong scale.

Small Metal1 and Metal2 islands (M1.d, M2.d, M2.b)
  The generators' source, drain and gate vias left Metal2 islands under the
  minimum area, and bottom poly contacts of short fingers left Metal1 under
  0.09 um2. A gate via at L of 0.6 um sat 0.105 um from the drain Metal2.
  Fix: the generators' vias are switched off (``viagate 0``, ``botc 0``) and
  the parts draw their own stubs and vias.

Well rules at the ties (NW.e1, TGO.f)
  The hv N+ tie inside ThickGateOx needs 0.62 um of NWell around it, and a
  0.84 um wide tie ring broke TGO.f on its top edge. Fix: the tie rows end
  0.7 um inside their well, and the ring diffusion is 0.4 um wide.

Sense copies with their source open
  The vin stripes of MQS and MKS (6.9 um fingers in a row of 9.2 um ones)
  stopped where a 9.2 um diffusion would start, so LVS found them unconnected.
  Fix: each drop runs to its own device's diffusion.

Phase margin of 41 deg at 3 mA on ff_hot, extracted core
  The schematic held 51.8 deg at 3 mA on ff_hot, the extracted core 41.0 deg
  (``signoff sim signoff/patro.toml loopgain --corner ff_hot``), with the
  crossover unchanged near 8.5 MHz. The extraction puts about 60 fF of
  wiring on each of the replica nodes x and xu (5 fF were estimated) and
  15 fF between them, since their Metal3 tracks are neighbours at 0.7 um
  pitch and MON and MUN are interdigitated. Adding those capacitors to the
  schematic alone gave 42.7 deg (45.9 deg without the coupling, 48.1 deg with
  only the coupling), so the replica path's pole had moved down. Moving the
  x and xu tracks apart in the NMOS row gave back only 1.3 deg. A smaller
  speed-up capacitor across the divider (1.35 pF) gave 51.1 deg but a
  light-load ring of 0.334 on ff_hot. Fix: MXD and MXU at 21.6 um and MON
  and MUN at 10.8 um (three quarters, same ratio), which lowers the gate
  capacitance on x and xu. Extracted, ff_hot: 50.4 deg at 3 mA, dip 185.5 mV
  (from 182.0), rise 114.6 mV, light-load ring 0.294. Half width gave
  62.0 deg but a dip of 191.3 mV.

rdy asserted in the zero-current state during a slow vin ramp, extracted core
  In the wakeup case where en is high while vin ramps over 10 us, the
  extracted core on ss_cold ended at 0.63 V with 21.7% overshoot, while the
  schematic regulated. A deck run by hand on the extracted netlist showed
  the bias never starting: near 1.2 V of vin every gate of the rdy logic is
  close to its threshold, rdy floats at about 0.5 V (it couples 23 fF to vin
  in the layout), which turns off MPF2, and start_flag sags to 0.47 V. That
  is below the flag inverter's threshold, so rdy is asserted with no bias
  current, start_off clamps the start-up branch and the zero state is kept.
  A MOS capacitor holding rdy to vss did not help. Fix: MCSF, a 2/4 um PMOS
  capacitor from start_flag to vin (as MCLA does for the latch), so the
  flag follows the ramp until the bias conducts and MNF pulls it down.

Planted swapped-input fault no longer caught
  The fault swapped the amplifier's inputs in ``spice/patro_core.spice``.
  Once the regulator's benches ran the extracted core, that file was only
  the schematic of the core, and the quiescent row passed with the fault in
  place (first CI run of the drawn core). Fix: the same slip is planted in
  the layout script, where the core's vref and fb ports are labelled on each
  other's amplifier pins, so the extracted core carries it (511 uA at tt).
  A circuit fault in a schematic that the regulator's benches still run was
  added beside it: the divider's MCUT gate on sel instead of en_hv, which
  leaves the output near 0.6 V.

Loop gain without an operating point at 0.3 mA on tt, extracted core
  In the first CI run of the drawn core the loopgain run at 0.3 mA on tt
  failed its operating point and the transient fallback stopped. Fix: the
  deck starts from a regulating guess (nodeset on vout, fb and its probe
  side), as the gmf bench does. The margin there is 73.2 deg.

pgood sample 20 stopping at the rising threshold (D5)
  The same CI run stopped in mismatch sample 20 of the pgood bench at
  1185.7 us with 'timestep too small' on vin, the stop described under the
  power-good comparator. Run by hand, the sample finished with method=trap,
  with a 0.5 us step limit, or with abstol of 1e-13 A and vntol of 0.1 uV.
  With the tolerances in the bench, sample 3 stopped instead, at the falling
  threshold. With trapezoidal integration for this bench all 30 samples
  finished (``signoff sim signoff/patro.toml pgood --corner tt --samples
  30``: 3 sigma 92.76 to 93.45% and 2.10 to 2.22%), so the bench uses it.
  The stop is rarer, not explained.

gmf bench without an operating point at 0.1 and 1 mA on tt (open)
  After the leaves lost their wire loads and took the finger counts of the
  layout, ``signoff sim signoff/patro.toml gmf --corner tt`` no longer finds
  a regulating operating point at 0.1 and 1 mA (vout at 3.0 and 2.8 V; 10 mA
  is found). The same deck with the core instantiated as before fails the
  same way, so it is the operating-point search, not the bench's new form.
  A nodeset of vg at 2.3 V did not help at tt and is kept. In the CI runs of
  the drawn core (commits 6b07185 and b6eec38) ff_hot now finds every
  operating point (gmf/gm1 1.47 to 1.95), tt fails the operating point
  outright and ss_cold lands at 0.06 V at 0.1 mA. The gmf rows were pending
  before and stay pending.

Model
-----

The Verilog-A model (``model/patro.va``) takes every parameter from block
runs at the corner (``benches/model/``, fitted by ``scripts/model_fit.py``)
and is compared with the regulator over the extracted core in the same
1 to 10 mA step. Figures are from ``signoff sim signoff/patro.toml model``
at the named corner.

The transistor load step was looked at twice to see what the model missed,
and no parameter value came from it. Its vg, fb and vout were replayed into
the amplifier's schematic to choose between the two ways of measuring the
lags below, and its inner waveforms (vg, fb, V1, n1, vr, pu, the tail) were
set beside the model's in the second pass, together with model-only runs
that moved one parameter at a time.

Pass-device law off by 3% at 1 to 3 mA
  A plain square law on a softplus overdrive missed the pass device's
  current by up to 3% between 1 and 3 mA, worth about 20 mV of dip. Fix: the
  overdrive exponent is fitted over the saturated range from 50 uA to 30 mA,
  which brings the error under 1%.

Model's pull-down ahead of the transistors
  Fitted on DC curves alone, the model's gate pull-down led the transistors
  by 5 to 8 ns and dipped 123 mV at tt against 163 mV. Fix: first-order lags
  of stage 1 and the feedforward from a 50 mV fb step, and the shift of vr
  that a gate step couples in through MQ, which holds back the second stage.
  A lag taken from a slower fb ramp (150 mV in 50 ns) came out at 0.8 ns and
  was dropped.

Fits failing on ff_hot (attempts 1 and 2)
  At 0.3 mA on ff_hot the second stage turns over beyond 0.25 V of V1, and
  the feedforward bends upwards before it saturates. A symmetric tanh did
  not fit, and with separate limits the fitted largest pull-down ran to
  5.5 mA, an extrapolation of a sweep that ended at 0.25 V. Fix: fb is swept
  from 0.2 to 1.0 V, the largest currents are taken as measured, and only the
  gain and the bend are fitted, within 0.25 V of balance.

Model optimistic by 14 to 24 mV (attempt 3)
  The model dipped less than the transistors at every corner (20.3, 14.1 and
  24.3 mV at tt, ss_cold and ff_hot). About 6 mV of it is the drawn core: the
  regulator over the schematic core dips 157.1 mV at tt against 163.3 mV over
  the extracted one. The wiring of the core roughly doubles the
  feedforward's lag (9.9 ns against 5.1 ns at tt), while the gate has less
  capacitance to ground on the extracted core (2.13 pF against 2.41 pF at
  tt). Fix: a block run of the extracted core with the loop open
  (``benches/model/core.sp``: vout and fb from sources, the gate and V1 held
  through their flat names) gives the lags and the node loads. Cf and Cm are
  still read on the amplifier schematic. The errors are now 13.1, 8.9 and
  14.5 mV, still optimistic. On ff_hot the gate's load to ground computes
  below zero and is clamped, and the amplifier's strengths follow the pass
  current with no lag, where the sense devices take about 10 ns. Both are
  left for a later pass.

Model bench stopping under the Cf fault
  With Cf drawn at a tenth in the amplifier's schematic, the model rings at
  1 mA on tt and ff_hot, and the bench stopped because the model's wake-up
  could not be timed. Sign-off counts a stopped run as an error, not as the
  row failing, so the fault was not caught at those corners. Fix: the bench
  prints ``model_settled`` and the model's swing before the step, times the
  wake-up only for a settled model, and still compares the step. In the
  release run of commit 0cea21f the row then fails at every corner under
  the fault (83.7, 34.1 and 773.8 mV).


Sequence runs on the model
  Three faults were met while the sequence runs were built on a stand-in
  model (scratch, outside the project). Dips and rises are extremes of the
  recorded samples, and with a 50 ns step they were off by up to 6 mV
  against a 0.25 ns reference; 5 ns in the train and 10 ns in the enable
  sequences keep them within 1 mV. At 5 ns the train's record has about two
  million rows, too many for the line-by-line reader, so the sequences read
  their records with numpy and the same checks. The dip of an on-phase taken
  from the entry into the 2% band always read the band edge, so it is taken
  after vout first reaches its final value.
