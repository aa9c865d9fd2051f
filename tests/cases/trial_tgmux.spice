* -----------------------------------------------------------------------------
* trial_tgmux.spice  2:1 transmission-gate mux, a generator trial cell
* -----------------------------------------------------------------------------
.subckt trial_tgmux A0 A1 S Y VDD VSS
XMNC SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPC SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN0 Y SN A0 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y S A0 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y SN A1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends trial_tgmux
