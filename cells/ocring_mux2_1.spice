* -----------------------------------------------------------------------------
* ocring_mux2_1.spice  2:1 multiplexer, drive 1
* -----------------------------------------------------------------------------
* Each data input drives an inverter, a transmission gate passes the selected
* one to YB, and the output inverter restores it. No device is stacked, so
* nothing is folded across a stack node.
.subckt ocring_mux2_1 A0 A1 S X VDD VSS
XMNS SB S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMPS SB S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN0 B0 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 B0 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 B1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 B1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNT0 YB SB B0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPT0 YB S B0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNT1 YB S B1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPT1 YB SB B1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNX X YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPX X YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ocring_mux2_1
