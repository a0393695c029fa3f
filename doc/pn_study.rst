==============================
P/N Ratio Study of ted_dfrbp_1
==============================

The reference circuits of ted_dfrbp_1 were sized at 32 nm, so the PMOS to NMOS width ratio of
the flop is derived again here for SG13G2 at 1.2 V. The study sweeps one ratio over the
inverters, clocked inverters and transmission gates of the flop's schematic template. In every
run, the PMOS width of the groups clk, clkd, tg, fb, fwd, stg, out, qn and sh is the ratio times
the NMOS width of its group, rounded to the 5 nm grid. The NMOS widths, and the NAND, XOR, err
and flag groups, keep the sizes of drive 1 in the size table. A width outside the row's limits
(0.15 um to 0.96 um NMOS and 1.24 um PMOS) stops the run.

The chosen ratio is the grid point of least energy-delay product. The delay is the larger of
rising and falling clock-to-Q, and the energy is the clock energy of one cycle with idle data.
Of two equal products, the smaller ratio is chosen.

1. Conditions
=============

Every run is a pre-layout ngspice transient of the filled template, with the transistors called
as subcircuits of the kit's models. The conditions are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Ratio grid
     - 0.5 to 1.6 in steps of 0.1. At 1.68 wp_out is 1.245 um, past the row's widest PMOS.
   * - Corners
     - tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)
   * - Input edges
     - 18.6 ps from 20 to 80 % on CLK, CLKD, STROBE, D and RESET_B (31 ps full ramp)
   * - Clocks
     - 5 ns period at 50 % duty, CLKD 300 ps and STROBE 400 ps behind CLK
   * - Loads
     - 23.4 fF on Q, 2 fF on Q_N and on ERR
   * - Clock-to-Q
     - 50 % of CLK rising to 50 % of Q, for Q rising and for Q falling
   * - Clock energy
     - Energy drawn from VDD and from the CLK source in one 5 ns cycle, the mean of the cycle
       with D and Q at 0 and the cycle with D and Q at 1. The CLKD and STROBE sources are not
       counted.
   * - Function
     - Q is checked low and high in the idle cycles and after the falling capture, and ERR
       must stay below 10 % of VDD throughout.
   * - Kit flop
     - sg13g2_dfrbp_1 extracted by Magic, through the same deck

The kit flop carries its layout parasitics and ted_dfrbp_1 does not, so its row is a reference
and not a like-for-like comparison.

2. Results
==========

The sweep at tt is given in the table below. Energies are in fJ per cycle and the energy-delay
product (EDP) is in fJ ns.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Ratio
     - Rise (ps)
     - Fall (ps)
     - VDD (fJ)
     - CLK (fJ)
     - Energy (fJ)
     - EDP
   * - 0.5
     - 426.5
     - 230.5
     - 11.53
     - 0.68
     - 12.21
     - 5.206
   * - 0.6
     - 382.2
     - 229.5
     - 12.20
     - 0.72
     - 12.93
     - 4.940
   * - 0.7
     - 350.4
     - 229.7
     - 12.88
     - 0.76
     - 13.64
     - 4.781
   * - 0.8
     - 327.9
     - 230.7
     - 13.55
     - 0.80
     - 14.35
     - 4.705
   * - 0.9
     - 309.9
     - 232.5
     - 14.23
     - 0.84
     - 15.07
     - 4.668
   * - **1.0**
     - **295.9**
     - **234.8**
     - **14.89**
     - **0.88**
     - **15.77**
     - **4.667**
   * - 1.1
     - 285.1
     - 237.5
     - 15.56
     - 0.92
     - 16.48
     - 4.696
   * - 1.2
     - 276.4
     - 240.6
     - 16.23
     - 0.96
     - 17.19
     - 4.751
   * - 1.3
     - 269.9
     - 243.7
     - 16.90
     - 1.00
     - 17.89
     - 4.829
   * - 1.4
     - 264.3
     - 247.1
     - 17.57
     - 1.04
     - 18.61
     - 4.918
   * - 1.5
     - 259.8
     - 250.6
     - 18.23
     - 1.08
     - 19.31
     - 5.017
   * - 1.6
     - 256.2
     - 254.2
     - 18.90
     - 1.12
     - 20.01
     - 5.128
   * - kit
     - 222.7
     - 211.8
     - 22.10
     - 1.51
     - 23.61
     - 5.259

