* ted_or4err_slow_input.sp    second simulation of ted_or4err at a slow input, lightest load
*
* C rises and then falls with a 1.263 ns slew (straight 2.105 ns ramps)
* while A, B and D stay at 0 V, 1 fF load, ss, 1.08 V, 125 C. The fall
* starts 1.53 ns after the rise ends, as the characteriser drives it, because
* the stack nodes series_cd and series_nand keep charge from the rise (0.35
* and 0.74 V against 0.20 and 0.91 V at the operating point) and the output
* then falls about 2 ps slower than from a DC start. Fixed 1 ps steps and
* ngspice's own measures. The output's 20 to 80 % edge lasts about 55 ps.
* The test fills in the model library, the OSDI files and the extracted
* netlist.

.lib {models} mos_ss
.include {netlist}
.temp 125

vdd  VDD 0 1.08
vss  VSS 0 0
va   A   0 0
vb   B   0 0
vin  C   0 pwl(0 0 1n 0 3.105n 1.08 4.635n 1.08 6.74n 0)
vd   D   0 0
xdut A B C D X VDD VSS ted_or4err
cout X   0 1f

.control
pre_osdi {osdi}
set num_threads=1
tran 1p 9n 0 1p
meas tran fall_transition trig v(X) val=0.864 fall=1 targ v(X) val=0.216 fall=1
.endc
.end
