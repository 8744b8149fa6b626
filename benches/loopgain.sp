PATRO loop gain at fb by Tian's method, load {iload}
* The loop is broken between the divider's fb tap and the core's fb input, so the
* regulator is built here from its parts as spice/patro.spice builds it. The divider
* and comparator netlists are included for the core's own configuration, which lists
* only the core.
.include $ROOT/build/xschem/patro_fbdiv.spice
.include $ROOT/build/xschem/patro_pgood.spice

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 {vdd_lo}
Ren enp en 1k

Bload vout 0 I = {iload}*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

Xcore vin 0 vout vref fbc vdd_lo en en_hv enb_hv rdy icmp patro_core
Xdiv vout 0 fbd pg sel en_hv patro_fbdiv
Xpg vin 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

* probe: series voltage and shunt current at the divider side
Vi fbd fbc dc 0 ac 1
Ii 0 fbd dc 0 ac 0

* The operating point has other solutions (output at 0 V or at vin), so it starts
* from a regulating guess.
.nodeset v(vout)=1.2 v(fbd)=0.6 v(fbc)=0.6

.control
op
print v(vout) v(rdy) v(en_hv)
let vout_op = v(vout)

* A latched or dead output has no loop to measure, so only a regulating one counts.
if vout_op > 1.1 and vout_op < 1.3

  * voltage injection
  ac dec 50 1 1g
  let va1 = v(fbd)
  let ii1 = i(Vi)

  * current injection
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec 50 1 1g
  let va2 = v(fbd)
  let ii2 = i(Vi)

  let loop = -1/(1-1/(2*(ac1.ii1*va2-ac1.va1*ii2)+ac1.va1+ii2))
  let tr = real(loop)
  let ti = imag(loop)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata loopgain.dat tr ti
else
  echo "loopgain: vout is not regulating at the operating point"
end
.endc
.end
