* patro_core: bias, error amplifier and pass device (the drawn core)

.subckt patro_core vin vss vout vref fb vdd_lo en en_hv enb_hv rdy icmp
xbias vin vss vdd_lo en en_hv enb_hv rdy pbias icmp patro_bias
xea vin vss vref fb vg vout pbias en_hv enb_hv rdy patro_ea
xpass vin vg vout patro_pass
.ends patro_core
