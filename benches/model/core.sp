PATRO model block run: extracted core with vg and V1 held, capacitances that the wiring adds
.include patro_header.spice
.include patro_cells.spice
* gate levels vg_a to vg_e and vg_mid, from the pass-device fit
.include patro_points.spice

Vin vin 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Ven enp 0 pwl(0 0 0.2u 0 0.205u {vdd_lo})
Ren enp en 1k
Vref vref 0 0.6
Xcore vin 0 vout vref fb vdd_lo en en_hv enb_hv rdy icmp patro_core
* the comparator's tail reference, as patro_pgood loads icmp
XPC icmp icmp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* The core is extracted flat, so the gate and V1 are held through their flat names.
* 20 ns ramps of vg, vout, V1 and fb in turn at vg_mid, the gate level of the pass
* device's capacitances. Read at vg, the vout ramp gives the gate's capacitance to
* vout, which holds Cf, and the vg ramp the total. Then a 50 mV fb step at vg_b (1 mA).
Vg xcore.vg 0 pwl(0 {vdd} 2u {vdd} 2.5u {vg_mid} 5u {vg_mid} 5.02u {vg_mid-0.05} 5.5u {vg_mid-0.05}
+ 5.52u {vg_mid} 8.6u {vg_mid} 8.7u {vg_b})
Vout vout 0 pwl(0 1.2 6u 1.2 6.02u 1.3 6.5u 1.3 6.52u 1.2)
Ehold xcore.xea_v1 mid xcore.xea_vr 0 1
Voff mid 0 pwl(0 0 7u 0 7.02u 0.05 7.5u 0.05 7.52u 0)
Vfb fb 0 pwl(0 0.6 8u 0.6 8.02u 0.65 8.5u 0.65 8.52u 0.6 9u 0.6 9.001u 0.55 9.5u 0.55 9.501u 0.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(Vg) i(Voff) i(Vfb) v(rdy)
tran 1n 10u 0 20n
let ivg = -i(Vg)
let iv1 = -i(Voff)
let ifb = -i(Vfb)
wrdata core.dat ivg iv1 ifb v(rdy)
.endc
.end
