* -----------------------------------------------------------------------------
* lostnode.spice  inverter pair whose recipe names a node it lacks
* -----------------------------------------------------------------------------
.subckt lostnode A Y VDD VSS
XMN1 M A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 M A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 Y M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 Y M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends lostnode
