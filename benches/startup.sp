PATRO start-up from a zero state: vin ramps in 1 us with vdd_lo and en present
* vdd_lo and en come up first, in 50 ns, and vin ramps from 100 ns to 1.1 us.
* Built from its parts as spice/patro.spice builds it, with a 0 V source in the
* icmp line to read a copy of the bias current.

.param vtop={vdd}

Vsup sup 0 pwl(0 0 100n 0 1.1u {vtop})
Rsup sup vin 1
Vlo vdd_lo 0 pwl(0 0 50n {vdd_lo})
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 pwl(0 0 50n {vdd_lo})
Ren enp en 1k

Bload vout 0 I = 1m*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

Xcore vin 0 vout vref fb vdd_lo en en_hv enb_hv rdy icmpc patro_core
Vbias icmpp icmpc 0
Xdiv vout 0 fb pg sel en_hv patro_fbdiv
Xpg vin 0 vdd_lo en pg vref icmpp en_hv enb_hv rdy sel pgood patro_pgood

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin pgood i(Vbias)

* every node from 0 V
tran 1n 5u uic
let ibias = abs(i(Vbias))
wrdata startup.dat ibias vin pgood

* vin held at 0 V with vdd_lo and en present
alterparam vtop=0
reset
tran 2n 3u uic
wrdata startup_novin.dat pgood
.endc
.end
