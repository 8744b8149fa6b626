* PATRO power-good thresholds: divider and comparator with vout ramped up and down

* supplies, reference and enable
Vvin vin_source 0 {vdd}
Rvin vin_source vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref vref_source 0 0.6
Rref vref_source vref 5k
Ven en_source 0 PULSE(0 {vdd_lo} 2u 5n 5n 1 2)
Ren en_source en 1k

* vout held at 1.0 V through enable, then 0.1 mV/us up to 1.2 V and back. Halving this rate
* moves either threshold by about 0.01% at tt, so the comparator's delay is negligible here.
Vout vout_source 0 PWL(0 1.0 10u 1.0 2010u 1.2 2030u 1.2 4030u 1.0 4040u 1.0)
Rout vout_source vout 10

* blocks
Xbias vin 0 vdd_lo en en_hv enb_hv rdy pbias icmp patro_bias
Xdiv vout 0 fb pg sel en_hv patro_fbdiv
Xpgood vin 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

* next-stage loads: fb sees the error amplifier's gate, pgood a logic input
XCfb fb 0 cap_cmim w=8e-6 l=8e-6
XCpgood pgood 0 cap_cmim w=5e-6 l=5e-6

.control
set num_threads=1
save v(vout) v(pgood) v(vdd_lo)

* Trapezoidal integration: with gear a few mismatch samples stopped with 'timestep
* too small' on vin at a threshold (design notes).
option method=trap
tran 0.1u 4040u 0 1u

* A failed measure keeps its preset, and each preset fails the test below.
let supply_lo = 0
let pgood_before = 99
let pgood_top = -1
let pgood_end = 99
let t_rise = -1
let t_fall = -1
let v_rise = -1
let v_fall = -1

* logic threshold of pgood
meas tran supply_lo find v(vdd_lo) at=5u
let half = supply_lo / 2

* pgood must be low before the ramp, high at the top and low at the end
meas tran pgood_before max v(pgood) from=0 to=10u
meas tran pgood_top find v(pgood) at=2020u
meas tran pgood_end find v(pgood) at=4035u

* exactly one rising and one falling edge
let high = v(pgood) gt half
let points = length(high)
let steps = abs(high[1,points - 1] - high[0,points - 2])
let edges = mean(steps) * length(steps)

* vout at the two crossings
meas tran t_rise when v(pgood)=$&half rise=1 from=10u
meas tran t_fall when v(pgood)=$&half fall=1 from=10u
if t_rise > 0 and t_fall > t_rise
  meas tran v_rise find v(vout) at=$&t_rise
  meas tran v_fall find v(vout) at=$&t_fall
end

if half > 0 and pgood_before < half and pgood_top > half and pgood_end < half and edges > 1.5 and edges < 2.5 and v_rise > 0 and v_fall > 0
  let rise_pct = 100 * v_rise / 1.2
  let fall_pct = 100 * v_fall / 1.2
  let hyst_pct = 100 * (v_rise - v_fall) / 1.2
  echo "rise_pct = $&rise_pct"
  echo "fall_pct = $&fall_pct"
  echo "hyst_pct = $&hyst_pct"
else
  echo "pgood: no thresholds, before $&pgood_before top $&pgood_top end $&pgood_end edges $&edges"
end

* ramp and output for the datasheet
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pgood.dat vout pgood
.endc

.end
