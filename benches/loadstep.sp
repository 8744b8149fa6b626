PATRO load steps, 1 to 10 mA and back, and 0.1 to 0.2 mA, 100 ns edges, 200 pF
.include $ROOT/spice/patro.spice

* load levels in mA: i1 before the step, i2 after it
.param i1=1 i2=10 tstep=5u thold=3u

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo})
Ren enp en 1k

* load with 100 ns edges, falling off below about 0.2 V
Vctl ctl 0 pwl(0 {i1} {tstep} {i1} {tstep+100n} {i2} {tstep+thold} {i2} {tstep+thold+100n} {i1})
Bload vout 0 I = 1m*v(ctl)*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vout ctl x1.xcore.vg

* enable, settle at 1 mA, then the main step
tran 2n 11u
let vg = v(x1.xcore.vg)
let iload = 1m*v(ctl)
wrdata loadstep.dat vout vg iload

* light load step: the review's ringing case
alterparam i1=0.1
alterparam i2=0.2
alterparam thold=4u
reset
tran 2n 9.5u
let vg = v(x1.xcore.vg)
let iload = 1m*v(ctl)
wrdata lightstep.dat vout vg iload
.endc
.end
