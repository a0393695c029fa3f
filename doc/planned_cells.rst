==============================
Rules for Cells Not Built Yet
==============================

The parts in this note are not built yet. Each of them must meet the architecture plan and, in
addition, the rules below, which follow from cases S1 to S6 of the design review table,
section 2, as amended after findings V1 to V22 of section 3 of that table. The rules describe
what each part has to do and how it will be judged. They do not describe anything that exists
now. Nothing here has been simulated, so every delay and cost below is an estimate, while
margins and guards are chosen values.

The window tw is the CLK-to-CLKD delay at the selected code. A bit is one ted_dfrbp_1 with its
ted_errlat_1, whose GATE is WIN.

1. ted_dfrbp_1 and ted_errlat_1
===============================

1.1 Closing of the error latch (S1)
-----------------------------------

When CLK falls, the master latch of ted_dfrbp_1 opens and follows D, while the shadow latch holds
until CLKD falls about tw later. For on-time data that changed during the high phase, the XOR is
then 1 for about tw. For a real error, the XOR falls in the same interval, because the master now
follows the late value. The error latch must therefore close before either change reaches it.
Note that the raw ERR of ted_dfrbp_1 is not 0 at every instant. Only the output of the error
latch is held to 0 for on-time data.

The following rules apply to the pair.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - E1
     - The hold of D against GATE falling is a relation of ted_errlat_1, alongside the recovery
       and removal of RESET_B against GATE falling.
     - Liberty of ted_errlat_1
   * - E2
     - At every bit, the earliest XOR change after CLK falls at the flop (the arc of E6) comes
       later than the latest WIN fall at the error latch plus the hold of E1, by a margin of at
       least 30 ps at tt and at least 20 % of the shorter of the two paths at ss. The clear of
       the keeper of the C3 detector after CLK falls is held to the same condition.
     - Slice generator for the requested N, before anything is written, next to the error-path
       check
   * - E3
     - The slice header holds a WIN driver sized for N bits so that E2 holds up to 64 bits.
       WIN is never driven by the AND of ted_clkdly alone into a loaded spine.
     - Slice generator, slice Liberty
   * - E4
     - The window bench also sweeps D through the whole CLK high phase, in both directions,
       up to tw past the falling edge, with points at most 100 ps apart, in one multi-cycle
       transient per code and direction. Edges are classified and false errors counted as in
       C2.
     - Window bench, spec row false_errors
   * - E5
     - The mismatch transient of every sample and the run at every step of the minimum-supply
       bench add two high-phase edges per code and direction, one with D settled 100 ps before
       CLK falls and one with D changing 50 ps after CLK falls. This adds about 16 cycles per
       transient.
     - Mismatch bench and minimum-supply bench, spec rows false_errors_mismatch and
       vmin_first_fault
   * - E6
     - ted_dfrbp_1 carries a non-unate minimum-delay arc from CLK falling to its raw ERR, and
       the relations table of the architecture plan, section 1.2, gains this arc. E2, B3 and
       the slice generator read the delay from the Liberty.
     - Characteriser, Liberty of ted_dfrbp_1

1.2 Correct capture and a slowly settling master (S4)
-----------------------------------------------------

An edge close to the main flop's boundary can leave the master node settling late to the correct
value. The shadow then agrees, the XOR returns to 0, and Q is right but late. Such an edge must
count as an error, because downstream paths are timed with the clock-to-Q of the Liberty and may
capture the old value.

