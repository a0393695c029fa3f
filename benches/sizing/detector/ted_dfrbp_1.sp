ted_dfrbp_1 pre-layout detector of a late Q, one D edge, tt 1.2 V 25 C
*******************************************************************************
* ted_dfrbp_1.sp    One D edge near setup against the detector of ERR
*******************************************************************************

* benches/sizing/detector.py sets the two parameters below for every run and
* runs this deck from build/sizing/detector_N/. The kit is found through
* PDK_ROOT by its own name, never through PDK.

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_dfrbp_1.spice
.temp    25

* D 50 % point ahead of the CLK 50 % point, and STROBE 50 % point after it.
* The late edge of the bisection leaves Q high from the edge at 1 ns on, and
* slave_b falls from its reset value at that edge.
.param   arrival = 500p
.param   strobe  = 280p

* Supplies and loads
vdd     VDD     0 1.2
vss     VSS     0 0
cq      Q       0 23.4f
cqn     Q_N     0 23.4f
cerr    ERR     0 2f

* Clocks, data and reset
* Ramps of 31 ps, 18.6 ps from 20 to 80 %, and the clocks of ted_dfrbp_1.sp.
* D rises once and stays high, so the CLK edge at 6 ns captures it even when
* the one at 1 ns misses it, and the Q delay is always met.
vclk    CLK     0 pulse(0 1.2 1n    31p 31p 2.469n 5n)
vclkd   CLKD    0 pulse(0 1.2 1.3n  31p 31p 2.469n 5n)
vstrobe STROBE  0 pwl(0n 0  {1n + strobe} 0  {1.031n + strobe} 1.2  3.4n 1.2  3.431n 0)
vd      D       0 pwl(0n 0  {1n - arrival} 0  {1.031n - arrival} 1.2)
vreset  RESET_B 0 pwl(0n 0  0.3n 0  0.331n 1.2)

xdut    D CLK CLKD RESET_B STROBE Q Q_N ERR VDD VSS ted_dfrbp_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 6.6n 0 5p

meas tran clk_q_rise_edge      trig v(CLK)         val=0.6 rise=1 td=0.9n
+                              targ v(Q)           val=0.6 rise=1 td=0.9n
meas tran clk_slaveb_fall_edge trig v(CLK)         val=0.6 rise=1 td=0.9n
+                              targ v(xdut.slave_b) val=0.6 fall=1 td=0.9n
meas tran strobe_err_high_edge find v(ERR)         at=3.39n
meas tran clk_same_low_edge    min  v(xdut.same)   from=1n to=3.39n
meas tran strobe_master_high_edge find v(xdut.master) at=3.39n
.endc

.end
