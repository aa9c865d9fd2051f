* -----------------------------------------------------------------------------
* ocring_fill_1.spice  fill cell, ports only
* -----------------------------------------------------------------------------
.subckt ocring_fill_1 VDD VSS
.ends ocring_fill_1
