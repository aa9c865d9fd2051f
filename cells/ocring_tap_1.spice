* -----------------------------------------------------------------------------
* ocring_tap_1.spice  tap cell, ports only
* -----------------------------------------------------------------------------
.subckt ocring_tap_1 VDD VSS
.ends ocring_tap_1
