PATRO enable cycle at 1 mA, 200 pF: on, off for {toff}, on again
.include $ROOT/spice/patro.spice

* en rises at 50 ns, falls at ton, and rises again toff later
.param ton=4u tafter=3.5u
.csparam tstop={ton+toff+tafter}

* supplies and reference through their source impedances
Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo} {ton} {vdd_lo} {ton+5n} 0 {ton+toff} 0 {ton+toff+5n} {vdd_lo})
Ren enp en 1k

* lane load: 1 mA that falls off below about 0.2 V, and 200 pF of MIM
Bload vout 0 I = 1m*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vout en

* The step is capped at 2 ns, not the wakeup bench's 1 ns, because the 20 us
* off time costs more than the rest of the run at 1 ns. At tt the wake-up time
* moves by under 2 ns and the overshoot after 0.2 us off by 0.03 points.
tran 1n $&tstop 0 2n
wrdata cycle.dat vout en
.endc
.end
