PATRO quiescent current: input minus load current at 0.1 mA
.include $ROOT/spice/patro.spice

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo})
Ren enp en 1k

Bload vout 0 I = 0.1m*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
save vout i(Vsup)
tran 2n 8u
let iload = 0.1m*tanh(v(vout)/0.1)
let iin = -i(Vsup)
meas tran i_in avg iin from=7u to=8u
meas tran i_load avg iload from=7u to=8u
meas tran v_settled avg v(vout) from=7u to=8u
let iq_ua = (i_in - i_load)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