The following rules define a correct capture and require its detection.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - C1
     - The clock-to-Q limit is the clock-to-Q of ted_dfrbp_1 in its own Liberty at the bench's
       input slew, output load and corner, increased by the push-out that the characteriser
       accepts when it bisects the setup arc. An edge that meets setup then always passes. The
       limit is read from build/lib/, so the setup and clock-to-Q arcs of ted_dfrbp_1 are
       characterised in the first CI stage, ahead of the window bench. The bench's input slew
       and output load are grid points of the Liberty, so no interpolation enters the limit.
     - Characteriser, window bench
   * - C2
     - Q is read at the clock-to-Q limit after each rising CLK edge, not at the end of the
       cycle, and it is correct only if it holds the expected value there and until the next
       rising CLK edge. Each edge is classified by its time. An edge that meets the setup of C5
       expects the new value after the edge at 0 ns. An edge later than the shadow boundary
       expects the old value after the edge at 0 ns and the new value after the edge at 5 ns.
       Any rise of the error latch output after an edge that meets its expectation is a false
       error. A missed error is counted only for an edge between the main and shadow
       boundaries, as the locked row missed_errors says, when Q is wrong at the limit and the
       latched error read at the next rising CLK edge is 0.
     - Window bench, spec rows false_errors and missed_errors
   * - C3
     - ted_dfrbp_1 raises the latched error for every edge whose Q is later than the limit,
       and for no edge that meets the setup of C5. It may raise it in the guard band of C5.
       The detector must act at every code. Sampling the master node when WIN rises is not
       enough, because at code 3 the master has settled long before.
     - Window bench at every code, spec row missed_errors
   * - C4
     - The window bench finds the main boundary on the clock-to-Q limit of C1 and counts
       missed errors from that boundary to the shadow boundary as in C2.
     - Window bench
   * - C5
     - The Liberty setup of D against CLK rising is the larger of two values: the setup at the
       main boundary of C4, and the setup at which the detector first raises the error plus a
       guard of 10 ps. Edges between this setup and the main boundary form the guard band, in
       which the error may rise and no false error is counted. The locked row false_errors does
       not define a correct capture, and this rule takes it as a capture that meets this setup
       with Q correct as in C2.
     - Characteriser, window bench, spec row false_errors
   * - C6
     - The Liberty exists only at tt and ss. At every step of the minimum-supply bench the
       limit of C1 is therefore that step's own clock-to-Q for an edge 1 ns early plus the
       push-out, and the setup of C5 is found at that step in the same way.
     - Minimum-supply bench, spec rows vmin and vmin_first_fault
   * - C7
     - Before ted_dfrbp_1 is drawn, the detector of C3 (strobe delay, sampling latch,
       comparator and keeper with its clear) is costed in sites and in capacitance switched
       per cycle against area_dfrbp (58 sites) and clock_energy. If it does not fit, the strobe
       is made once in the slice header and reaches every bit on a fourth clock spine, the pin
       is added to ted_dfrbp_1 in the cell list, and the charge drawn at that pin counts in
       clock_energy.
     - Cell costing ahead of layout, spec rows area_dfrbp and clock_energy

1.3 Costing of ted_dfrbp_1 (C7)
-------------------------------

A first CDL draft of ted_dfrbp_1, ted_dfrbp_1_draft, is in cells/costing/, with its sizes in
cells/sizes.toml and a pre-layout deck in benches/costing/. The main flop with reset, the shadow
latch cleared with it (R4), ERR from the master and shadow nodes (R7) and the detector of C3
make up the draft, and two variants leave out the detector or take its strobe from the slice
header. The generator placed each of them without routing (`make cost` on commit 2b3ad7f). The
table below gives the sites at the least spacing of every column pair, which routing can only
widen. Each gate column holds one transistor pair, or a lone device.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 10 12 10 10

   * - Draft
     - Transistors
     - Gate columns (split)
     - Sites
     - Area (um2)
     - Leaves
     - Largest leaf (pairs)
   * - ted_dfrbp_1_draft, with the detector
     - 90
     - 48 (7)
     - 65
     - 117.94
     - 21
     - 7
   * - ted_dfrbp_1_headerstrobe, the draft with the strobe from the header
     - 84
     - 45 (7)
     - 60
     - 108.86
     - 18
     - 7
   * - ted_dfrbp_1_nodetector, the draft without the detector
     - 56
     - 29 (5)
     - 40
     - 72.58
     - 13
     - 5

