* -----------------------------------------------------------------------------
* fill_device.spice  fill cell with an NMOS decap
* -----------------------------------------------------------------------------
.subckt fill_device VDD VSS
XMC VSS VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends fill_device
