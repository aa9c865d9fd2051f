* -----------------------------------------------------------------------------
* ocring_nand2_1.spice  two-input NAND, drive 1
* -----------------------------------------------------------------------------
* The stack devices stay under the NMOS cap, so neither is folded and the
* stack node stays an uncontacted diffusion.
.subckt ocring_nand2_1 A B Y VDD VSS
XMNA Y A NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB NS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ocring_nand2_1
