{cell} P/N study, clock energy read from a supply capacitor at {corner}
*******************************************************************************
* pn_capacitor_supply.sp    Second reading of the P/N bench's VDD energy
*******************************************************************************

* The deck of benches/pn/pn.sp with VDD held by a 5 pF capacitor and no
* source. The energy drawn in a window is C (V1^2 - V2^2) / 2, read from the
* capacitor's voltage at the window's ends, and does not use i(vdd).

{models}
.include {netlist}
.options method=gear reltol=1e-5 trtol=1

* Supplies and loads
cvdd    VDD    0 5p
.ic     v(VDD)={vdd}
vss     VSS    0 0
cq      Q      0 23.4f
cqn     Q_N    0 2f
{loads}

* Clocks of benches/pn/pn.sp, full ramps of {ramp_ps} ps and 50 % at {half} V
vclk    CLK    0 pulse(0 {vdd} 1n   {ramp} {ramp} {width} 5n)
vclkd   CLKD   0 pulse(0 {vdd} 1.3n {ramp} {ramp} {width} 5n)
vstrobe STROBE 0 pulse(0 {vdd} 1.4n {ramp} {ramp} {width} 5n)

* Data and reset
vd      D       0 pwl(0 0 14.5n 0 {d_rise} {vdd} 29.5n {vdd} {d_fall} 0)
vreset  RESET_B 0 pwl(0 0 0.5n 0 {reset_end} {vdd})

{instance}

.control
{osdi}
set num_threads=1

tran 1p 26n 0 5p

meas tran zero_start_supply find v(VDD) at=5.9n
meas tran zero_end_supply   find v(VDD) at=10.9n
meas tran one_start_supply  find v(VDD) at=20.9n
meas tran one_end_supply    find v(VDD) at=25.9n
* {checks}
.endc

.end
