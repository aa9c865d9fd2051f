ocring_dfrq_1 falling-edge race
* -----------------------------------------------------------------------------
* race_falling_edge_dfrq.sp  Q held through a slow falling clock edge
* -----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include ../cells/ocring_dfrq_1.spice

.param vdd   = 1.2
.param cload = 0

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock
* CLK falls at 1 ns with 0.50 ns from 20 % to 80 %. The ramp is straight, so
* it runs rail to rail in 0.50/0.6 ns.
Vclk clk 0 pwl(0 {vdd} 1n {vdd} {1n + 0.5n/0.6} 0)

* RESET_B is tied high: the reset devices conduct and the NAND gates act as
* inverters, as in ocring_dfq_1.

* Q held at 1, D already 0
Xhigh clk vss vdd qhigh vdd vss ocring_dfrq_1
Chigh qhigh 0 {cload}
.ic v(xhigh.xm)=0     v(xhigh.m)={vdd} v(xhigh.fm)=0    v(xhigh.nm)=0
.ic v(xhigh.xs)={vdd} v(xhigh.qb)=0    v(xhigh.ns)=0    v(qhigh)={vdd}

* Q held at 0, D already 1
Xlow clk vdd vdd qlow vdd vss ocring_dfrq_1
Clow qlow 0 {cload}
.ic v(xlow.xm)={vdd} v(xlow.m)=0    v(xlow.fm)={vdd}
.ic v(xlow.xs)=0     v(xlow.qb)={vdd} v(qlow)=0

.tran 1p 10n 0 5p

* least distance of Q from the wrong rail, as a fraction of VDD
.meas tran hold_high min par('v(qhigh)/vdd')     from=1n to=10n
.meas tran hold_low  min par('1 - v(qlow)/vdd')  from=1n to=10n

.end
