PATRO loop-open DC sweep of fb, up and down, 10 mA at the pass device
* vout is held at 1.2 V so the pass and sense devices follow vg. One operating
* point of vg means both sweeps switch at the same fb.

Vsup sup 0 {vdd}
Rsup sup vin 1
Vlo vdd_lo 0 {vdd_lo}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 {vdd_lo}
Ren enp en 1k

Vout vout 0 1.2
* One sweep of sw from 0 to 2 takes fb from 0.63 V down to 0.57 V and back, so each
* point starts from the last one and a second operating point would show. It starts
* with the pass device off, where the first operating point converges. That point
* can still leave the bias in its zero-current state, so the crossings are taken
* after sw = 0.25, once the sweep has carried it out of there.
Vsw sw 0 0
Bfb fb 0 V = 0.57 + 0.06*abs(v(sw) - 1)

Xcore vin 0 vout vref fb vdd_lo en en_hv enb_hv rdy icmp patro_core
Xdiv vout 0 fbd pg sel en_hv patro_fbdiv
Xpg vin 0 vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood

.control
dc Vsw 0 2 0.001
meas dc vg_high max v(xcore.vg) from=0.25 to=2
meas dc vg_low min v(xcore.vg) from=0.25 to=2
let middle = (vg_high + vg_low)/2
meas dc sw_down when v(xcore.vg)=$&middle fall=1 from=0.25 to=1
meas dc sw_up when v(xcore.vg)=$&middle rise=1 from=1 to=2
let fb_up = 0.57 + 0.06*abs(sw_up - 1)
let fb_down = 0.57 + 0.06*abs(sw_down - 1)
let hyst_mv = abs(fb_up - fb_down)*1000
echo "fb_up_v = $&fb_up"
echo "fb_down_v = $&fb_down"
echo "hyst_mv = $&hyst_mv"
.endc
.end
