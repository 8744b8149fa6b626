* The cells of bench wakeup
* patro_core, extracted by Magic
.subckt patro_core vin vss vout vref fb vdd_lo en en_hv enb_hv rdy icmp
X0 vss xea_x vg vss sg13_hv_nmos w=5.4u l=0.6u
.ends
* patro_fbdiv
.subckt patro_fbdiv vout vss fb pg sel en_hv
.ends
* patro_pgood
.subckt patro_pgood vin vss vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood
.ends
