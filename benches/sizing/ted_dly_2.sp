ted_dly_2 pre-layout delays at 18.6 ps slew and 23.4 fF, tt 1.2 V 25 C
*******************************************************************************
* ted_dly_2.sp    Pre-layout delay of the ted_dly_2 arc
*******************************************************************************

* The schematic is the generator's own. benches/sizing/run.py writes it to
* build/sizing/spice/ and runs this deck from build/sizing/ted_dly_2/.
* The kit is found through PDK_ROOT by its own name, never through PDK.
* Delays are taken between the 50 % points (0.6 V).

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_dly_2.spice
.temp    25

* Supplies and load
vdd    VDD 0 1.2
vss    VSS 0 0
cload  X   0 23.4f

* Input edges
* A full ramp of 31 ps is 18.6 ps from 20 to 80 %. The input is held high
* for 2.202 ns, as at the characteriser's grid point.
va     A   0 pulse(0 1.2 0.1n 31p 31p 2.202n 100n)

xdut   A X VDD VSS ted_dly_2

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

* ----------------------------------------------------------------------------
* Sizes of cells/sizes.toml
* ----------------------------------------------------------------------------

tran 1p 4.7n 0 2p
meas tran a_x_rise_sizes     trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran a_x_fall_sizes     trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
destroy all

* ----------------------------------------------------------------------------
* Slow stages at L 0.30 um
* ----------------------------------------------------------------------------

alter @n.xdut.xmn1.nsg13_lv_nmos[l] = 0.3u
alter @n.xdut.xmp1.nsg13_lv_pmos[l] = 0.3u
alter @n.xdut.xmn2.nsg13_lv_nmos[l] = 0.3u
alter @n.xdut.xmp2.nsg13_lv_pmos[l] = 0.3u

tran 1p 4.7n 0 2p
meas tran a_x_rise_slow300nm trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran a_x_fall_slow300nm trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
.endc

.end
