* -----------------------------------------------------------------------------
* gate_vss.spice  inverter whose PMOS gate is wired to VSS
* -----------------------------------------------------------------------------
.subckt gate_vss A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gate_vss
