* PATRO bias: start-up from zero, enable and disable, vdd_lo missing

* Three copies of the bias run side by side in one transient from 0 V:
* s starts with en high while vin ramps, e is enabled and disabled with
* vin on, and l sees vin ramp with vdd_lo missing, then vdd_lo comes and goes.

* start-up copy
Vvin_s vin_s_source 0 PWL(0 0 1u {vdd})
Rvin_s vin_s_source vin_s 1
Vlo_s lo_s 0 {vdd_lo}
Ven_s en_s_source 0 {vdd_lo}
Ren_s en_s_source en_s 1k
Vdut_s vin_s dut_s 0
Xs dut_s 0 lo_s en_s en_hv_s enb_hv_s rdy_s pbias_s icmp_s patro_bias

* enable copy: en high from 3 us to 6 us
Vvin_e vin_e_source 0 PWL(0 0 1u {vdd})
Rvin_e vin_e_source vin_e 1
Vlo_e lo_e 0 {vdd_lo}
Ven_e en_e_source 0 PWL(0 0 3u 0 3.005u {vdd_lo} 6u {vdd_lo} 6.005u 0)
Ren_e en_e_source en_e 1k
Vdut_e vin_e dut_e 0
Xe dut_e 0 lo_e en_e en_hv_e enb_hv_e rdy_e pbias_e icmp_e patro_bias

* vdd_lo copy: vdd_lo from 3 us to 6 us, en high from 4 us until vdd_lo falls
Vvin_l vin_l_source 0 PWL(0 0 1u {vdd})
Rvin_l vin_l_source vin_l 1
Vlo_l lo_l 0 PWL(0 0 3u 0 3.1u {vdd_lo} 6u {vdd_lo} 6.1u 0)
Ven_l en_l_source 0 PWL(0 0 4u 0 4.005u {vdd_lo} 6u {vdd_lo} 6.1u 0)
Ren_l en_l_source en_l 1k
Vdut_l vin_l dut_l 0
Xl dut_l 0 lo_l en_l en_hv_l enb_hv_l rdy_l pbias_l icmp_l patro_bias

* next stages of each copy
.subckt bias_load vin pbias cmp en_hv enb_hv rdy
* five error-amplifier sources into an NMOS diode
XP1 tail pbias vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
XP2 tail pbias vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
XP3 tail pbias vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
XP4 tail pbias vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
XP5 tail pbias vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
XN1 tail tail 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
* comparator tail reference
XPC cmp cmp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
* switch gates
XCen en_hv 0 cparasitic C=100f
XCenb enb_hv 0 cparasitic C=100f
XCrdy rdy 0 cparasitic C=100f
.ends

XLs vin_s pbias_s cmp_s en_hv_s enb_hv_s rdy_s bias_load
XLe vin_e pbias_e cmp_e en_hv_e enb_hv_e rdy_e bias_load
XLl vin_l pbias_l cmp_l en_hv_l enb_hv_l rdy_l bias_load

* icmp ammeters
Vcmp_s cmp_s icmp_s 0
Vcmp_e cmp_e icmp_e 0
Vcmp_l cmp_l icmp_l 0

.control
set num_threads=1
save v(vin_s) v(vin_e) v(vin_l) v(lo_e) v(en_e) v(en_hv_e) v(rdy_e) v(en_hv_l)
save i(vdut_e) i(vcmp_s) i(vcmp_e)
tran 1n 9u 0 1n uic

* every measure starts from a sentinel, so a failed one is seen
let none = -1e9
let ib_s = none
let i_start = none
let t_start = none
let ipd = none
let iq = none
let ib_e = none
let lo_e_on = none
let vin_e_on = none
let vin_e_off = none
let enhv_e_on = none
let enhv_e_off = none
let rdy_e_pd = none
let t_en_rise = none
let t_rdy_rise = none
let t_en_fall = none
let t_rdy_fall = none
let t_settle_e = none
let t_enhv_rise = none
let t_enhv_fall = none
let i_rdy = none
let i_peak = none
let nolo_max = none
let vin_l_end = none
let enhv_l_run = none
let enhv_l_end = none

* start-up: settled icmp, then the last exit from the 10% band after vin settles
* The distance outside the band is forced positive before 1 us, so the last
* crossing exists and falls at 1 us when the current is already in the band.
meas tran ib_s avg i(vcmp_s) from=7u to=9u
if ib_s > 0
  let outside = abs(i(vcmp_s) - ib_s) - 0.1 * ib_s + (time lt 1u)
  meas tran t_start when outside=0 cross=last
  if t_start > 0
    let start_us = (t_start - 1u) * 1e6
    if start_us < 0
      let start_us = 0
    end
    echo "start_us = $&start_us"
  end
else
  echo "bias: no icmp current after start-up"
end

