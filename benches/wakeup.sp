PATRO wake-up from power-down at 1 mA, 200 pF
* Three cases: en rises with vout at 0 V, en rises with vout left at 0.6 V,
* and en held high while vin ramps up in 10 us.
.include $ROOT/spice/patro.spice

.param v0=0 vstart={vdd} tramp=1n ten=50n

* supplies and reference through their source impedances
Vsup sup 0 pwl(0 {vstart} {tramp} {vdd})
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 {ten} 0 {ten+5n} {vdd_lo})
Ren enp en 1k

* lane load: 1 mA that falls off below about 0.2 V, and 200 pF of MIM
Bload vout 0 I = 1m*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro
.ic v(vout)={v0}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vout en vin

* from 0 V
tran 2n 4u
wrdata wake_zero.dat vout en

* from a half-charged output
alterparam v0=0.6
reset
tran 2n 4u
wrdata wake_half.dat vout en

* en high while vin ramps up
alterparam v0=0
alterparam vstart=0
alterparam tramp=10u
alterparam ten=1n
reset
tran 2n 16u
wrdata wake_ramp.dat vout vin
.endc
.end
