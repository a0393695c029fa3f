ted_dfrbp_1 pre-layout delays and function at 18.6 ps slew and 23.4 fF, tt 1.2 V 25 C
*******************************************************************************
* ted_dfrbp_1.sp    Pre-layout delays and function of the double-sampling flop
*******************************************************************************

* The schematic is the generator's own. benches/sizing/run.py writes it to
* build/sizing/spice/ and runs this deck from build/sizing/ted_dfrbp_1/.
* The kit is found through PDK_ROOT by its own name, never through PDK.
* Delays are taken between the 50 % points (0.6 V).

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_dfrbp_1.spice
.temp    25

* Supplies and loads
vdd     VDD     0 1.2
vss     VSS     0 0
cq      Q       0 23.4f
cqn     Q_N     0 23.4f
cerr    ERR     0 2f

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* Every edge is a full ramp of 31 ps, 18.6 ps from 20 to 80 %. CLK rises at
* 1 ns and every 5 ns after, CLKD follows 300 ps later, and STROBE rises
* 280 ps after CLK, near the on-time clock-to-Q plus 10 %. STROBE falls
* 100 ps before CLK, so that on-time data that moved in the high phase never
* reaches the latch of ERR when the master opens.
vclk    CLK     0 pulse(0 1.2 1n    31p 31p 2.469n 5n)
vclkd   CLKD    0 pulse(0 1.2 1.3n  31p 31p 2.469n 5n)

* In cycle 10 a second source in series keeps STROBE high until 270 ps after
* CLK falls. The master then takes the late value of the shadow while STROBE
* is still high, which is the case the latch of ERR holds against.
vstrobe STROBE  strobe_hold pulse(0 1.2 1.28n 31p 31p 2.089n 5n)
vhold   strobe_hold 0 pwl(0n 0 48.4n 0 48.431n 1.2 48.77n 1.2 48.801n 0)

* ----------------------------------------------------------------------------
* Data and reset
* ----------------------------------------------------------------------------

*   cycle  CLK rises (ns)  inputs                                       Q
*   1       1              D rises 500 ps early                         rises
*   2       6              D falls 500 ps early                         falls
*   3      11              D rises, RESET_B pulse while CLK is low      rises, falls
*   4      16              D high                                       rises
*   5      21              RESET_B pulse while CLK is high, CLKD low    falls
*   6      26              RESET_B pulse while CLKD is high             rises, falls
*   7      31              D high                                       rises
*   8      36              D falls 100 ps late                          holds 1
*   9      41              D low                                        falls
*  10      46              D rises 100 ps late                          holds 0
*  11      51              D high                                       rises
vd      D       0 pwl(0n 0
+                     0.5n 0      0.531n 1.2
+                     5.5n 1.2    5.531n 0
+                     10.5n 0     10.531n 1.2
+                     36.1n 1.2   36.131n 0
+                     46.1n 0     46.131n 1.2)
vreset  RESET_B 0 pwl(0n 0        0.3n 0      0.331n 1.2
+                     14n 1.2     14.031n 0   14.6n 0      14.631n 1.2
+                     21.05n 1.2  21.081n 0   21.6n 0      21.631n 1.2
+                     26.5n 1.2   26.531n 0   27n 0        27.031n 1.2)

xdut    D CLK CLKD RESET_B STROBE Q Q_N ERR VDD VSS ted_dfrbp_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 54n 0 5p

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------

meas tran clk_q_rise_sizes           trig v(CLK)     val=0.6 rise=1 td=0.9n
+                                    targ v(Q)       val=0.6 rise=1 td=0.9n
meas tran clk_qn_fall_sizes          trig v(CLK)     val=0.6 rise=1 td=0.9n
+                                    targ v(Q_N)     val=0.6 fall=1 td=0.9n
meas tran clk_q_fall_sizes           trig v(CLK)     val=0.6 rise=1 td=5.9n
+                                    targ v(Q)       val=0.6 fall=1 td=5.9n
meas tran clk_qn_rise_sizes          trig v(CLK)     val=0.6 rise=1 td=5.9n
+                                    targ v(Q_N)     val=0.6 rise=1 td=5.9n

