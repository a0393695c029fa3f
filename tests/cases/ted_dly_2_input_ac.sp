* ted_dly_2_input_ac.sp    small-signal capacitance of input A of ted_dly_2
*
* A is held low and then high with X settled, and 1 V of AC on A gives
* C = Im(I) / (2 pi f V) at 10 MHz, far below the cell's bandwidth. The test
* fills in the corner, the model library, the OSDI files and the extracted
* netlist.

.lib {models} mos_{process}
.include {netlist}
.temp {temp}

vdd  VDD 0 {vdd}
vss  VSS 0 0
vin  A   0 dc 0 ac 1
xdut A X VDD VSS ted_dly_2
cout X   0 1f

.control
pre_osdi {osdi}
set num_threads=1
foreach level 0 {vdd}
  alter vin dc = $level
  ac lin 1 10meg 10meg
  let capacitance = -imag(i(vin)) / (2 * pi * real(frequency))
  echo "input $level $&capacitance"
  destroy all
end
.endc
.end
