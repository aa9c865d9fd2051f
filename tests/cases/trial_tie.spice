* -----------------------------------------------------------------------------
* trial_tie.spice  tie-high trial cell with a diode-connected NMOS
* -----------------------------------------------------------------------------
.subckt trial_tie Y VDD VSS
XMND N N VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP Y N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trial_tie