CP-SAT proved every leaf optimal, in 0.0061 deterministic seconds and 2335 branches over all
leaves of the full draft. The pre-layout deck gave an idle clock energy per cycle of 52.3 fJ
with the detector and 29.6 fJ without it, against 21.4 fJ for the kit's sg13g2_dfrbp_1 in the
same deck (benches/costing/run.py on commit f492dcb, tt, D held). The detector draft also adds
about 30 ps to the clock-to-Q (266.6 ps rising against 236.3 ps without it).

C7 is decided on these figures. area_dfrbp allows 58 sites. The detector of the draft does not
fit, because the flop needs 65 sites with it and still 60 with the strobe from the header,
before any routing. The strobe therefore comes from the slice header on a fourth spine, and the
ted_dfrbp_1 work must bring the rest of the detector (the sampling latch, the comparator and
the keeper, 20 sites here) below the 18 sites left beside the 40 of the flop without it. The
clock energy of the flop with the whole detector is 2.45 times the kit flop's before ted_errlat_1
and the strobe spine are counted, against the limit of 3 of clock_energy.

The draft without its detector does not route yet. `.venv/bin/python -m ibslicegen cost
ted_dfrbp_1_nodetector --route 400000000` at commit 6e2613f ended with z3
proving that no track assignment exists for its placement, so the flop's layout needs more
routing room than the error latch did.

1.4 Template of ted_dfrbp_1
---------------------------

The template of the flop itself is cells/ted_dfrbp_1.cdl.tmpl, with its sizes under
ted_dfrbp_1 in cells/sizes.toml. Its ports are D, CLK, CLKD, RESET_B, STROBE, Q, Q_N and ERR.
The parts are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Circuit
   * - Data input
     - NAND of D and RESET_B, shared by the master and the shadow
   * - Main flop
     - Transmission-gate master with a clocked feedback that RESET_B holds at the cleared
       value, transmission-gate slave with a NAND keeper on RESET_B, Q from the NAND and Q_N
       from the slave node
   * - Shadow latch
     - Transmission gate from the same NAND, open while CLKD is low, with a clocked feedback
       cleared by RESET_B in both phases (R4). CLKD drives one side of its gates directly.
   * - Comparison
     - XNOR of the master and shadow nodes (R7), each pull-down taking opposite nodes of the
       two latches
   * - Detector (C3)
     - Set-reset latch of ERR and flag_b, cleared while STROBE or RESET_B is low and set while
       STROBE is high by Q high against a low shadow or by slave_b high against a high shadow

The detector watches the outputs and not the master. The pre-layout bisection of the first
sizing run showed that, for the first edge whose Q is late, the master and shadow nodes settle
together near CLK and the XNOR of the two stays above 1.18 V. The lateness of Q is in the slave
and output stages, and slave_b falls about 106 ps ahead of Q at 23.4 fF.

C3 is not met yet. The bisection of benches/sizing/detector.py in `make sizing` at commit
5375f6e puts STROBE halfway between an on-time slave_b (152 ps after CLK) and one that puts Q at
the limit (about 178 ps). It read ERR at 0 V for every bisected edge whose Q was late, from the
first (setup 201.2 ps, Q at 284.6 ps against a limit of 283.9 ps) up to Q at 302.3 ps. Only an
edge that Q missed entirely raised ERR. A probe outside the repository, of the edge with Q at
303.2 ps in the same bisection at commit 5107044, showed flag_b still at 1.22 V 25 ps after
STROBE rose. Its set path has four NMOS of 0.20 um in series, and slave_b falls through their
gate while the path turns on. The 10 %
push-out of C1 leaves 26 ps between an on-time slave_b and a late one, so the detector needs a
regenerative sampler that decides at the STROBE edge, such as the sampling latch of the draft,
which took about 20 sites. Review case S4 stays on signoff/pending.

