ted_dfrbp_1_draft costing draft, pre-layout detector of a slow master at tt 1.2 V 25 C
*******************************************************************************
* ted_dfrbp_1_draft_detector.sp    Detector of the costing draft against late Q
*******************************************************************************

* benches/costing/run.py runs this deck on the draft with its detector only.
* The kit is found through PDK_ROOT by its own name, never through PDK.

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_dfrbp_1_draft.spice
.temp    25

* Supplies and loads
vdd    VDD  0 1.2
vss    VSS  0 0
cq     Q    0 23.4f
cqn    Q_N  0 2f
cerr   ERR  0 2f

* Clocks as in ted_dfrbp_1_draft.sp
vclk   CLK  0 pulse(0 1.2 1n   31p 31p 2.469n 5n)
vclkd  CLKD 0 pulse(0 1.2 1.3n 31p 31p 2.469n 5n)

* Data
* D changes once before every rising CLK edge, by the time given:
*   1     rises 500 ps early
*   6     falls 200 ps early
*   11    rises 200 ps early
*   16    falls 50 ps early, Q falls late
*   21    rises 100 ps early, Q rises late
*   26    falls 500 ps early
* Every edge is captured. The late ones give Q about 15 % behind the on-time
* clock-to-Q, and the ones 200 ps or more early give Q within 1 %.
vd     D       0 pwl(0 0   0.5n 0    0.531n 1.2   5.8n 1.2   5.831n 0
+                    10.8n 0   10.831n 1.2   15.95n 1.2   15.981n 0
+                    20.9n 0   20.931n 1.2   25.5n 1.2    25.531n 0)
vreset RESET_B 0 pwl(0 0 0.3n 0 0.331n 1.2)

xdut   D CLK CLKD RESET_B Q Q_N ERR VDD VSS ted_dfrbp_1_draft

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 28.6n 0 5p

* ----------------------------------------------------------------------------
* Capture
* ----------------------------------------------------------------------------

* Q is read just before CLK falls, 50 ps ahead of the edge.
meas tran early_500_rise_q_high          find v(Q)   at=3.45n
meas tran early_200_fall_q_low           find v(Q)   at=8.45n
meas tran early_200_rise_q_high          find v(Q)   at=13.45n
meas tran late_50_fall_q_low             find v(Q)   at=18.45n
meas tran late_100_rise_q_high           find v(Q)   at=23.45n
meas tran early_500_fall_q_low           find v(Q)   at=28.45n

meas tran early_500_rise_delay   trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran early_200_fall_delay   trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 fall=1
meas tran early_200_rise_delay   trig v(CLK) val=0.6 rise=3 targ v(Q) val=0.6 rise=2
meas tran late_50_fall_delay     trig v(CLK) val=0.6 rise=4 targ v(Q) val=0.6 fall=2
meas tran late_100_rise_delay    trig v(CLK) val=0.6 rise=5 targ v(Q) val=0.6 rise=3
meas tran early_500_fall_delay   trig v(CLK) val=0.6 rise=6 targ v(Q) val=0.6 fall=3

* ----------------------------------------------------------------------------
* ERR in the high phase
* ----------------------------------------------------------------------------

* The flag must stay low through every cycle of an early edge and be set, with
* ERR high, before CLK falls after a late one. Master and shadow agree in
* every cycle, so ERR follows the flag.
meas tran early_500_rise_flag_low      max  v(xdut.flag) from=1n  to=5.9n
meas tran early_200_fall_flag_low      max  v(xdut.flag) from=6n  to=10.9n
meas tran early_200_rise_flag_low      max  v(xdut.flag) from=11n to=15.9n
meas tran late_50_fall_err_high        find v(ERR)       at=18.45n
meas tran late_100_rise_err_high       find v(ERR)       at=23.45n
meas tran early_500_fall_flag_low      max  v(xdut.flag) from=26n to=28.6n
meas tran early_cycles_err_low         max  v(ERR)       from=0.4n to=15.9n
meas tran last_early_err_low           max  v(ERR)       from=25n  to=28.6n
.endc

.end
