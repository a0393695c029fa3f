ted_dfrbp_1_draft costing draft, pre-layout function and clock-to-Q at tt 1.2 V 25 C
*******************************************************************************
* ted_dfrbp_1_draft.sp    Pre-layout function of the costing draft
*******************************************************************************

* benches/costing/run.py writes the schematic to build/costing/spice/ and runs
* this deck from build/costing/CELL/, with CELL in the two marked lines.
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

* Clocks
* Period 5 ns at 50 % duty with CLK rising at 1 ns, and CLKD 300 ps behind.
* Every edge is a full ramp of 31 ps, 18.6 ps from 20 to 80 %.
vclk   CLK  0 pulse(0 1.2 1n   31p 31p 2.469n 5n)
vclkd  CLKD 0 pulse(0 1.2 1.3n 31p 31p 2.469n 5n)

* Data and reset
* Cycle by cycle, CLK rising at 1 + 5k ns:
*   1     reset held, D = 1
*   6     reset released at 4.5 ns, Q rises
*   11    D fell at 9.5 ns, Q falls
*   16    D rises 150 ps late, Q stays 0 and ERR rises
*   21    Q rises, D fell at 24.5 ns
*   26    Q falls, D rose at 29.5 ns
*   31    Q rises, reset at 32 ns with CLK and CLKD high, released at 39.5 ns
*   41    Q rises
*   46    D falls 150 ps late, Q stays 1 and ERR rises
*   51    Q falls
vd     D       0 pwl(0 1.2   9.5n 1.2   9.531n 0    16.15n 0    16.181n 1.2
+                    24.5n 1.2  24.531n 0  29.5n 0   29.531n 1.2
+                    46.15n 1.2 46.181n 0)
vreset RESET_B 0 pwl(0 0     4.5n 0     4.531n 1.2  32n 1.2  32.031n 0
+                    39.5n 0   39.531n 1.2)

xdut   D CLK CLKD RESET_B Q Q_N ERR VDD VSS ted_dfrbp_1_draft

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 54n 0 5p

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* Names ending in _low must read below 10 % of VDD and those ending in
* _high above 90 %. Nodes are read at the end of each CLK and CLKD phase.
meas tran reset_q_low                  find v(Q)           at=2.4n
meas tran reset_master_low             find v(xdut.master) at=2.4n
meas tran reset_shadow_held_low        find v(xdut.shadow) at=2.4n
meas tran reset_shadow_open_low        find v(xdut.shadow) at=4.2n
meas tran reset_err_low                max  v(ERR)         from=0.2n to=4.5n
meas tran before_reset_q_high          find v(Q)           at=31.9n
meas tran before_reset_shadow_high     find v(xdut.shadow) at=31.9n
meas tran midcycle_reset_q_low         find v(Q)           at=33n
meas tran midcycle_reset_shadow_low    find v(xdut.shadow) at=33n
meas tran midcycle_reset_master_low    find v(xdut.master) at=33n
meas tran reset_held_shadow_low        find v(xdut.shadow) at=37.9n
meas tran reset_held_q_low             find v(Q)           at=37.9n
meas tran reset_open_shadow_low        find v(xdut.shadow) at=39.4n
meas tran reset_open_master_low        find v(xdut.master) at=39.4n
meas tran reset_open_q_low             find v(Q)           at=39.4n

* ----------------------------------------------------------------------------
* Q follows D at rising CLK
* ----------------------------------------------------------------------------

meas tran first_q_high                 find v(Q)           at=8.4n
meas tran first_q_n_low                find v(Q_N)         at=8.4n
meas tran second_q_low                 find v(Q)           at=13.4n
meas tran second_q_n_high              find v(Q_N)         at=13.4n
meas tran late_rise_q_low              find v(Q)           at=18.4n
meas tran after_late_rise_q_high       find v(Q)           at=23.4n
meas tran on_time_fall_q_low           find v(Q)           at=28.4n
meas tran after_reset_q_high           find v(Q)           at=43.4n
meas tran late_fall_q_high             find v(Q)           at=48.4n
meas tran after_late_fall_q_low        find v(Q)           at=53.4n

* ----------------------------------------------------------------------------
* ERR
* ----------------------------------------------------------------------------

* On-time data at every instant, from the reset release to the late edge and
* from the cycle after it to the next late edge, reset included
meas tran on_time_first_err_low        max  v(ERR)         from=4.6n  to=16.1n
meas tran on_time_second_err_low       max  v(ERR)         from=19.5n to=46.1n
meas tran late_rise_err_high           find v(ERR)         at=18.4n
meas tran late_fall_err_high           find v(ERR)         at=48.4n

* ----------------------------------------------------------------------------
* Clock-to-Q at 18.6 ps slew and 23.4 fF
* ----------------------------------------------------------------------------

meas tran clk_q_rise_delay  trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 rise=1
meas tran clk_q_fall_delay  trig v(CLK) val=0.6 rise=3 targ v(Q) val=0.6 fall=1
meas tran late_rise_d_err_delay trig v(D) val=0.6 rise=1 targ v(ERR) val=0.6 rise=1 td=16n
.endc

.end