The sweep at ss is given in the table below, in the same units.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Ratio
     - Rise (ps)
     - Fall (ps)
     - VDD (fJ)
     - CLK (fJ)
     - Energy (fJ)
     - EDP
   * - 0.5
     - 680.6
     - 369.7
     - 9.23
     - 0.55
     - 9.78
     - 6.656
   * - 0.6
     - 605.1
     - 366.4
     - 9.77
     - 0.58
     - 10.35
     - 6.262
   * - 0.7
     - 552.3
     - 365.9
     - 10.31
     - 0.61
     - 10.92
     - 6.032
   * - 0.8
     - 515.5
     - 367.0
     - 10.84
     - 0.64
     - 11.49
     - 5.921
   * - 0.9
     - 486.5
     - 369.7
     - 11.38
     - 0.67
     - 12.06
     - 5.865
   * - **1.0**
     - **464.2**
     - **373.3**
     - **11.92**
     - **0.70**
     - **12.62**
     - **5.858**
   * - 1.1
     - 447.0
     - 377.5
     - 12.45
     - 0.73
     - 13.18
     - 5.892
   * - 1.2
     - 433.5
     - 382.3
     - 12.99
     - 0.77
     - 13.75
     - 5.962
   * - 1.3
     - 423.4
     - 387.3
     - 13.52
     - 0.80
     - 14.31
     - 6.061
   * - 1.4
     - 414.9
     - 392.7
     - 14.05
     - 0.83
     - 14.88
     - 6.175
   * - 1.5
     - 408.1
     - 398.4
     - 14.59
     - 0.86
     - 15.45
     - 6.303
   * - 1.6
     - 402.7
     - 404.2
     - 15.12
     - 0.89
     - 16.01
     - 6.471
   * - kit
     - 350.6
     - 342.7
     - 17.90
     - 1.24
     - 19.14
     - 6.709

3. Choice
=========

The least energy-delay product lies at a ratio of 1.0 at both corners, which is the figure
pn.ratio. At tt the product is nearly flat from 0.9 to 1.0 (4.668 against 4.667 fJ ns). Above
1.0, each step of 0.1 adds 4 to 5 % to the clock energy and takes less than that off the rising
clock-to-Q. Below 1.0, the rising clock-to-Q grows faster than the energy falls. The least
product therefore does not fall where the two edges are equal. Rising and falling
clock-to-Q cross near 1.59 at ss and just past the grid at tt (256.2 ps against 254.2 ps at
1.6), which the widest PMOS of the row does not allow.

At a ratio of 1.0, rising clock-to-Q is 26 % slower than falling at tt and 24 % slower at ss.
The PMOS widths that it gives are listed in the table below. Every other size keeps its value.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Group
     - NMOS (um)
     - PMOS (um)
   * - clk
     - 0.50
     - 0.50
   * - clkd
     - 0.30
     - 0.30
   * - tg
     - 0.42
     - 0.42
   * - fb
     - 0.30
     - 0.30
   * - fwd
     - 0.60
     - 0.60
   * - stg
     - 0.60
     - 0.60
   * - out
     - 0.74
     - 0.74
   * - qn
     - 0.50
     - 0.50
   * - sh
     - 0.30
     - 0.30

4. Run
======

All figures come from ``make pn`` at commit 2c87c37, which ran
``benches/pn/run.py --build build/pn`` on two ngspice processes of one thread each and wrote
build/pn/pn_table.txt. The clock energy from VDD of the run at a ratio of 1.0 at tt is checked
against a second simulation, which supplies VDD from a 5 pF capacitor and reads the energy from
its voltage. The test test_vdd_energy_agrees_with_a_supply_capacitor holds the two within 10 %,
and at the same commit they read 14.53 fJ against 14.89 fJ, the capacitor's reading lower by its
sag of about 20 mV.
