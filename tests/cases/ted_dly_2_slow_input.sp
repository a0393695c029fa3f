* ted_dly_2_slow_input.sp    second simulation of ted_dly_2 at a slow input, lightest load
*
* 0.6408 ns input slew (a straight 1.068 ns ramp), 1 fF load, ss, 1.08 V,
* 125 C. Fixed 1 ps steps and ngspice's own measures. The output's 20 to
* 80 % edge lasts about 34 ps here, far shorter than the input ramp. The test
* fills in the model library, the OSDI files and the extracted netlist.

.lib {models} mos_ss
.include {netlist}
.temp 125

vdd  VDD 0 1.08
vss  VSS 0 0
vin  A   0 pwl(0 0 1n 0 2.068n 1.08)
xdut A X VDD VSS ted_dly_2
cout X   0 1f

.control
pre_osdi {osdi}
set num_threads=1
tran 1p 5n 0 1p
meas tran rise_transition trig v(X) val=0.216 rise=1 targ v(X) val=0.864 rise=1
.endc
.end