* enable and disable with vin on
meas tran ipd avg i(vdut_e) from=2.5u to=3u
meas tran iq avg i(vdut_e) from=5u to=5.9u
meas tran ib_e avg i(vcmp_e) from=5u to=5.9u
meas tran lo_e_on find v(lo_e) at=5.9u
meas tran vin_e_on find v(vin_e) at=5.9u
meas tran vin_e_off find v(vin_e) at=9u
meas tran enhv_e_on find v(en_hv_e) at=5.9u
meas tran enhv_e_off find v(en_hv_e) at=9u
meas tran rdy_e_pd max v(rdy_e) from=2u to=3u
if lo_e_on > 0 and vin_e_on > 0
  let en_half = 0.5 * lo_e_on
  let rdy_half = 0.5 * vin_e_on
  meas tran t_en_rise when v(en_e)=$&en_half rise=1 from=2u
  meas tran t_rdy_rise when v(rdy_e)=$&rdy_half rise=1 from=2u
  meas tran t_en_fall when v(en_e)=$&en_half fall=1 from=5u
  meas tran t_rdy_fall when v(rdy_e)=$&rdy_half fall=1 from=5u
  meas tran t_enhv_rise when v(en_hv_e)=$&rdy_half rise=1 from=2u
  meas tran t_enhv_fall when v(en_hv_e)=$&rdy_half fall=1 from=5u
end

if ib_e > 0
  let bias_ua = ib_e * 1e6
  echo "bias_ua = $&bias_ua"
end
if iq > 0
  let iq_ua = iq * 1e6
  echo "iq_ua = $&iq_ua"
end
if ipd > none
  let ipd_ua = ipd * 1e6
  echo "ipd_ua = $&ipd_ua"
end
if t_en_rise > 0 and t_rdy_rise > t_en_rise and rdy_e_pd < 0.5 * vin_e_on
  let rdy_ns = (t_rdy_rise - t_en_rise) * 1e9
  echo "rdy_ns = $&rdy_ns"
  meas tran i_rdy find i(vcmp_e) at=$&t_rdy_rise
  if ib_e > 0 and i_rdy > none
    let rdy_bias_frac = i_rdy / ib_e
    echo "rdy_bias_frac = $&rdy_bias_frac"
  end
else
  echo "bias: rdy did not rise after en"
end
if ib_e > 0
  meas tran i_peak max i(vcmp_e) from=3u to=5.9u
  if i_peak > 0
    let peak_frac = i_peak / ib_e
    echo "peak_frac = $&peak_frac"
  end
end
if ib_e > 0 and t_en_rise > 0
  let outside_e = abs(i(vcmp_e) - ib_e) - 0.1 * ib_e
  meas tran t_settle_e when outside_e=0 cross=last from=2u to=5.9u
  if t_settle_e > t_en_rise
    let settle_ns = (t_settle_e - t_en_rise) * 1e9
    echo "settle_ns = $&settle_ns"
  end
end
if t_en_fall > 0 and t_rdy_fall > t_en_fall
  let rdy_off_ns = (t_rdy_fall - t_en_fall) * 1e9
  echo "rdy_off_ns = $&rdy_off_ns"
else
  echo "bias: rdy did not fall after en"
end
if t_en_rise > 0 and t_enhv_rise > t_en_rise
  let shift_on_ns = (t_enhv_rise - t_en_rise) * 1e9
  echo "shift_on_ns = $&shift_on_ns"
end
if t_en_fall > 0 and t_enhv_fall > t_en_fall
  let shift_off_ns = (t_enhv_fall - t_en_fall) * 1e9
  echo "shift_off_ns = $&shift_off_ns"
end
if vin_e_on > 0 and enhv_e_on > none
  let enhv_on_frac = enhv_e_on / vin_e_on
  echo "enhv_on_frac = $&enhv_on_frac"
end
if vin_e_off > 0 and enhv_e_off > none
  let enhv_off_frac = enhv_e_off / vin_e_off
  echo "enhv_off_frac = $&enhv_off_frac"
end

* vdd_lo missing, while vin ramps and after it falls
* The ratio is taken against vin or 1 V, whichever is higher, so that the
* first few hundred millivolts of the ramp, where every node is a leakage
* divider, do not count.
let vin_floor = v(vin_l) * (v(vin_l) gt 1) + (v(vin_l) le 1)
let ratio_l = v(en_hv_l) / vin_floor
meas tran nolo_max max ratio_l from=0 to=3u
if nolo_max > none
  let nolo_enhv_frac = nolo_max
  echo "nolo_enhv_frac = $&nolo_enhv_frac"
end
meas tran vin_l_end find v(vin_l) at=9u
meas tran enhv_l_run find v(en_hv_l) at=5.9u
meas tran enhv_l_end find v(en_hv_l) at=9u
if vin_l_end > 0 and enhv_l_run > 0.9 * vin_l_end and enhv_l_end > none
  let lofail_enhv_frac = enhv_l_end / vin_l_end
  echo "lofail_enhv_frac = $&lofail_enhv_frac"
else
  echo "bias: en_hv was not high before vdd_lo fell"
end
.endc

.end
