* -----------------------------------------------------------------------------
* ocring_tiehi.spice  constant 1 from a PMOS drain
* -----------------------------------------------------------------------------
* XMND holds its own gate and drain near VSS, which turns XMP on, so no
* gate is wired to a rail or to the output.
.subckt ocring_tiehi L_HI VDD VSS
XMND N N VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP L_HI N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ocring_tiehi
