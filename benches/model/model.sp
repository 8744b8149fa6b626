PATRO model through the load step: 1 to 10 mA and back, 100 ns edges, 200 pF
.include patro_header.spice
* .model patro_va patro_model with the fitted parameters
.include patro_model_params.spice

.param tstep=4u thold=3u

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n 0 55n {vdd_lo})
Ren enp en 1k

* load with 100 ns edges, falling off below about 0.2 V
Vctl ctl 0 pwl(0 1 {tstep} 1 {tstep+100n} 10 {tstep+thold} 10 {tstep+thold+100n} 1)
Bload vout 0 I = 1m*v(ctl)*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

Npatro vin 0 vout vref en vdd_lo pgood patro_va

.control
pre_osdi patro.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vout ctl en pgood npatro#vg i(Vsup)
tran 2n 9u
let vg = v(npatro#vg)
let iload = 1m*v(ctl)
let iin = -i(Vsup)
wrdata model.dat vout vg iload iin v(en) v(pgood)
.endc
.end
