* patro: regulator top level, core with divider and power-good comparator

.subckt patro vin vss vout vref en vdd_lo pgood
xcore vin vss vout vref fb vdd_lo en en_hv enb_hv rdy icmp patro_core
xdiv vout vss fb pg sel en_hv patro_fbdiv
xpg vin vss vdd_lo en pg vref icmp en_hv enb_hv rdy sel pgood patro_pgood
.ends patro
