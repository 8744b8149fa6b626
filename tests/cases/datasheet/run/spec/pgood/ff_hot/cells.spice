* The cells of bench pgood
* patro_bias
.subckt patro_bias vin vss vdd_lo en en_hv enb_hv rdy pbias icmp
.ends
* patro_fbdiv
.subckt patro_fbdiv vout vss fb pg sel en_hv
.ends
* patro_pgood
.subckt patro_pgood vin vss vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood
.ends
