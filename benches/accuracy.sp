PATRO output accuracy at 0.1, 1 and 10 mA, one mismatch sample a run
.include $ROOT/spice/patro.spice

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo})
Ren enp en 1k

* 0.1 mA, then 1 mA from 10 us, then 10 mA from 13 us; the light load gets the
* longest time because the output closes its last few mV slowly there
Vctl ctl 0 pwl(0 0.1 10u 0.1 10.1u 1 13u 1 13.1u 10)
Bload vout 0 I = 1m*v(ctl)*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
save vout
tran 100n 16u
meas tran v_light avg v(vout) from=9.6u to=9.95u
meas tran v_mid avg v(vout) from=12.6u to=12.95u
meas tran v_heavy avg v(vout) from=15.6u to=15.95u
compose settled values $&v_light $&v_mid $&v_heavy
let vout_max_v = maximum(settled)
let vout_min_v = minimum(settled)
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
.endc
.end