At the P/N ratio of 1.6, rising clock-to-Q at tt is 263.0 ps before layout against 222.7 ps for
the extracted kit flop (`make pn` at commit bd26ee9), 18 % more and past the 15 % of clkq_dfrbp
before any parasitics are added. Q rises through the two series NMOS of the slave's NAND.
Exploratory ngspice runs outside the repository, on that run's netlist with single widths
changed, gave 247.4 ps rising and 251.7 ps falling with the NAND at 0.96 um NMOS and 0.84 um
PMOS, and 241.0 ps and 240.6 ps with the clock inverters also at 0.74 um and 1.185 um, for 20 %
more energy from VDD. The sizes stay at the study's until the flop is drawn and its extracted
clock-to-Q is known, because wider devices also take Metal1 rows from the router.

The template has 70 transistors in 36 gate columns. `.venv/bin/python -m ibslicegen cost
ted_dfrbp_1 --route 20000000` at commit 5375f6e, with the leaf placement of the other cells,
placed it in 52 sites (94.35 um2), inside the 58 sites of area_dfrbp, and z3 then proved that no
track assignment exists for that placement. Unsat cores taken over the nets of this and of
reordered placements always lay in a few neighbouring columns. Three patterns recur there. A
net with an NMOS and a PMOS contact in one column joins them by a full-height Metal1 branch,
which no other net can cross on Metal1. A poly pad 0.26 um from such a column cannot clear it.
The two split columns of a latch need clk_b and clk_buf in opposite vertical order, and the
router changes layer only at a net's terminals, where the split pads leave no room for a via.

The generator now places a template with ruled sections section by section, and routes with
Metal2 on its own tracks at the Metal2 pitch where the rows have no solution (README, section
3). The flop places in 53 sites and routes in 61 sites (110.68 um2), with 39 column pairs spaced
apart, and every drawn check of signoff passes (commit 30260a7). That is 3 sites over
area_dfrbp. Its wiring is 56.5 fF, against 6.5 fF for ted_errlat_1, and bench clkq gives a
clock-to-Q of 1.75 to 1.94 times the kit flop's against the 1.15 of clkq_dfrbp (README, section
2). A smaller and faster layout needs fewer spaced pairs, shorter clock and data nets, and the
wider slave NAND and clock inverters above.

2. ted_sedff_1 (S2)
===================

The master latch of ted_sedff_1 is clocked by CLKD and stays transparent for tw after CLK rises.
Late data passes through it in that interval (masking), so the detector must watch that interval
and not WIN, when the master is already closed and legal data for the next cycle may arrive.

The following rules apply to the cell.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - F1
     - The transition detector is enabled only while CLK is high and CLKD is low. Any
       transition at the master input in that interval sets a keeper.
     - sedff bench, spec rows sedff_window and sedff_missed_errors
   * - F2
     - An edge that meets the setup of F7 must not set the keeper, even while it is still
       passing through the master when CLK rises.
     - sedff bench, spec row sedff_false_errors
   * - F3
     - The keeper is cleared while CLK is low, so every cycle starts with it clear. RESET_B
       clears the keeper and the output latch, as it clears the shadow latch of ted_dfrbp_1.
     - sedff bench, reset-release bench
   * - F4
     - ERR is the keeper passed through a latch that is open while WIN is high, so ERR holds
       from CLK falling until the next WIN rise, like the Q of ted_errlat_1.
     - sedff bench
   * - F5
     - The output latch closes before the keeper clear is asserted, and the clear is released
       before the detector of F1 is enabled, at tt and ss. The clear is asserted by a delayed
       copy of the falling CLK edge, late enough to meet the hold of the output latch, and
       released at once by CLK rising (clear = NOT CLK AND NOT CLK_delayed).
     - Liberty of ted_sedff_1, sedff bench
   * - F6
     - The bench sweeps D through the whole cycle at every code in both directions, in one
       multi-cycle transient per code and direction. Points are 100 ps apart, and 5 ps apart
       within 100 ps of CLK rising and of CLKD rising (about 130 cycles per transient). False
       errors are counted at every instant. A missed error is an edge between the setup of F7
       and the closing of the master at CLKD that leaves ERR low at the next rising CLK edge.
     - sedff bench
   * - F7
     - The setup of D against CLK rising is bisected on ERR (the keeper), not on push-out, at a
       CLK-to-CLKD separation that the Liberty and the datasheet state. It must be positive
       and at least the delay from D to the detector input plus a guard of 10 ps.
     - Characteriser, Liberty of ted_sedff_1

