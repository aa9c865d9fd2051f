* -----------------------------------------------------------------------------
* ocring_dlhq_1.spice  transmission-gate D latch, transparent while GATE = 1
* -----------------------------------------------------------------------------
.subckt ocring_dlhq_1 D GATE Q VDD VSS

* clock inverter
XMNC GN GATE VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
XMPC GN GATE VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1

* I1 input inverter
XMN1 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* T1 on while GATE = 1
XMNT1 X GATE DB VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMPT1 X GN DB VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* I2 loop inverter driving Q
XMN2 Q X VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMP2 Q X VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1

* I3 feedback inverter, its PMOS holds X at 1 through T2
XMN3 F Q VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XMP3 F Q VDD VDD sg13_lv_pmos w=1.61u l=0.13u ng=1 m=1

* T2 on while GATE = 0
XMNT2 X GN F VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMPT2 X GATE F VDD sg13_lv_pmos w=1.61u l=0.13u ng=1 m=1

.ends ocring_dlhq_1
