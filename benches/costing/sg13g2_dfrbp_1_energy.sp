sg13g2_dfrbp_1 kit flop, pre-layout clock energy with idle data at tt 1.2 V 25 C
*******************************************************************************
* sg13g2_dfrbp_1_energy.sp    Clock energy per cycle of the kit flop
*******************************************************************************

* The conditions are those of ted_dfrbp_1_draft_energy.sp without CLKD. The kit's
* schematic is copied by benches/costing/run.py with its devices as X calls.
* The kit is found through PDK_ROOT by its own name, never through PDK.

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/sg13g2_dfrbp_1.spice
.temp    25

* Supplies and loads
vdd    VDD  0 1.2
vss    VSS  0 0
cq     Q    0 23.4f
cqn    Q_N  0 2f

* Clock, data and reset
vclk   CLK  0 pulse(0 1.2 1n 31p 31p 2.469n 5n)
vd     D       0 pwl(0 0 14.5n 0 14.531n 1.2)
vreset RESET_B 0 pwl(0 0 0.5n 0 0.531n 1.2)

xkit   Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 27n 0 5p

* ----------------------------------------------------------------------------
* Energy drawn from VDD and CLK in one full cycle
* ----------------------------------------------------------------------------

let drawn = -1.2 * i(vdd) - v(CLK) * i(vclk)
meas tran idle_zero_energy  integ drawn from=5.9n  to=10.9n
meas tran idle_one_energy   integ drawn from=20.9n to=25.9n
meas tran kit_q_high        find  v(Q)  at=25.9n
.endc

.end
