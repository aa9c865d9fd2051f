* -----------------------------------------------------------------------------
* trial_fold.spice  inverter whose NMOS is folded into two fingers
* -----------------------------------------------------------------------------
.subckt trial_fold A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trial_fold
