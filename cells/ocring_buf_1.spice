* -----------------------------------------------------------------------------
* ocring_buf_1.spice  buffer, drive 1
* -----------------------------------------------------------------------------
.subckt ocring_buf_1 A X VDD VSS
XMN1 M A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 M A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN2 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ocring_buf_1
