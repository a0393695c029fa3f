ted_or4err pre-layout delays at 18.6 ps slew and 23.4 fF, tt 1.2 V 25 C
*******************************************************************************
* ted_or4err.sp    Pre-layout delay of every ted_or4err arc
*******************************************************************************

* The schematic is the generator's own. benches/sizing/run.py writes it to
* build/sizing/spice/ and runs this deck from build/sizing/ted_or4err/.
* The kit is found through PDK_ROOT by its own name, never through PDK.
* Delays are taken between the 50 % points (0.6 V).

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/ted_or4err.spice
.temp    25

* Supplies and load
vdd    VDD 0 1.2
vss    VSS 0 0
cload  X   0 23.4f

* Inputs, all held low
* The input under test is given a full ramp of 31 ps (18.6 ps from 20 to
* 80 %) and held high for 2.202 ns, as at the characteriser's grid point.
* The hold time is matched because the delay of the falling output keeps
* growing with it, while the node between the NOR's series PMOS drifts down.
va     A   0 pulse(0 0 0.1n 31p 31p 2.202n 100n)
vb     B   0 pulse(0 0 0.1n 31p 31p 2.202n 100n)
vc     C   0 pulse(0 0 0.1n 31p 31p 2.202n 100n)
vd     D   0 pulse(0 0 0.1n 31p 31p 2.202n 100n)

xdut   A B C D X VDD VSS ted_or4err

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

* ----------------------------------------------------------------------------
* Sizes of cells/sizes.toml
* ----------------------------------------------------------------------------

* A to X
alter @va[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran a_x_rise_sizes   trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran a_x_fall_sizes   trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @va[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* B to X
alter @vb[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran b_x_rise_sizes   trig v(B) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran b_x_fall_sizes   trig v(B) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @vb[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* C to X
alter @vc[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran c_x_rise_sizes   trig v(C) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran c_x_fall_sizes   trig v(C) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @vc[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* D to X
alter @vd[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran d_x_rise_sizes   trig v(D) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran d_x_fall_sizes   trig v(D) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @vd[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* ----------------------------------------------------------------------------
* NAND devices at 1.00 um
* ----------------------------------------------------------------------------

* The kit's subcircuit works out junction areas and perimeters from w when
* the deck is read, so they are altered with w. For ng=1 they are w * 0.34u
* and 2 * (w + 0.34u).
alter @n.xdut.xmn4.nsg13_lv_nmos[w]  = 1u
alter @n.xdut.xmn5.nsg13_lv_nmos[w]  = 1u
alter @n.xdut.xmp4.nsg13_lv_pmos[w]  = 1u
alter @n.xdut.xmp5.nsg13_lv_pmos[w]  = 1u
alter @n.xdut.xmn4.nsg13_lv_nmos[as] = 0.34p
alter @n.xdut.xmn5.nsg13_lv_nmos[as] = 0.34p
alter @n.xdut.xmp4.nsg13_lv_pmos[as] = 0.34p
alter @n.xdut.xmp5.nsg13_lv_pmos[as] = 0.34p
alter @n.xdut.xmn4.nsg13_lv_nmos[ad] = 0.34p
alter @n.xdut.xmn5.nsg13_lv_nmos[ad] = 0.34p
alter @n.xdut.xmp4.nsg13_lv_pmos[ad] = 0.34p
alter @n.xdut.xmp5.nsg13_lv_pmos[ad] = 0.34p
alter @n.xdut.xmn4.nsg13_lv_nmos[ps] = 2.68u
alter @n.xdut.xmn5.nsg13_lv_nmos[ps] = 2.68u
alter @n.xdut.xmp4.nsg13_lv_pmos[ps] = 2.68u
alter @n.xdut.xmp5.nsg13_lv_pmos[ps] = 2.68u
alter @n.xdut.xmn4.nsg13_lv_nmos[pd] = 2.68u
alter @n.xdut.xmn5.nsg13_lv_nmos[pd] = 2.68u
alter @n.xdut.xmp4.nsg13_lv_pmos[pd] = 2.68u
alter @n.xdut.xmp5.nsg13_lv_pmos[pd] = 2.68u

* A to X
alter @va[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran a_x_rise_nand1um trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran a_x_fall_nand1um trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @va[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* B to X
alter @vb[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran b_x_rise_nand1um trig v(B) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran b_x_fall_nand1um trig v(B) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @vb[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* C to X
alter @vc[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran c_x_rise_nand1um trig v(C) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran c_x_fall_nand1um trig v(C) val=0.6 fall=1 targ v(X) val=0.6 fall=1
alter @vc[pulse] = [ 0 0   0.1n 31p 31p 2.202n 100n ]
destroy all

* D to X
alter @vd[pulse] = [ 0 1.2 0.1n 31p 31p 2.202n 100n ]
tran 1p 4.7n 0 2p
meas tran d_x_rise_nand1um trig v(D) val=0.6 rise=1 targ v(X) val=0.6 rise=1
meas tran d_x_fall_nand1um trig v(D) val=0.6 fall=1 targ v(X) val=0.6 fall=1
.endc

.end
