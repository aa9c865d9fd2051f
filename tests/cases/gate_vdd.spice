* -----------------------------------------------------------------------------
* gate_vdd.spice  inverter whose NMOS gate is wired to VDD
* -----------------------------------------------------------------------------
.subckt gate_vdd A Y VDD VSS
XMN Y VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gate_vdd