3. ted_clkdly_2b and ted_clkdly_3b (S6)
=======================================

The retiming latch of W is transparent while CLK and the slowest tap are both low. Its enable
falls a gate delay after CLK rises, so a W change in that gap still passes and switches the tap
selector after the short tap has risen, which leaves a runt on CLKD and WIN.

The following rules apply to both cells.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - K1
     - Every W bit passes a flop clocked by falling CLK ahead of the retiming latch. Its output
       changes just after CLK falls, while the slowest tap is still high and the latch is
       closed, and it has the rest of the low phase to settle before the latch closes at the
       next rising CLK edge.
     - Code-change bench
   * - K2
     - The setup and hold of W are taken against CLK falling and replace those against CLK
       rising in the relations table. A code sampled at a falling edge takes effect at the
       next rising edge.
     - Liberty of ted_clkdly_2b and ted_clkdly_3b
   * - K3
     - For every unordered pair of codes (6 for ted_clkdly_2b, 28 for ted_clkdly_3b) and for
       each CLK edge, the code-change bench runs one multi-cycle transient in which W toggles
       between the pair every cycle, so both directions are seen, and the instant of the change
       advances every second cycle. It moves from 300 ps before the CLK edge to 300 ps after
       the matching edge of the slowest tap, in 5 ps steps over a band of about 150 ps around
       the falling edge (where the K1 flop samples) and after the rising edge (where the gap
       of S6 was), and in 50 ps steps elsewhere, about 80 cycles per edge. At ss only adjacent
       codes and the extreme pair run. At an assumed 50 ns of circuit time per core-second
       this is about 37 us of circuit time, or 6 minutes of the 2-core budget. The counts are
       fixed once the rate has been measured on the first built ted_clkdly_2b.
     - Code-change bench, probe count in the CI stage table
   * - K4
     - A glitch is any excursion of CLKD or WIN by more than 10 % of VDD from a rail that the
       cycle's one rising and one falling edge do not explain. Edges are counted with
       hysteresis, a rise when the node passes 70 % of VDD after it was below 30 %, and a fall
       the other way round.
     - Code-change bench, spec row clkdly_live_change
   * - K5
     - Every bench and characterisation run that sets W holds it from t = 0 and lets a falling
       CLK edge and the fall of the slowest tap pass (about 2.9 ns into a cycle that starts
       with CLK rising at 0) before the first measured rising edge. Before any bisection it
       checks that the CLK-to-CLKD delay differs between the codes it uses, and fails if not.
     - Every bench that sets W, characteriser

4. Slice (S1, S5)
=================

The header drives CLK and CLKD through separate drivers with different loads. The window of a
bit is therefore the separation of the two arrivals at its own pins plus the offset of the row
cells, and it can be far narrower than the row-cell window while the spread between bits stays
near 0.

