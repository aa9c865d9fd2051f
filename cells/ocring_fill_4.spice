* -----------------------------------------------------------------------------
* ocring_fill_4.spice  fill cell, ports only
* -----------------------------------------------------------------------------
.subckt ocring_fill_4 VDD VSS
.ends ocring_fill_4
