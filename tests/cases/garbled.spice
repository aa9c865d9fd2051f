* -----------------------------------------------------------------------------
* garbled.spice  inverter with a garbled width, for the reader test
* -----------------------------------------------------------------------------
.subckt garbled A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.1x2u l=0.13u
.ends garbled
