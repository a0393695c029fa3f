{cell} P/N study, clock-to-Q and idle clock energy at {corner}
*******************************************************************************
* pn.sp    Clock-to-Q and clock energy of one flop and corner
*******************************************************************************

* benches/pn/run.py fills the fields in braces for every ratio and corner, and
* for the kit flop, and runs the deck from its own folder.

{models}
.include {netlist}
.options method=gear reltol=1e-4 trtol=1

* Supplies and loads
vdd     VDD    0 {vdd}
vss     VSS    0 0
cq      Q      0 23.4f
cqn     Q_N    0 2f
{loads}

* Clocks
* Period 5 ns at 50 % duty with CLK rising at 1 ns, CLKD 300 ps and STROBE
* 400 ps behind it. Every edge is a full ramp of {ramp_ps} ps, 18.6 ps from 20 to 80 %.
vclk    CLK    0 pulse(0 {vdd} 1n   {ramp} {ramp} {width} 5n)
vclkd   CLKD   0 pulse(0 {vdd} 1.3n {ramp} {ramp} {width} 5n)
vstrobe STROBE 0 pulse(0 {vdd} 1.4n {ramp} {ramp} {width} 5n)

* Data and reset
* Cycle by cycle, CLK rising at 1 + 5k ns:
*   1       reset released at 0.5 ns, D = 0
*   6, 11   idle at D = 0, energy window 5.9 to 10.9 ns
*   16      D rose at 14.5 ns, Q rises
*   21, 26  idle at D = 1, energy window 20.9 to 25.9 ns
*   31      D fell at 29.5 ns, Q falls
vd      D       0 pwl(0 0 14.5n 0 {d_rise} {vdd} 29.5n {vdd} {d_fall} 0)
vreset  RESET_B 0 pwl(0 0 0.5n 0 {reset_end} {vdd})

{instance}

.control
{osdi}
set num_threads=1
option numdgt=9

tran 1p 34n 0 5p

* ----------------------------------------------------------------------------
* Clock-to-Q at 18.6 ps slew and 23.4 fF
* ----------------------------------------------------------------------------

meas tran clk_q_rise_delay trig v(CLK) val={half} rise=4 targ v(Q) val={half} rise=1
meas tran clk_q_fall_delay trig v(CLK) val={half} rise=7 targ v(Q) val={half} fall=1

* ----------------------------------------------------------------------------
* Energy drawn from VDD and CLK in one full cycle of idle data
* ----------------------------------------------------------------------------

* Each window starts 100 ps before a rising CLK edge and lasts one period.
let vdd_power = -{vdd} * i(vdd)
let clk_power = -v(CLK) * i(vclk)
meas tran zero_vdd_energy  integ vdd_power from=5.9n  to=10.9n
meas tran zero_clk_energy  integ clk_power from=5.9n  to=10.9n
meas tran one_vdd_energy   integ vdd_power from=20.9n to=25.9n
meas tran one_clk_energy   integ clk_power from=20.9n to=25.9n

* ----------------------------------------------------------------------------
* Function
* ----------------------------------------------------------------------------

meas tran zero_q_low       find v(Q) at=10.9n
meas tran one_q_high       find v(Q) at=25.9n
meas tran last_q_low       find v(Q) at=33.9n
{checks}
.endc

.end
