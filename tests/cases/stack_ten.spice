* -----------------------------------------------------------------------------
* stack_ten.spice  NMOS stack of 10 whose island is too long for one compartment
* -----------------------------------------------------------------------------
.subckt stack_ten A Y VDD VSS
XMN1 S1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 S2 A S1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 S3 A S2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 S4 A S3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 S5 A S4 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 S6 A S5 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 S7 A S6 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 S8 A S7 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN9 S9 A S8 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10 Y A S9 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends stack_ten
