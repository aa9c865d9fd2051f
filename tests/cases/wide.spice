* -----------------------------------------------------------------------------
* wide.spice  inverter whose NMOS is wider than the island cap
* -----------------------------------------------------------------------------
.subckt wide A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.62u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends wide
