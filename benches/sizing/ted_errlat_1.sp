ted_errlat_1 pre-layout delays and function at 18.6 ps slew, 23.4 fF and 2 fF, tt 1.2 V 25 C
*******************************************************************************
* ted_errlat_1.sp    Pre-layout delays and function of the error latch
*******************************************************************************

* The schematic is the generator's own. benches/sizing/run.py writes it to
* build/sizing/spice/ and runs this deck from build/sizing/ted_errlat_1/.
* The kit is found through PDK_ROOT by its own name, never through PDK.
* Delays are taken between the 50 % points (0.6 V).

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_errlat_1.spice
.temp    25

* Supplies and loads
vdd     VDD     0 1.2
vss     VSS     0 0
cload   q_load  0 23.4f
clight  q_light 0 2f

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* Every edge is a full ramp of 31 ps, 18.6 ps from 20 to 80 %. The sequence
* runs through eight windows, and Q makes exactly one edge in each, rising
* and falling in turn.
*
*   window  from (ns)  inputs                                        Q
*   1        0.0       D rises, GATE high                            rises
*   2        1.0       GATE falls, D falls, rises, falls, GATE rises falls
*   3        2.8       GATE falls, D rises, falls, rises, GATE rises rises
*   4        4.6       GATE falls, RESET_B falls                     falls
*   5        5.6       GATE rises and falls and D toggles under      rises
*                      RESET_B low, RESET_B rises while GATE is low,
*                      D toggles, GATE rises
*   6        8.7       RESET_B falls, GATE high, D high              falls
*   7        9.4       D toggles, RESET_B rises, GATE high           rises
*   8       10.6       D falls, GATE high                            falls
vgate   GATE    0 pwl(0n 1.2
+                     1.2n 1.2   1.231n 0     2.3n 0     2.331n 1.2
+                     3n 1.2     3.031n 0     4.1n 0     4.131n 1.2
+                     4.8n 1.2   4.831n 0
+                     5.8n 0     5.831n 1.2   6.6n 1.2   6.631n 0     8.2n 0     8.231n 1.2)
vd      D       0 pwl(0n 0
+                     0.5n 0     0.531n 1.2
+                     1.5n 1.2   1.531n 0     1.75n 0    1.781n 1.2   2n 1.2     2.031n 0
+                     3.3n 0     3.331n 1.2   3.55n 1.2  3.581n 0     3.8n 0     3.831n 1.2
+                     6.1n 1.2   6.131n 0     6.35n 0    6.381n 1.2
+                     6.9n 1.2   6.931n 0     7.15n 0    7.181n 1.2
+                     7.7n 1.2   7.731n 0     7.95n 0    7.981n 1.2
+                     9.6n 1.2   9.631n 0     9.85n 0    9.881n 1.2
+                     10.8n 1.2  10.831n 0)
vreset  RESET_B 0 pwl(0n 1.2
+                     5.1n 1.2   5.131n 0     7.4n 0     7.431n 1.2
+                     8.9n 1.2   8.931n 0     10.1n 0    10.131n 1.2)

xload   D GATE RESET_B q_load  VDD VSS ted_errlat_1
xlight  D GATE RESET_B q_light VDD VSS ted_errlat_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------

* The runner reads delays only, so the function is checked through them.
* Each measure takes the first Q edge of the expected direction after its
* window opens. An edge that leaks through before the input edge under test
* gives a negative delay, and a missing or inverted edge leaves the measure
* unmet, and either fails the run. Each window is simulated up to 0.6 ns
* after its last input edge, so that an edge of a later window is never
* taken. The largest step is 5 ps. At 2 ps an earlier sizing of the latch
* stopped with a time step too small at a RESET_B rising edge, and the
* present one runs clean at 5 ps with every delay within 0.15 ps of a run at
* 1 ps.
* Variant sizes is at 23.4 fF and load2ff at 2 fF. Variants afterclear and
* gatehigh are function checks at 23.4 fF.

* Window 1, D to Q rising
tran 1p 1.1n 0 5p
meas tran d_q_rise_sizes         trig v(D)       val=0.6 rise=1 td=0.4n
+                                targ v(q_load)  val=0.6 rise=1 td=0n
meas tran d_q_rise_load2ff       trig v(D)       val=0.6 rise=1 td=0.4n
+                                targ v(q_light) val=0.6 rise=1 td=0n
destroy all

* Window 2, Q = 1 holds through GATE falling and D changes, GATE to Q falling
tran 1p 2.9n 0 5p
meas tran gate_q_fall_sizes      trig v(GATE)    val=0.6 rise=1 td=2.2n
+                                targ v(q_load)  val=0.6 fall=1 td=1n
meas tran gate_q_fall_load2ff    trig v(GATE)    val=0.6 rise=1 td=2.2n
+                                targ v(q_light) val=0.6 fall=1 td=1n
destroy all

* Window 3, Q = 0 holds through GATE falling and D changes, GATE to Q rising
tran 1p 4.7n 0 5p
meas tran gate_q_rise_sizes      trig v(GATE)    val=0.6 rise=1 td=4n
+                                targ v(q_load)  val=0.6 rise=1 td=2.8n
meas tran gate_q_rise_load2ff    trig v(GATE)    val=0.6 rise=1 td=4n
+                                targ v(q_light) val=0.6 rise=1 td=2.8n
destroy all

* Window 4, RESET_B to Q falling while GATE is low
tran 1p 5.7n 0 5p
meas tran resetb_q_fall_sizes    trig v(RESET_B) val=0.6 fall=1 td=5n
+                                targ v(q_load)  val=0.6 fall=1 td=4.6n
meas tran resetb_q_fall_load2ff  trig v(RESET_B) val=0.6 fall=1 td=5n
+                                targ v(q_light) val=0.6 fall=1 td=4.6n
destroy all

* Window 5, Q = 0 under RESET_B low and after its release while GATE is low
tran 1p 8.8n 0 5p
meas tran gate_q_rise_afterclear trig v(GATE)    val=0.6 rise=1 td=8.1n
+                                targ v(q_load)  val=0.6 rise=1 td=5.6n
destroy all

* Window 6, RESET_B clears Q while GATE is high and D is high
tran 1p 9.5n 0 5p
meas tran resetb_q_fall_gatehigh trig v(RESET_B) val=0.6 fall=1 td=8.8n
+                                targ v(q_load)  val=0.6 fall=1 td=8.7n
destroy all

* Window 7, Q = 0 under RESET_B low, then follows D once RESET_B rises
tran 1p 10.7n 0 5p
meas tran resetb_q_rise_gatehigh trig v(RESET_B) val=0.6 rise=1 td=10n
+                                targ v(q_load)  val=0.6 rise=1 td=9.4n
destroy all

* Window 8, D to Q falling
tran 1p 11.4n 0 5p
meas tran d_q_fall_sizes         trig v(D)       val=0.6 fall=1 td=10.7n
+                                targ v(q_load)  val=0.6 fall=1 td=10.6n
meas tran d_q_fall_load2ff       trig v(D)       val=0.6 fall=1 td=10.7n
+                                targ v(q_light) val=0.6 fall=1 td=10.6n
.endc

.end
