* -----------------------------------------------------------------------------
* ocring_dfq_1.spice  master-slave flip-flop, Q on the rising edge of CLK
* -----------------------------------------------------------------------------
.subckt ocring_dfq_1 CLK D Q VDD VSS

* clock inverter
XMNC CN CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMPC CN CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1

* I1 input inverter
XMN1 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* TM1 master input gate, on while CLK = 0
XMNTM1 XM CN DB VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMPTM1 XM CLK DB VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* IM2 master loop inverter
XMNM2 M XM VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XMPM2 M XM VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1

* IM3 master feedback inverter
XMNM3 FM M VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XMPM3 FM M VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1 m=1

* TM2 master feedback gate, on while CLK = 1
XMNTM2 XM CLK FM VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMPTM2 XM CN FM VDD sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1

* TS1 slave input gate, on while CLK = 1
XMNTS1 XS CLK M VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMPTS1 XS CN M VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* IS2 slave loop inverter
XMNS2 QB XS VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMPS2 QB XS VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1

* IS3 output inverter, closing the slave loop through TS2
XMNS3 Q QB VSS VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMPS3 Q QB VDD VDD sg13_lv_pmos w=1.61u l=0.13u ng=1 m=1

* TS2 slave feedback gate, on while CLK = 0
XMNTS2 XS CN Q VSS sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1
XMPTS2 XS CLK Q VDD sg13_lv_pmos w=1.61u l=0.13u ng=1 m=1

.ends ocring_dfq_1
