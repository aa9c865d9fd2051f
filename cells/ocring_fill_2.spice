* -----------------------------------------------------------------------------
* ocring_fill_2.spice  fill cell, ports only
* -----------------------------------------------------------------------------
.subckt ocring_fill_2 VDD VSS
.ends ocring_fill_2
