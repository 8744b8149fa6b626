PATRO output accuracy at 0.1, 1 and 10 mA, one mismatch sample a run
.include $ROOT/spice/patro_core.spice
.include $ROOT/spice/patro.spice

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo})
Ren enp en 1k

* 0.1 mA, then 1 mA from 4 us, then 10 mA from 7 us
Vctl ctl 0 pwl(0 0.1 4u 0.1 4.1u 1 7u 1 7.1u 10)
Bload vout 0 I = 1m*v(ctl)*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
save vout
tran 2n 10u
meas tran v_light avg v(vout) from=3.6u to=3.95u
meas tran v_mid avg v(vout) from=6.6u to=6.95u
meas tran v_heavy avg v(vout) from=9.6u to=9.95u
compose settled values $&v_light $&v_mid $&v_heavy
let vout_max_v = maximum(settled)
let vout_min_v = minimum(settled)
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
.endc
.end
