PATRO supply rejection at 100 kHz, 10 mA
.include $ROOT/spice/patro.spice

Vsup sup 0 dc {vdd} ac 1
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 {vdd_lo}
Ren enp en 1k

Bload vout 0 I = 10m*tanh(max(v(vout), 0)/0.1)
XCL vout 0 cap_cmim w=365e-6 l=365e-6 m=1

X1 vin 0 vout vref en vdd_lo pgood patro

.control
op
let vout_op = v(vout)
echo "operating point: vout $&vout_op V"

* A dead or latched output rejects the supply well, so only a regulating one counts.
if vout_op > 1.1 and vout_op < 1.3
  ac dec 20 1k 10meg
  let rejection = -db(v(vout)/v(sup))
  meas ac psrr_db find rejection at=100k

  * rejection curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata psrr.dat rejection
else
  echo "psrr: vout is not regulating at the operating point"
end
.endc
.end
