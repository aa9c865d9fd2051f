* -----------------------------------------------------------------------------
* trial_nand2.spice  two-input NAND with a series stack, a generator trial cell
* -----------------------------------------------------------------------------
.subckt trial_nand2 A B Y VDD VSS
XMN1 Y A M VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 M B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trial_nand2
