* -----------------------------------------------------------------------------
* trial_refused_order.spice  NAND2 and NOR2 on shared inputs
* -----------------------------------------------------------------------------
* Found by a search over small random gate networks with seed 7 (candidate 3).
* At 10 sites the first held order is INFEASIBLE and the second one places.
.subckt trial_refused_order A B Y0 Y1 VDD VSS

* NAND, Y0 = !(A & B)
XMNA0 S0 B VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMNB0 Y0 A S0 VSS sg13_lv_nmos w=0.9u l=0.13u
XMPA0 Y0 B VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMPB0 Y0 A VDD VDD sg13_lv_pmos w=1.4u l=0.13u

* NOR, Y1 = !(A | B)
XMNA1 Y1 A VSS VSS sg13_lv_nmos w=1.1u l=0.13u
XMNB1 Y1 B VSS VSS sg13_lv_nmos w=1.1u l=0.13u
XMPA1 S1 A VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMPB1 Y1 B S1 VDD sg13_lv_pmos w=1.4u l=0.13u

.ends trial_refused_order
