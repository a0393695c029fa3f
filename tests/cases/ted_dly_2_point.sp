* ted_dly_2_point.sp    second simulation of ted_dly_2 at one grid point
*
* 18.6 ps input slew (a straight 31 ps ramp), 300 fF load, tt, 1.2 V, 25 C.
* Fixed 1 ps steps and ngspice's own measures. The test fills in the model
* library, the OSDI files and the extracted netlist.

.lib {models} mos_tt
.include {netlist}
.temp 25

vdd  VDD 0 1.2
vss  VSS 0 0
vin  A   0 pwl(0 0 1n 0 1.031n 1.2 12n 1.2 12.031n 0)
xdut A X VDD VSS ted_dly_2
cout X   0 300f

.control
pre_osdi {osdi}
set num_threads=1
tran 1p 24n 0 1p
meas tran delay_rise trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran delay_fall trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
.endc
.end
