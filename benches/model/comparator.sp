PATRO model block run: power-good thresholds and divider, vout ramped through both
.include patro_header.spice
.include patro_cells.spice

* The comparator has a supply of its own, so its current is read alone.
Vbias vinb 0 {vdd}
Vcmp vinc 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vref vref_source 0 0.6
Rref vref_source vref 5k
Ven enp 0 pwl(0 0 2u 0 2.005u {vdd_lo})
Ren enp en 1k

* vout at 1.2 V through enable, then 1 mV/us from 1.05 to 1.15 V and back
Vout vout 0 pwl(0 1.2 6u 1.2 7u 1.05 10u 1.05 110u 1.15 115u 1.15 215u 1.05 218u 1.05)

Xbias vinb 0 vdd_lo en en_hv enb_hv rdy pbias icmp patro_bias
Xdiv vout 0 fb pg sel en_hv patro_fbdiv
Xpgood vinc 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

* next-stage loads: fb sees the error amplifier's gate, pgood a logic input
XCfb fb 0 cap_cmim w=8e-6 l=8e-6
XCpgood pgood 0 cap_cmim w=5e-6 l=5e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* trapezoidal integration, as in the pgood bench
option method=trap
save v(vout) v(fb) v(pgood) v(en) i(Vout) i(Vcmp)
tran 10n 218u 0 100n
let idiv = -i(Vout)
let icmp = -i(Vcmp)
wrdata comparator.dat v(en) v(vout) v(fb) v(pgood) idiv icmp
.endc
.end