* ----------------------------------------------------------------------------
* Function
* ----------------------------------------------------------------------------

* Levels are read just before STROBE falls, or late in a RESET_B pulse, and a
* level is low under 0.12 V and high over 1.08 V.

* on-time capture of 1 and 0
meas tran strobe_err_low_capture1    find v(ERR)          at=3.39n
meas tran strobe_err_low_capture0    find v(ERR)          at=8.39n

* RESET_B while CLK is low, then capture of 1
meas tran resetb_q_fall_clklow       trig v(RESET_B) val=0.6 fall=1 td=13.9n
+                                    targ v(Q)       val=0.6 fall=1 td=13.9n
meas tran resetb_master_low_clklow   find v(xdut.master)  at=14.4n
meas tran resetb_shadow_low_clklow   find v(xdut.shadow)  at=14.4n
meas tran clk_q_rise_afterclklow     trig v(CLK)     val=0.6 rise=1 td=15.9n
+                                    targ v(Q)       val=0.6 rise=1 td=15.9n
meas tran strobe_err_low_afterclklow find v(ERR)          at=18.39n

* RESET_B while CLK is high and CLKD low, released with both high
meas tran resetb_q_fall_clkhigh      trig v(RESET_B) val=0.6 fall=1 td=20.9n
+                                    targ v(Q)       val=0.6 fall=1 td=20.9n
meas tran resetb_master_low_clkhigh  find v(xdut.master)  at=21.28n
meas tran resetb_shadow_low_clkhigh  find v(xdut.shadow)  at=21.28n
meas tran strobe_q_low_afterclkhigh  find v(Q)            at=23.39n
meas tran strobe_err_low_afterclkhigh find v(ERR)         at=23.39n
meas tran clk_q_rise_afterclkhigh    trig v(CLK)     val=0.6 rise=1 td=25.9n
+                                    targ v(Q)       val=0.6 rise=1 td=25.9n

* RESET_B while CLKD is high
meas tran resetb_q_fall_clkdhigh     trig v(RESET_B) val=0.6 fall=1 td=26.4n
+                                    targ v(Q)       val=0.6 fall=1 td=26.4n
meas tran resetb_master_low_clkdhigh find v(xdut.master)  at=26.9n
meas tran resetb_shadow_low_clkdhigh find v(xdut.shadow)  at=26.9n
meas tran strobe_err_low_afterclkdhigh find v(ERR)        at=28.39n
meas tran clk_q_rise_afterclkdhigh   trig v(CLK)     val=0.6 rise=1 td=30.9n
+                                    targ v(Q)       val=0.6 rise=1 td=30.9n
meas tran strobe_err_low_ontime      find v(ERR)          at=33.39n

* late falling D
meas tran clk_err_rise_late          trig v(CLK)     val=0.6 rise=1 td=35.9n
+                                    targ v(ERR)     val=0.6 rise=1 td=35.9n
meas tran strobe_q_high_late         find v(Q)            at=38.39n
meas tran strobe_err_high_late       find v(ERR)          at=38.39n
meas tran clk_q_fall_afterlate       trig v(CLK)     val=0.6 rise=1 td=40.9n
+                                    targ v(Q)       val=0.6 fall=1 td=40.9n
meas tran strobe_err_low_afterlate   find v(ERR)          at=43.39n

* late rising D, with STROBE held high after the master has taken it
meas tran strobe_err_high_held       find v(ERR)          at=48.76n
meas tran strobe_master_high_held    find v(xdut.master)  at=48.76n
meas tran strobe_shadow_high_held    find v(xdut.shadow)  at=48.76n
meas tran strobe_err_low_releasedhold find v(ERR)         at=49n
meas tran clk_q_rise_afterheld       trig v(CLK)     val=0.6 rise=1 td=50.9n
+                                    targ v(Q)       val=0.6 rise=1 td=50.9n
meas tran strobe_err_low_afterheld   find v(ERR)          at=53.39n
.endc

.end
