PATRO model block run: feedback divider ratio, resistance and speed-up capacitance
.include patro_header.spice
.include patro_cells.spice

Ven en_hv 0 {vdd}
Vout vout 0 dc 1.2 ac 1
* sel low: the rising tap, as before power-good
Vsel sel 0 0
Xdiv vout 0 fb pg sel en_hv patro_fbdiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1k 1g
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let iout_re = -real(i(Vout))
let iout_im = -imag(i(Vout))
wrdata divider.dat fb_re fb_im iout_re iout_im
.endc
.end
