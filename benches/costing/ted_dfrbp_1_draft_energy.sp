ted_dfrbp_1_draft costing draft, pre-layout clock energy with idle data at tt 1.2 V 25 C
*******************************************************************************
* ted_dfrbp_1_draft_energy.sp    Clock energy per cycle of the costing draft
*******************************************************************************

* benches/costing/run.py runs this deck from build/costing/CELL.*/ with CELL in
* the two marked lines, and sg13g2_dfrbp_1_energy.sp alike on the kit flop.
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
* D is 0 for the cycles at 1, 6 and 11 ns and rises at 14.5 ns, so Q rises at
* 16 ns and stays 1 for the cycles at 21 and 26 ns.
vd     D       0 pwl(0 0 14.5n 0 14.531n 1.2)
vreset RESET_B 0 pwl(0 0 0.5n 0 0.531n 1.2)

xdut   D CLK CLKD RESET_B Q Q_N ERR VDD VSS ted_dfrbp_1_draft

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

tran 1p 27n 0 5p

* ----------------------------------------------------------------------------
* Energy drawn from VDD, CLK and CLKD in one full cycle
* ----------------------------------------------------------------------------

* Each window starts 100 ps before a rising CLK edge and lasts one period.
let drawn = -1.2 * i(vdd) - v(CLK) * i(vclk) - v(CLKD) * i(vclkd)
meas tran idle_zero_energy  integ drawn from=5.9n  to=10.9n
meas tran idle_one_energy   integ drawn from=20.9n to=25.9n
meas tran idle_q_high        find  v(Q)  at=25.9n
.endc

.end
