PATRO gm1 and gmf of the error amplifier at its closed-loop operating point
* The regulator is closed through the divider for the operating point, as in loopgain.
* V1 and vg are then held by sources at exactly their own operating point, so nothing
* downstream moves in AC and each source's current at 100 Hz is the current that the
* amplifier pushes into that node. gm1 is the current into V1, gmf the
* current into vg from the replica branches, both for 1 V of differential input
* (fb up 0.5 V, vref down 0.5 V).
.include $ROOT/spice/patro_core.spice

.param iload=1m

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 dc 0.6 ac 0.5 180
Rref ref vref 5k
Ven enp 0 {vdd_lo}
Ren enp en 1k

Bload vout 0 I = {iload}*tanh(max(v(vout), 0)/0.1)

Xcore vin 0 vout vref fbc vdd_lo en en_hv enb_hv rdy icmp patro_core
Xdiv vout 0 fbd pg sel en_hv patro_fbdiv
Xpg vin 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

* differential input on fb, no DC
Vi fbc fbd dc 0 ac 0.5

* V1 and vg holds, open until the closed-loop operating point is known
Rhold1 xcore.xea.v1 hold1 1e15
Vhold1 hold1 0 dc 0
Rholdg xcore.vg holdg 1e15
Vholdg holdg 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach load 0.1 1 10
  alterparam iload={$load}m
  reset

  * free operating point, then the holds closed at exactly its V1 and vg
  op
  let v1dc = v(xcore.xea.v1)
  let vgdc = v(xcore.vg)
  alter Vhold1 dc = $&v1dc
  alter Vholdg dc = $&vgdc
  alter Rhold1 = 1m
  alter Rholdg = 1m
  op
  set vodc = $&v(vout)
  set i1dc = $&i(Vhold1)
  set igdc = $&i(Vholdg)

  ac dec 1 100 1k
  let gm1 = real(i(Vhold1))
  let gm1q = imag(i(Vhold1))
  let gmf = real(i(Vholdg))
  let gmfq = imag(i(Vholdg))
  let vout_dc = $vodc + 0*gm1
  let hold1_dc = $i1dc + 0*gm1
  let holdg_dc = $igdc + 0*gm1
  wrdata gmf_{$load}ma.dat gm1 gm1q gmf gmfq vout_dc hold1_dc holdg_dc
end
.endc
.end
