PATRO power-down: input current, and the output with the lane's load off
* vout starts at 1.2 V with en low and no load, as after a running period.
.include $ROOT/spice/patro.spice

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 0
Ren enp en 1k

XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro
.ic v(vout)=1.2

.control
save vout i(Vsup)
tran 20n 60u
let iin = -i(Vsup)
meas tran i_pd avg iin from=50u to=60u
let ipd_ua = i_pd*1e6
echo "ipd_ua = $&ipd_ua"
meas tran vout_pd_v find v(vout) at=60u
.endc
.end