The following rules apply to the slice and to the slice generator.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - L1
     - The window of every bit at each code is the CLK-to-CLKD separation at its pins, taken
       from the spread transient, plus the offset (window minus separation) of the row-cell
       window bench at the same code and corner. The row-cell bench measures the offset at two
       slews per clock that bracket the slews of the slice and of ted_pipe_soft, and the offset
       of a bit is interpolated at its own CLK and CLKD slews. The datasheet states these
       slews. No bisection per bit is added, to keep the bench inside the limit of the design
       review of the architecture plan, finding R9.
     - Slice window bench, row-cell window bench
   * - L2
     - Every bit meets the row-cell limits: at least 60 ps at code 0, at least 40 ps more per
       code step, and at most 1200 ps at code 3 (rows window_code0, window_step and
       window_code3). The locked slice limits have no such row, so the bench reports these
       figures and a check that runs after signoff run holds them to the row-cell numbers.
     - Slice window bench, CI step after signoff run that fails CI
   * - L3
     - In the missed-error transient, the late edge of bit k is placed at the row-cell main
       boundary for the code plus the least window that L2 allows at that code, less a margin
       of 10 ps, measured from the CLK arrival at that bit. It is not placed between the
       slice's own measured boundaries, so a narrow window shows up as a missed error.
     - Slice window bench, spec row slice_missed_errors
   * - L4
     - For any N, the slice generator computes the CLK, CLKD and WIN arrival and slew at every
       bit from its driver and spine model at tt and ss, takes the offsets from the table of
       L6, and applies L2 and E2 before it writes anything.
     - Slice generator, generator tests at 8 and 64 bits
   * - L5
     - In the multi-cycle transient of each code, D of every bit changes at a different point
       of the high phase in each cycle, at most 100 ps apart, and any rise of the slice ERR
       after a correct capture is a false error.
     - Slice window bench, spec row slice_false_errors
   * - L6
     - The row-cell offsets of L1 per code, corner and slew pair form a table that the window
       bench writes and that is committed with the slice generator, like the rule table. The
       generator reads only this table, and a check after signoff run fails CI when the fresh
       bench output differs from it.
     - Slice generator, CI step after signoff run

5. Soft block (S3)
==================

In ted_pipe_soft and in the soft form of a slice the flow builds the clock tree, so CLK and CLKD
reach each flop through different buffers. The Liberty gives D only a hold against CLKD, which
an early CLKD eases, so timing can pass with no window left or a negative one.

The following rules apply to the soft form and to ted_pipe_soft.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - No.
     - Rule
     - Checked by
   * - B1
     - At every ted_dfrbp_1, the CLK-to-CLKD separation at its own pins has a minimum and a
       maximum per code, set so that the window found as in L1, with the offset taken at the
       routed CLK and CLKD slews, meets L2. ted_sedff_1 has its own limits, from the offset of
       the sedff bench and the row sedff_window.
     - Routed timing script of ted_pipe_soft
   * - B2
     - The maximum separation also keeps the error path of the architecture plan, section
       1.2, inside half the period with the arrival times at the pins.
     - Routed timing script of ted_pipe_soft
   * - B3
     - At every ted_errlat_1, WIN rises after CLKD at the paired flop, and falls early enough
       to meet E2, with its margin, against the arc of E6 at that flop.
     - Routed timing script of ted_pipe_soft
   * - B4
     - The limits of B1 to B3 are part of the soft form's constraints. They are checked on the
       routed block with propagated clocks, with each code set by case analysis on W, at tt
       and ss, and a violation fails signoff routed. The ss run loads the slow kit Liberty of
       the flow's ihp-sg13g2 platform (sg13g2_stdcell_slow_1p08V_125C.lib, in SLOW_LIB_FILES).
       The platform holds only one set of layer RC values and one OpenRCX rule file, so the ss
       run uses these and not the wcs RC of the locked ss corner, and the datasheet states
       this.
     - signoff routed of ted_pipe_soft
   * - B5
     - One further timing run per corner leaves W free with every CLK-to-CLKD arc enabled, so
       that the W pins are timed against CLK falling (K2) when logic drives W.
     - Routed timing script of ted_pipe_soft
