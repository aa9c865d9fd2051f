* -----------------------------------------------------------------------------
* trial_buffer.spice  two inverters, a generator trial cell
* -----------------------------------------------------------------------------
.subckt trial_buffer A X VDD VSS
XMN1 M A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 M A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trial_buffer
