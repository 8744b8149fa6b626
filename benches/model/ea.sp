PATRO model block run: error amplifier with its bias, vg and V1 held
.include patro_header.spice
.include patro_cells.spice
* gate levels vg_a to vg_e, from the pass-device fit
.include patro_points.spice

* Bias and amplifier have supplies of their own, so each current is read alone.
Vbias vinb 0 {vdd}
Vea vine 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Ven enp 0 pwl(0 0 2u 0 2.005u {vdd_lo} 128u {vdd_lo} 128.005u 0)
Ren enp en 1k

Xbias vinb 0 vdd_lo en en_hv enb_hv rdy pbias icmp patro_bias
* the comparator's tail reference, as patro_pgood loads icmp
XPC icmp icmp vinb vinb sg13_hv_pmos w=2u l=4u ng=1 m=1
Xea vine 0 inp fb vg vcm pbias en_hv enb_hv rdy patro_ea
Vref inp 0 0.6

* Each gate level has 20 us: settle, fb swept from 0.2 to 1.0 V with V1 held at
* the second stage's balance (vr), then V1 swept 0.3 V either side of vr at fb = vref.
Vg vg 0 pwl(0 {vdd} 3u {vdd} 3.5u {vg_a} 23u {vg_a} 23.5u {vg_b} 43u {vg_b} 43.5u {vg_c}
+ 63u {vg_c} 63.5u {vg_d} 83u {vg_d} 83.5u {vg_e} 103u {vg_e} 103.5u {vdd-0.3} 106u {vdd-0.3}
+ 116u {vg_e} 117u {vg_b} 126u {vg_b} 126.02u {vg_b-0.05} 126.5u {vg_b-0.05} 126.52u {vg_b}
+ 127.7u {vg_b} 127.702u {vg_c})
Vfb fb 0 pwl(0 0.6 6u 0.6 7u 0.2 15u 1.0 16u 0.6 26u 0.6 27u 0.2 35u 1.0 36u 0.6
+ 46u 0.6 47u 0.2 55u 1.0 56u 0.6 66u 0.6 67u 0.2 75u 1.0 76u 0.6
+ 86u 0.6 87u 0.2 95u 1.0 96u 0.6
+ 119u 0.6 119.001u 0.55 120u 0.55 120.001u 0.6
+ 127u 0.6 127.02u 0.65 127.5u 0.65 127.52u 0.6 127.6u 0.6 127.61u 0.55)
Ehold xea.v1 mid xea.vr 0 1
Voff mid 0 pwl(0 0 16u 0 17u -0.3 21u 0.3 22u 0 36u 0 37u -0.3 41u 0.3 42u 0
+ 56u 0 57u -0.3 61u 0.3 62u 0 76u 0 77u -0.3 81u 0.3 82u 0 96u 0 97u -0.3 101u 0.3 102u 0
+ 125u 0 125.02u 0.05 125.5u 0.05 125.52u 0)
* After the levels: vg swept from near vin down at fb = vref. Then, with vg at vg_b, a
* 50 mV fb step, and 20 ns ramps of vcm, V1, vg and fb in turn. The fit reads Cf and Cm
* from the vcm ramp and the shift of vr from the vg ramp. The lags and the other node
* capacitances come from the extracted core (core.sp), because its wiring slows the
* feedforward to about twice the schematic's lag. Then fb at 0.55 V and a 2 ns step of vg
* from vg_b to vg_c: the gate current follows within about 10 ns, so the model's strengths
* follow vg with no lag of their own. The fit does not read this part. en falls at 128 us.
Vcm vcm 0 pwl(0 1.2 124u 1.2 124.02u 1.3 124.5u 1.3 124.52u 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(en_hv) v(fb) v(vg) v(mid) v(vcm) v(rdy) v(xea.ramp) v(xea.vr) i(Vg) i(Voff) i(Vea) i(Vbias) i(Vcm) i(Vfb)
tran 1n 129u 0 20n
let ivg = -i(Vg)
let iv1 = i(Voff)
let iea = -i(Vea)
let ibias = -i(Vbias)
let icm = -i(Vcm)
let voff = v(mid)
let ramp = v(xea.ramp)
let ifb = -i(Vfb)
let vr = v(xea.vr)
wrdata ea.dat v(en) v(en_hv) v(fb) v(vg) voff v(vcm) v(rdy) ramp vr ivg iv1 iea ibias icm ifb
.endc
.end
