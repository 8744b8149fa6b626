PATRO gm1 and gmf of the error amplifier at its closed-loop operating point
* The regulator is closed through the divider for the operating point, as in loopgain.
* In AC, V1 and vg are held at ground through 1 F, so nothing downstream moves and
* each hold's current at 100 Hz is the current that the amplifier pushes into that
* node. gm1 is the current into V1, gmf the
* current into vg from the replica branches, both for 1 V of differential input
* (fb up 0.5 V, vref down 0.5 V).

.param iload=1m

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 dc 0.6 ac 0.5 180
Rref ref vref 5k
Ven enp 0 {vdd_lo}
Ren enp en 1k

Bload vout 0 I = {iload}*tanh(max(v(vout), 0)/0.1)

* The core is built from its leaves here, as spice/patro_core.spice builds it, so this
* block bench runs the amplifier's schematic and reaches its nodes by name.
Xbias vin 0 vdd_lo en en_hv enb_hv rdy pbias icmp patro_bias
Xea vin 0 vref fbc vg vout pbias en_hv enb_hv rdy patro_ea
Xpass vin vg vout patro_pass
Xdiv vout 0 fbd pg sel en_hv patro_fbdiv
Xpg vin 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

* differential input on fb, no DC
Vi fbc fbd dc 0 ac 0.5

* V1 and vg held by 1 F to ground: open at DC, so the operating point is the free
* one, and about 1.6 mOhm at 100 Hz
Vhold1 xea.v1 hold1 dc 0
Chold1 hold1 0 1
Vholdg vg holdg dc 0
Choldg holdg 0 1

* The operating point has other solutions (output at 0 V or at vin), so it starts
* from a regulating guess.
.nodeset v(vout)=1.2 v(fbd)=0.6 v(fbc)=0.6 v(vg)=2.3

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach load 0.1 1 10
  alterparam iload={$load}m
  reset

  op
  set vodc = $&v(vout)

  ac dec 1 100 1k
  let gm1 = real(i(Vhold1))
  let gm1q = imag(i(Vhold1))
  let gmf = real(i(Vholdg))
  let gmfq = imag(i(Vholdg))
  let vout_dc = $vodc + 0*gm1
  wrdata gmf_{$load}ma.dat gm1 gm1q gmf gmfq vout_dc
end
.endc
.end
