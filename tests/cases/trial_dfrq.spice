* -----------------------------------------------------------------------------
* trial_dfrq.spice  flip-flop with active-low reset, four-track trial
* -----------------------------------------------------------------------------
.subckt trial_dfrq CLK D RESET_B Q VDD VSS

* clock inverter
XMNC CN CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u
XMPC CN CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u

* I1 input inverter
XMN1 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* TM1 master input gate, on while CLK = 0
XMNTM1 XM CN DB VSS sg13_lv_nmos w=0.69u l=0.13u
XMPTM1 XM CLK DB VDD sg13_lv_pmos w=1.12u l=0.13u

* IM2 master loop inverter
XMNM2 M XM VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XMPM2 M XM VDD VDD sg13_lv_pmos w=1.13u l=0.13u

* master feedback NAND, reset device at the rail end of the stack
XMNM3 FM M NM VSS sg13_lv_nmos w=1.19u l=0.13u
XMNM3R NM RESET_B VSS VSS sg13_lv_nmos w=1.19u l=0.13u
XMPM3 FM M VDD VDD sg13_lv_pmos w=1.40u l=0.13u
XMPM3R FM RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* TM2 master feedback gate, on while CLK = 1
XMNTM2 XM CLK FM VSS sg13_lv_nmos w=1.19u l=0.13u
XMPTM2 XM CN FM VDD sg13_lv_pmos w=1.45u l=0.13u

* TS1 slave input gate, on while CLK = 1
XMNTS1 XS CLK M VSS sg13_lv_nmos w=0.69u l=0.13u
XMPTS1 XS CN M VDD sg13_lv_pmos w=1.12u l=0.13u

* slave loop NAND, reset device at the rail end of the stack
XMNS2 QB XS NS VSS sg13_lv_nmos w=1.19u l=0.13u
XMNS2R NS RESET_B VSS VSS sg13_lv_nmos w=1.19u l=0.13u
XMPS2 QB XS VDD VDD sg13_lv_pmos w=1.13u l=0.13u
XMPS2R QB RESET_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* IS3 output inverter, closing the slave loop through TS2
XMNS3 Q QB VSS VSS sg13_lv_nmos w=1.19u l=0.13u
XMPS3 Q QB VDD VDD sg13_lv_pmos w=1.61u l=0.13u

* TS2 slave feedback gate, on while CLK = 0
XMNTS2 XS CN Q VSS sg13_lv_nmos w=1.19u l=0.13u
XMPTS2 XS CLK Q VDD sg13_lv_pmos w=1.61u l=0.13u

.ends trial_dfrq
