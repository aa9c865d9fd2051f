* -----------------------------------------------------------------------------
* ocring_inv_4.spice  inverter, drive 4
* -----------------------------------------------------------------------------
* Each device is four times ocring_inv_1's and above its row's cap, so the
* generator folds it into three fingers of one island.
.subckt ocring_inv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1 m=1
.ends ocring_inv_4
