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

The chosen ratio is the grid point whose rising and falling clock-to-Q lie closest together.
Of two equally close points, the one of least energy-delay product is chosen, where the delay is
the larger of the two edges and the energy the clock energy of one cycle with idle data, and of
two equal products the smaller ratio. A ratio whose run misses a level check is listed and
never chosen.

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
product (EDP) is in fJ ns. The chosen ratio is in bold.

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
     - 437.7
     - 236.7
     - 11.78
     - 0.68
     - 12.46
     - 5.454
   * - 0.6
     - 392.5
     - 235.7
     - 12.46
     - 0.72
     - 13.18
     - 5.173
   * - 0.7
     - 359.9
     - 236.0
     - 13.14
     - 0.76
     - 13.90
     - 5.003
   * - 0.8
     - 336.9
     - 236.9
     - 13.81
     - 0.80
     - 14.61
     - 4.920
   * - 0.9
     - 318.4
     - 238.8
     - 14.48
     - 0.84
     - 15.32
     - 4.878
   * - 1.0
     - 304.1
     - 241.1
     - 15.15
     - 0.88
     - 16.02
     - 4.873
   * - 1.1
     - 292.9
     - 243.8
     - 15.81
     - 0.92
     - 16.73
     - 4.900
   * - 1.2
     - 284.0
     - 246.8
     - 16.48
     - 0.96
     - 17.44
     - 4.954
   * - 1.3
     - 277.2
     - 249.9
     - 17.15
     - 1.00
     - 18.14
     - 5.031
   * - 1.4
     - 271.5
     - 253.2
     - 17.82
     - 1.04
     - 18.86
     - 5.119
   * - 1.5
     - 266.8
     - 256.7
     - 18.49
     - 1.08
     - 19.56
     - 5.219
   * - **1.6**
     - **263.0**
     - **260.4**
     - **19.15**
     - **1.12**
     - **20.26**
     - **5.331**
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
     - 697.9
     - 379.2
     - 9.43
     - 0.55
     - 9.97
     - 6.959
   * - 0.6
     - 620.7
     - 376.0
     - 9.97
     - 0.58
     - 10.54
     - 6.543
   * - 0.7
     - 566.7
     - 375.5
     - 10.51
     - 0.61
     - 11.12
     - 6.299
   * - 0.8
     - 529.1
     - 376.6
     - 11.04
     - 0.64
     - 11.68
     - 6.179
   * - 0.9
     - 499.4
     - 379.3
     - 11.58
     - 0.67
     - 12.25
     - 6.117
   * - 1.0
     - 476.7
     - 382.8
     - 12.11
     - 0.70
     - 12.81
     - 6.107
   * - 1.1
     - 459.2
     - 387.1
     - 12.64
     - 0.73
     - 13.38
     - 6.141
   * - 1.2
     - 445.4
     - 391.8
     - 13.18
     - 0.77
     - 13.94
     - 6.211
   * - 1.3
     - 435.0
     - 396.8
     - 13.71
     - 0.80
     - 14.51
     - 6.311
   * - 1.4
     - 426.2
     - 402.2
     - 14.25
     - 0.83
     - 15.08
     - 6.426
   * - 1.5
     - 419.1
     - 407.8
     - 14.78
     - 0.86
     - 15.64
     - 6.554
   * - **1.6**
     - **413.5**
     - **413.7**
     - **15.31**
     - **0.89**
     - **16.20**
     - **6.702**
   * - kit
     - 350.6
     - 342.7
     - 17.90
     - 1.24
     - 19.14
     - 6.709

3. Choice
=========

The chosen ratio is 1.6 at both corners. The signoff entry of the bench prints it as the goal
pn.ratio, and it waits in benches/pn/bench.toml until ted_dfrbp_1 is a library cell. At ss rising and falling
clock-to-Q are equal there (413.5 ps against 413.7 ps). At tt they come closest there (263.0 ps
against 260.4 ps) and would cross just past it, where the output inverter's PMOS would pass the
widest PMOS of the row. The least energy-delay product lies at 1.0 at both corners, where rising
clock-to-Q is 26 % slower than falling at tt. From 1.0 to 1.6 the clock energy grows by 26 % at
tt and the product by 9 %.

In an earlier run at commit 5107044, with the shadow latch's devices at 0.30 um, the runs at
1.4 to 1.6 at tt missed the level check on ERR, which rose to 0.124 to 0.158 V while both latches
were open on a D edge. The XNOR of the master and shadow nodes turns on for a moment when the
shadow node lags the master. The shadow's devices were made as wide as the master's
transmission gate (0.42 um NMOS), and in the run of section 4 ERR stays under 0.12 V at every
ratio.

The PMOS widths at 1.6 are listed in the table below, and cells/sizes.toml now holds them.
Every other size keeps its value.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Group
     - NMOS (um)
     - PMOS (um)
   * - clk
     - 0.50
     - 0.80
   * - clkd
     - 0.30
     - 0.48
   * - tg
     - 0.42
     - 0.67
   * - fb
     - 0.30
     - 0.48
   * - fwd
     - 0.60
     - 0.96
   * - stg
     - 0.60
     - 0.96
   * - out
     - 0.74
     - 1.185
   * - qn
     - 0.50
     - 0.80
   * - sh
     - 0.42
     - 0.67

At 1.6 the flop is 18 % slower than the extracted kit flop on rising Q at tt (263.0 ps against
222.7 ps), before its own parasitics, and draws 14 % less clock energy (20.26 fJ against
23.61 fJ).

4. Run
======

All figures come from ``make pn`` at commit bd26ee9, which ran
``benches/pn/run.py --build build/pn`` on two ngspice processes of one thread each and wrote
build/pn/pn_table.txt in 10 minutes. The clock energy from VDD of the run at a ratio of 1.0 at
tt is checked against a second simulation, which supplies VDD from a 5 pF capacitor and reads
the energy from its voltage (test_vdd_energy_agrees_with_a_supply_capacitor, within 10 %).
