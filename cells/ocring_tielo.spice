* -----------------------------------------------------------------------------
* ocring_tielo.spice  constant 0 from an NMOS drain
* -----------------------------------------------------------------------------
* XMPD holds its own gate and drain near VDD, which turns XMN on, so no
* gate is wired to a rail or to the output.
.subckt ocring_tielo L_LO VDD VSS
XMPD P P VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN L_LO P VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ocring_tielo
