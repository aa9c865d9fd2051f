ocring fill and tap cells: supply current and rail coupling
* -----------------------------------------------------------------------------
* rails.sp  supply current and rail coupling of the cells with no MOS
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include ../cells/ocring_tap_1.spice
.include ../cells/ocring_fill_1.spice
.include ../cells/ocring_fill_2.spice
.include ../cells/ocring_fill_4.spice

.param vdd = 1.2

* each cell on its own supply, ramped in 1 ns and then held
Vtap_1  vtap_1  0 pwl(0 0 1n {vdd})
Vfill_1 vfill_1 0 pwl(0 0 1n {vdd})
Vfill_2 vfill_2 0 pwl(0 0 1n {vdd})
Vfill_4 vfill_4 0 pwl(0 0 1n {vdd})
Xtap_1  vtap_1  0 ocring_tap_1
Xfill_1 vfill_1 0 ocring_fill_1
Xfill_2 vfill_2 0 ocring_fill_2
Xfill_4 vfill_4 0 ocring_fill_4

.tran 5p 6n 0 5p

* The charge drawn on the ramp, over VDD, is the coupling between the rails;
* the current once the supply is held is what the cell leaks. A source
* that delivers current reads negative.
.meas tran tap_1_charge  integ i(vtap_1)  from=0 to=1.5n
.meas tran fill_1_charge integ i(vfill_1) from=0 to=1.5n
.meas tran fill_2_charge integ i(vfill_2) from=0 to=1.5n
.meas tran fill_4_charge integ i(vfill_4) from=0 to=1.5n
.meas tran tap_1_rail_ff  param='-tap_1_charge / vdd * 1e15'
.meas tran fill_1_rail_ff param='-fill_1_charge / vdd * 1e15'
.meas tran fill_2_rail_ff param='-fill_2_charge / vdd * 1e15'
.meas tran fill_4_rail_ff param='-fill_4_charge / vdd * 1e15'

.meas tran tap_1_current  avg i(vtap_1)  from=4n to=6n
.meas tran fill_1_current avg i(vfill_1) from=4n to=6n
.meas tran fill_2_current avg i(vfill_2) from=4n to=6n
.meas tran fill_4_current avg i(vfill_4) from=4n to=6n
.meas tran tap_1_leak_pa  param='abs(tap_1_current) * 1e12'
.meas tran fill_1_leak_pa param='abs(fill_1_current) * 1e12'
.meas tran fill_2_leak_pa param='abs(fill_2_current) * 1e12'
.meas tran fill_4_leak_pa param='abs(fill_4_current) * 1e12'

.end
