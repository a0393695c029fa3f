===================
Design Review Table
===================

This table holds every finding that changed the design of ibslicegen. For each finding it gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Section 1 carries findings R1 to R12 of the design review of the architecture plan, whose
fixes are in the second version of the plan. Section 2 carries cases S1 to S6 of a later review,
which read only the plan and the locked specification. Section 3 carries findings V1 to V22 of a
further review of the rules that the fixes of section 2 add for parts not built yet. Section 4
carries nine cases of a trial of the generator with bad input and layout mutants, section 5
the twelve cases of a second review of the characterisation side and the routed block, and
section 6 the eleven cases of a fourth review of stale files, interrupts and capacitance
with one later case. Nothing was simulated for sections 2 and 3, because none of the cells
involved exists yet, and each verdict there comes from reading the plan.

A part marked "not built yet" names the view, cell, bench or run that will carry the check once
it exists.

1. Findings of the design review
================================

The findings below were raised against the first version of the architecture plan. Severity is
the one given in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A 64-bit slice with a linear chain of 22 OR4 stages settles 5.7 ns after the error latch
       at ss, past the 5 ns consumer edge. An error is then reported twice and on-time data can
       read as an error.
     - high
     - The OR tree has depth ceil(log4 N), three levels for 64 bits. The slice generator checks
       the error path at ss and stops on a request that misses the half period.
     - Not built yet: error-path check of the slice generator, its tests at 64 bits and at the
       first bit count past the limit, and the ERR arc of the slice Liberty.
   * - R2
     - The window widens as the supply falls because the delay line slows, so a search for a
       10 % shrink finds no crossing and returns its floor. Both minimum-supply rows then pass
       without a measurement.
     - high
     - The window is read at the next CLK edge with the period fixed at 5 ns. The supply falls
       in fixed steps to a 0.5 V floor, a search without a crossing prints a failed figure, and
       the first faulty supply is printed as well.
     - Not built yet: minimum-supply bench (spec rows vmin and vmin_first_fault) and a unit
       test with no crossing, which must fail.
   * - R3
     - W changed from 0 to 3 at 2.9 ns of a 5 ns cycle switches CLKD to a tap that is still
       high. The runt pulse closes the shadow latch and the error latch early, which gives a
       false or lost error.
     - high
     - W is retimed inside ted_clkdly by a latch that is open only while CLK and the slowest
       tap are low. Setup and hold of W against CLK rising are Liberty arcs.
     - Not built yet: code-change bench of ted_clkdly_2b (spec row clkdly_live_change) and the
       W arcs in its Liberty.
   * - R4
     - RESET_B released 0.1 ns after CLK rises at code 3 leaves the main flop at 0 while the
       shadow latch captures 1 at CLKD, so ERR rises on settled data.
     - high
     - The shadow latch is cleared together with the main flop. Recovery against CLK rising
       and removal against CLKD rising are Liberty arcs.
     - The pre-layout deck of ted_dfrbp_1 in `make sizing` at commit 5375f6e asserts
       RESET_B while CLK is low, while CLK is high and while CLKD is high, and reads the master
       and shadow nodes low and ERR at 0 V after each release. The shadow's feedback has a
       RESET_B foot and pull-up like the master's. Not built yet: the reset-release bench
       (spec row reset_release) and the recovery and removal arcs in signoff.
   * - R5
     - In the stock flow the 40 um halo and cut rows leave the slice rails without followpins,
       a via stack from TopMetal1 would cross the slice's Metal2, and the W pins lie under the
       Metal2 obstruction.
     - high
     - The end caps join the rails to two Metal4 straps per supply, ted_pipe_slice has its own
       PDN script with a macro grid on those straps, and control pins are on Metal3 at one
       edge.
     - Not built yet: signoff routed of ted_pipe_slice.
   * - R6
     - Verilog specify delays were copied from Liberty in a step ahead of characterisation.
       A clean clone then has no Liberty to read, or reads the committed one and fails the
       rebuilt comparison whenever a delay moves.
     - high
     - Verilog is written after characterisation, from build/lib/ and never from lib/.
     - The .ci/run of 2026-12-19 on a fresh clone. `make test` builds the cells, extracts
       them, characterises them into build/lib/ and only then writes build/verilog/ from the
       typical Liberty there, and signoff's rebuilt check compared lef/, lib/ and verilog/
       with the rebuilt views (6 of 6 items passed). Sequential cells, whose specify blocks
       carry constraints, are not built yet.
   * - R7
     - At code 0 with data settled 0.5 ns early, the shadow holds the new value while Q still
       waits for its clock-to-Q (about 0.25 ns). An XOR taken from Q then sends a 0.15 to
       0.25 ns pulse through the open error latch every cycle.
     - high
     - ERR is the XOR of the master-latch node and the shadow node, and the error latch is
       gated by WIN = CLK AND CLKD.
     - The template of ted_dfrbp_1 (cells/costing) takes the XNOR of the master and shadow
       nodes, and the pre-layout deck of `make sizing` at commit 5375f6e reads ERR at
       0 V after on-time captures of 0 and 1. Not built yet: the window bench, with false
       errors counted at every instant of the cycle (spec row false_errors).
   * - R8
     - Bisecting four codes, two boundaries and two data directions (160 probes of 3 s) for
       each of 30 mismatch samples costs 288 core-minutes, or 36 minutes on 8 cores.
     - high
     - Each mismatch sample runs one multi-cycle transient with a fixed set of edges and
       codes. Bisection runs at nominal only, bracketed from the committed result.
     - Not built yet: mismatch bench (spec row false_errors_mismatch) and its probe count. The
       CI stage table counts the probes of the stages that run now, and none of these is
       one yet.
   * - R9
     - The whole extracted 8-bit slice has about 760 transistors at 25 s a probe, so bisecting
       every bit at every code takes 67 minutes at one corner, past the 30-minute bench limit
       of signoff.
     - high
     - The spread comes from arrival times in one transient per code, and missed errors from
       one multi-cycle transient per code.
     - Not built yet: slice window bench and its probe count. The CI stage table counts the
       probes of the stages that run now, and none of these is one yet.
   * - R10
     - Characterisation on the kit's grids needs about 14,000 probes for two corners
       (130 core-minutes), which is 65 minutes on 2 cores before anything else. The plan's
       35-minute and 60-minute budgets also disagreed.
     - high
     - One budget on 2 cores, serial time plus half the core time below 50 minutes, with a
       share per stage. The characteriser uses .control loops and bracketed bisection.
     - The CI stage table, printed by .ci/run on every run with wall and core time per stage
       and the probe count of the characterisation stage. In the .ci/run of 2026-12-19 on a
       fresh clone of commit e1bc36d, characterisation of two cells at two corners ran 526 probes in 301 core
       seconds, and the two-core estimate was 4.8 min. Constraint arcs and the bench stages
       do not exist yet, so their probes are not counted.
   * - R11
     - A minimum-supply search over four codes and seven steps with 40 probes each, in one
       deck, takes 56 minutes serially, past the 30-minute bench limit.
     - medium
     - The bench runs its probes as a pool of ngspice jobs, each step bracketed from the
       previous supply step.
     - Not built yet: minimum-supply bench and its probe count. The CI stage table counts the
       probes of the stages that run now, and none of these is one yet.
   * - R12
     - The area_dfrbp bound of 105.2 um2 admits only 57 sites, while its own text says twice
       the kit flop, which is 58 sites (105.24 um2).
     - low
     - The bound is 105.3 um2.
     - The locked spec row area_dfrbp, which stays pending until ted_dfrbp_1 exists.

2. Cases of the later review
============================

Every case below holds for the second version of the plan. S6 needs one remark. The relations
table of the architecture plan, section 1.2, already lists a hold of W against CLK rising, and
a change 20 ps after the edge violates it, so a user who meets that hold is not exposed. The case
still holds because the same section promises no runt for a change at any instant, and the spec
row clkdly_live_change is worded the same way.

S1 carries a second hazard that the review did not name. A real error has the XOR fall soon after
CLK falls, when the master follows the late value, so a late WIN fall can also lose a real error.
The same hold covers both.

The rules that each fix adds are given in "Rules for Cells Not Built Yet", in the section named
in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 24 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The next D arrives during the CLK high phase and meets its hold against CLKD. When CLK
       falls the master follows it while the shadow holds the old value until CLKD falls, so
       the XOR is 1 for about tw. WIN falls through an AND and a spine of up to 64 latches with
       no driver, and a late fall latches a false error that the consumer reads.
     - high, because legal data raises a latched error in ordinary operation
     - Hold of error-latch D against GATE falling in the relations table and in the slice
       generator's check for N bits. A WIN driver in the header sized to meet it. D swept
       through the whole high phase in the cell and slice benches.
     - ted_errlat_1 is drawn now, and passed signoff's drc, abutment, lvs, pex, lef and
       original in the .ci/run of 2026-12-20 on a fresh clone of commit 0ed51f4. Not built
       yet: its Liberty with the hold of D against GATE falling, the slice header and
       generator, and the window and slice window benches (section 1.1).
   * - S2
     - The detector of ted_sedff_1 is enabled during WIN, after the master has closed. Data
       150 ps late (tw = 300 ps) passes the master before WIN rises and sets nothing, while
       legal data at 1.5 ns meets a closed master during WIN and sets an error. The set latch
       is never cleared.
     - high, because the soft-edge flop misses late data and flags good data
     - Detection while CLK is high and CLKD is low, into a keeper cleared while CLK is low,
       passed to ERR through a latch open during WIN.
     - Not built yet: ted_sedff_1 and its bench, spec rows sedff_window, sedff_false_errors and
       sedff_missed_errors (section 2).
   * - S3
     - In the soft form the clock tree can bring CLK to a flop later than CLKD. CLK at the
       header at 100 ps and at a flop at 300 ps with a 100 ps code 0 put CLKD there at 200 ps.
       Data at 250 ps raises ERR for good data, and data after 300 ps corrupts Q with ERR at 0,
       while timing passes.
     - high, because Q is corrupted silently in a block that passes timing
     - Minimum and maximum CLK-to-CLKD separation at every flop's pins and matching WIN limits,
       checked on the routed soft block with propagated clocks at every code and corner.
     - Not built yet: soft form of the slice generator and the separation check on the routed
       block (section 5). ted_pipe_soft is routed now and passed signoff routed in the .ci/run
       of commit e104066, but with kit flops in place of ted_dfrbp_1 and clk_d taken from a
       port, so it has no CLK-to-CLKD separation to check yet.
   * - S4
     - A D edge near the main boundary makes the master settle to the new value about 100 ps
       late. The shadow agrees, ERR stays 0, and Q is right but late enough that a next stage
       with 50 ps of slack captures the old value. The definitions of the architecture plan,
       section 1.3, count this as a pass and would charge a flag as a false error.
     - medium, because the corruption is silent but confined to a narrow band of arrival
       times at the main flop's boundary
     - A capture is correct only if Q arrives within a stated clock-to-Q limit, and ERR = 0
       beyond it is a missed error. ted_dfrbp_1 gets a detector for a slowly settling master.
     - Open. The detector of ted_dfrbp_1 is a set-reset latch on ERR, set while STROBE is
       high by Q or slave_b against the shadow. The bisection of benches/sizing/detector.py in
       `make sizing` at commit 5375f6e finds the first edge whose Q is later than the on-time
       clock-to-Q plus 10 % at a setup of 201.2 ps, and ERR stays at 0 V for it and for every
       later bisected edge that Q still reached, a listed miss
       (test_detector_catches_the_late_q_edge). The master and shadow nodes alone
       could not show it, because both settle near CLK ("Rules for Cells Not Built Yet",
       section 1.4). Spec row missed_errors stands on signoff/pending with this miss. Not
       built yet: the window bench and spec row false_errors.
   * - S5
     - The header drives CLK and CLKD through separate drivers with different loads. With
       70 ps at code 0, a 130 ps CLK driver and an 80 ps CLKD driver every bit has a 20 ps
       window, the spread is 0, no missed error is counted, and data 40 ps late corrupts Q.
     - high, because a slice with almost no window can be signed off
     - The window at every bit of the extracted slice at each code is held to the row-cell
       limits of code 0, step and code 3. The generator checks the same for other N.
     - Not built yet: slice window bench and slice generator (section 4).
   * - S6
     - At code 0 the retiming latch stays open for a short time after CLK rises. W changed to
       3 at 20 ps reaches the selector at about 140 ps, after the code-0 tap rose at 100 ps, so
       CLKD rises, drops and rises again. A bench that steps W once per phase can miss it.
     - medium, because it needs a W change that violates the listed hold, which the promise
       of section 1.2 invites
     - A flop clocked by falling CLK on each W bit ahead of the retiming latch. The bench steps
       W finely through both CLK edges for every pair of codes.
     - Not built yet: ted_clkdly_2b, ted_clkdly_3b and the code-change bench, spec row
       clkdly_live_change (section 3).

3. Review of the rules for parts not built yet
==============================================

The rules of "Rules for Cells Not Built Yet" change the architecture plan, so they were given to
a further review, which read only the locked specification and the plan (the architecture plan
together with that note). Nothing was simulated. Every delay, capacitance and cost in this
section is an estimate of that review, based on a 5 ns period at 50 % duty, tw of about 100 ps
at code 0 and 400 ps at code 3, and an assumed 50 ns of circuit time per core-second.

Every fix below was folded into the rule named in the fix column, with existing rules keeping
their numbers and new rules taking new ones. No fix changes a locked row. V20 is fixed only in
part, because the locked ss corner names wcs RC and the flow's platform holds none. Every finding
stays open until the part that carries it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 24 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The S1 race bounded by E2 has a margin of a few tens of ps, which mismatch and a lower
       supply move. The mismatch bench and the minimum-supply bench place edges only around
       CLK rising, so a bit with 10 ps of margin at tt can fail over mismatch or at 1.0 V while
       false_errors_mismatch reads 0 and the first faulty supply lies below 0.9 V. Rerunning
       the whole E4 sweep per sample would cost about 44 core-minutes.
     - high, because a locked row passes without exercising the hazard
     - Two high-phase edges per code and direction in every mismatch transient and at every
       supply step (rule E5). The E4 sweep runs as one multi-cycle transient per code and
       direction (rule E4).
     - Not built yet: mismatch bench and minimum-supply bench (spec rows
       false_errors_mismatch and vmin_first_fault), window bench.
   * - V2
     - E2 asked only that the XOR change come after the WIN fall plus the hold, and no arc
       gave the delay from CLK falling to the raw ERR. With about 140 ps against 120 ps, E2
       passes with 20 ps at tt, while mismatch on the difference is about 10 ps at 3 sigma
       and the XOR path slows more at a lower supply.
     - medium, because the generator accepts slices that the benches can fail later
     - A non-unate minimum-delay arc from CLK falling to ERR in ted_dfrbp_1 and in the
       relations table (rule E6). A margin of 30 ps at tt and 20 % of the shorter path at ss,
       which B3 reuses (rules E2 and B3).
     - Not built yet: Liberty of ted_dfrbp_1, slice generator, routed timing script of
       ted_pipe_soft.
   * - V3
     - C2 counted as missed any edge with Q wrong at the limit and no error, which drops the
       locked row's restriction to edges between the two boundaries, and it gave no expected
       value for an edge after the shadow boundary. An E4 edge at 1.5 ns was then a missed
       error on a correct cell, or, read with the restriction, could never be a false error,
       so E4 could not catch S1.
     - high, because the rule either fails a correct cell or cannot see its own fault
     - Every edge is classified by its time, with an expected value after the edges at 0 ns
       and 5 ns, and missed errors are counted only between the boundaries, as the locked row
       says (rules C2 and E4).
     - Not built yet: window bench, spec rows false_errors and missed_errors.
   * - V4
     - C3 required an error for every edge with Q later than the limit and none for an edge
       that meets setup, and both conditions change at the same edge time. The detector is a
       separate circuit whose threshold lands a few ps to either side at each code and corner,
       and the bisection of C4 probes that band finely, so one of two zero-limit rows fails.
     - high, because two independent thresholds must coincide
     - The Liberty setup is the larger of the push-out setup and the detector threshold plus
       a 10 ps guard. The error may rise in the guard band, false errors count only for edges
       that meet this setup, and missed errors only for edges with Q later than the limit
       (rules C3 and C5). The locked row false_errors does not define a correct capture, and
       C5 takes it as one that meets the published setup.
     - Not built yet: characteriser, ted_dfrbp_1 and window bench, spec rows false_errors and
       missed_errors.
   * - V5
     - The limit of C1 exists only at the two Liberty corners. At 1.1 V, tt and 25 C the
       clock-to-Q has already grown by about the whole push-out, so an edge even 1 ns early
       reads as a missed error and the first faulty supply lands near 1.1 V on a correct
       cell.
     - medium, because it breaks a stretch row and leaves C2 undefined between the corners
     - At every supply step the limit is that step's own clock-to-Q for an edge 1 ns early
       plus the push-out (rule C6).
     - Not built yet: minimum-supply bench, spec rows vmin and vmin_first_fault.
   * - V6
     - At code 3 the detector of C3 needs a strobe about 0.275 ns after CLK in every bit. The
       delay, a sampling latch, a comparator and a keeper take about 15 to 20 sites in a cell
       held to 58 sites that already contains a flop of about 29, and switch about 10 to
       15 fF per cycle against clock_energy. The keeper clear is a second race against the WIN
       fall.
     - medium, because it probably breaks two locked rows or needs a pin the plan lacks
     - The detector is costed in sites and switched capacitance before the cell is drawn,
       and the strobe moves to the slice header on a fourth spine if it does not fit
       (rule C7). The keeper clear joins the E2 check (rule E2).
     - The costing of C7 ran on a first draft (`make cost` at 2b3ad7f, "Rules for Cells Not
       Built Yet", section 1.3). Placed and not routed, the flop needs 65 sites with its
       detector, 60 with the strobe from the header and 40 without the detector, against 58,
       so the strobe moves to the header and the rest of the detector must shrink. Its
       pre-layout idle clock energy is 2.45 times the kit flop's. The template of
       ted_dfrbp_1 takes STROBE from the header and makes the rest of the detector a
       set-reset latch on ERR. Drawn at commit 30260a7, the flop takes 61 sites (110.68 um2)
       against 58, and bench clkq gives its extracted clock energy with idle data as 1.56
       times the kit flop's at tt, before ted_errlat_1 and the strobe spine are counted
       ("Rules for Cells Not Built Yet", section 1.4). Spec row area_dfrbp is missed, and the
       clock-energy bench of spec row clock_energy is not built yet.
   * - V7
     - The bisection of C4 converges on the master's metastable point, where Q can cross
       toward the new value before the limit and fall back later. Q then reads correct at the
       limit while the error rises, and a real error counts as a false one.
     - low, because only the last probes are exposed, though a zero-limit row can fail at
       random
     - A capture is correct only if Q holds its expected value from the limit until the next
       rising CLK edge (rule C2).
     - Not built yet: window bench.
   * - V8
     - The window bench needs the setup and clock-to-Q of ted_dfrbp_1 from build/lib/, but CI
       characterises the sequential cells after the first stage, so the bench would read the
       committed Liberty, which R6 forbids.
     - low, because it is an ordering fix
     - These arcs are characterised in the first CI stage ahead of the window bench, and the
       bench's slew and load are Liberty grid points (rule C1).
     - Not built yet: characteriser and window bench in the first CI stage.
   * - V9
     - The master of ted_sedff_1 is open until CLKD, so push-out bisection gives a negative
       setup (data up to about 0.125 ns after CLK still meets it) that depends on the
       separation used. F2 then forbids a keeper set that F1 requires, and a positive setup
       below the detector input delay (about 20 to 30 ps) has the same conflict.
     - high, because F1 and F2 contradict and the Liberty hides the masking window
     - The setup is bisected on ERR at a stated separation and must be positive and at least
       the detector input delay plus 10 ps, and F2 refers to it (rules F2 and F7).
     - Not built yet: characteriser, ted_sedff_1 and sedff bench, spec row
       sedff_false_errors.
   * - V10
     - A keeper clear made from a delayed CLK is also released about 40 to 60 ps after CLK
       rises, while the detector is enabled at once. A transition in that interval passes the
       master late but sets nothing, and at the shortest code most of the window is blind.
     - high, because the shortest code loses most of its detection window
     - The clear is asserted by the delayed falling edge and released at once by CLK rising,
       and it must be released before the detector is enabled at tt and ss (rule F5).
     - Not built yet: ted_sedff_1 and sedff bench, spec rows sedff_window and
       sedff_missed_errors.
   * - V11
     - F6 gave no point spacing, no direction and no definition of a missed error, and left
       out codes 1 and 2, so the bench's probe count could not be stated.
     - low, because it is an omission
     - Points 100 ps apart and 5 ps apart near CLK and CLKD rising, both directions, one
       transient per code and direction, and a definition of a missed error (rule F6). Codes
       1 and 2 are included as well, because the locked row names no code.
     - Not built yet: sedff bench, spec row sedff_missed_errors.
   * - V12
     - Ordered pairs at 5 ps per cycle over the whole sweep cost about 284 to 362 us of
       circuit time over both corners, or 47 to 60 minutes of the 2-core budget, against an
       18-minute share for every bench and a 30-minute limit per bench run.
     - high, because this one bench is larger than the whole signoff share
     - Unordered pairs with W toggling every cycle, 5 ps steps only near the two sensitive
       instants and 50 ps elsewhere, and fewer pairs at ss, about 37 us or 6 minutes. The
       counts are fixed once the rate is measured on the first ted_clkdly_2b (rule K3).
     - Not built yet: code-change bench and its probe count in the CI stage table.
   * - V13
     - K4 counted only VDD/2 crossings. A runt that turns back at 0.4 V, near the threshold of
       the shadow latches' clock inverters, was not counted although the locked row names
       runt pulses, and a slow edge with a little coupling could count twice.
     - medium, because the check can pass a forbidden runt and fail a clean edge
     - Any excursion of more than 10 % of VDD that the cycle's two edges do not explain is a
       glitch, and edges are counted with 30 % and 70 % hysteresis (rule K4).
     - Not built yet: code-change bench, spec row clkdly_live_change.
   * - V14
     - With K1 a code reaches the tap selector only after a falling CLK edge. A transient
       that measures the first rising edge sees the same power-up code for every W, so the
       benches that set W and the characteriser's tw arcs read one code four times,
       window_step and clkdly_monotonic fail on a correct cell, and the swapped-select fault is
       caught for the wrong reason.
     - medium, because it touches every bench that sets W and is easy to miss
     - W is held from t = 0, a falling CLK edge and the fall of the slowest tap pass before
       the first measured edge, and every run checks that the codes give different delays
       before it bisects (rule K5).
     - Not built yet: every bench that sets W, and the characteriser.
   * - V15
     - L1 took the offset from the row-cell bench, where both clocks have slews of about 30 to
       50 ps, while the slice and block clocks have 100 to 200 ps that differ between CLK and
       CLKD. The setups of the main flop and shadow latch move by 10 to 30 ps over that range,
       so a computed window of 65 ps at code 0 can be 40 ps at a bit.
     - medium, because the error is as large as the margins
     - The row-cell bench measures the offset at two slews per clock that bracket the slice
       and block slews, and each bit's offset is interpolated at its own slews (rules L1 and
       B1).
     - Not built yet: row-cell window bench, slice window bench, routed timing script of
       ted_pipe_soft.
   * - V16
     - L3 placed the late edge at the late end of the guaranteed window measured from the CLK
       arrival, but L2 guarantees a width and not a position. An edge 60 ps after CLK lands
       about 40 ps past the shadow boundary of a slice that just meets the spec and counts as
       a missed error, and an edge on the boundary sits on a metastable point.
     - medium, because it fails a correct slice or probes a metastable point
     - The late edge is placed at the row-cell main boundary plus the least window that L2
       allows at that code, less 10 ps (rule L3).
     - Not built yet: slice window bench, spec row slice_missed_errors.
   * - V17
     - L2 was a pytest on figures of the slice bench, but pytest runs before signoff run.
       L4 needs the row-cell offsets, which only the window bench in signoff produces. The
       test then reads stale figures, and the generator would read committed results, which
       R6 forbids.
     - medium, because the check either judges stale data or cannot run
     - The L2 check runs after signoff run and fails CI (rule L2). The offsets are a table
       committed with the generator, like the rule table, and a check after signoff run
       compares it with the fresh bench output (rules L4 and L6).
     - Not built yet: slice window bench, slice generator and the CI step after signoff run.
   * - V18
     - L5 moved D only at the bit farthest from the header, so the E2 race was tried at one
       bit in eight and never with the bus switching. The spine of an 8-bit slice adds under
       1 ps, so local load and supply noise matter more than distance.
     - low, because the bits of an 8-bit slice are alike
     - D of every bit changes in every cycle of the transient (rule L5).
     - Not built yet: slice window bench, spec row slice_false_errors.
   * - V19
     - B3 asked WIN to rise no earlier than CLKD plus the shadow-to-XOR delay. In the plan's
       own topology WIN rises about 0 to 30 ps after CLKD against 75 to 85 ps for the shadow
       latch and XOR. In ted_pipe_soft only a delayed WIN net could meet that, which moves the
       WIN fall as well and uses up the E2 margin. The delay gains nothing, because on-time
       data does not move the XOR before WIN rises.
     - high, because signoff routed of ted_pipe_soft would fail on a correct design
     - WIN must rise after CLKD at the paired flop, and its fall keeps the E2 condition with
       its margin (rule B3).
     - Not built yet: routed timing script of ted_pipe_soft.
   * - V20
     - The review took the flow's ihp-sg13g2 platform to hold only the typical Liberty and one
       RC set, so the ss run of B4 would mix ss TED models with typical cells and wires,
       which is not the locked ss corner (wcs res and cap).
     - medium, because the routed check at ss does not use the locked corner
     - In part. The platform lists the slow kit Liberty (sg13g2_stdcell_slow_1p08V_125C.lib
       in SLOW_LIB_FILES), and the ss run loads it (rule B4). It holds one set of layer RC
       values (setRC.tcl) and one OpenRCX rule file, so no wcs RC exists to load. The ss run
       keeps that RC and the datasheet says so. The locked corner cannot be changed, so the
       RC part stays open.
     - Not built yet: the ss run, which is part of the routed timing script. ted_pipe_soft is
       routed now and passed signoff routed (DRC and LVS) in the .ci/run of commit e104066,
       with the flow's own timing at the typical corner only.
   * - V21
     - B1 held ted_sedff_1 to the offset and limits of ted_dfrbp_1, but its window is the
       masking interval, with its own offset and its own row sedff_window, so a soft-edge flop
       20 to 40 ps narrower at code 0 could pass.
     - low, because few instances are involved, though it is a false pass
     - ted_sedff_1 takes its offset from the sedff bench and has its own limits from
       sedff_window (rule B1).
     - Not built yet: sedff bench, routed timing script of ted_pipe_soft.
   * - V22
     - Case analysis on W ties the W pins, so the setup and hold of W against CLK falling are
       never timed when logic in ted_pipe_soft drives W.
     - low, because W is often static
     - One further timing run per corner with W free and every CLK-to-CLKD arc enabled
       (rule B5).
     - Not built yet: routed timing script of ted_pipe_soft.

The review also tried the cases in the following table against each rule group and found that
they hold.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Group
     - Cases that held
   * - E
     - E1 agrees with the recovery and removal of RESET_B against GATE falling. The WIN driver
       of E3 delays both WIN edges alike, which only shortens the open time of the error latch,
       and at code 3 the error path still leaves more than 1 ns of the half period at tt and
       ss. For an E4 edge after CLK falls the XOR follows D through the master later than the
       change that CLK causes, so the worst case is an edge settled just before CLK falls, and
       100 ps spacing reaches it.
   * - C
     - An edge 1 ns early has the Liberty clock-to-Q at tt and ss, inside the push-out, so C1
       never fails an on-time edge at the two corners. Placing the main boundary at the
       push-out point widens the measured window by only about 10 to 20 ps, so it cannot fail
       window_code0 by itself.
   * - F
     - Next-cycle data that meets the hold against CLKD arrives after the F1 enable has ended.
       A late window edge sets the keeper at most about 50 ps after CLKD, while the output
       latch stays open at least 1.3 ns longer at code 3. The reset of F3 is consistent with
       the reset-release bench.
   * - K
     - A new code reaches the retiming latch at about 2.75 ns and passes only after 2.9 ns,
       when every tap is low. The error-path check keeps the slowest tw below T/2, so the
       slowest tap is still high when CLK falls. W0 and W1 arriving 100 ps apart around CLK
       falling give one cycle of a valid intermediate code and no runt. A metastable K1 flop
       has 2.5 ns to resolve, against a time constant of a few tens of ps.
   * - L
     - In the 8-bit slice the spine adds under 1 ps, so the spread is set by the separation at
       each bit, which L1 reads per bit. At 64 bits the spine delay to the far bit is about 40
       to 50 ps, which the driver and spine model of L4 covers at both corners.
   * - B
     - At code 3 the error path fits in the half period with more than 1 ns to spare, so B2
       does not bind before the maximum of B1. The eight timing runs of B4 take seconds each,
       inside the place-and-route share.

4. Repairs of the first trial of the generator
==============================================

The generator was tried with bad input, and its geometric check was scored against layout
mutants of ted_or4err. The table below carries the nine cases of that trial, each with its fix
and the tests that cover it. Every test named here passed in the .ci/run on a fresh clone of
commit 05a0677 (449 pytest tests). Severity is not given by the trial, and the column holds the
effect on a user.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A size off the 5 nm grid (wn_in 0.3333 um for ted_dly_2) built, and the kit's DRC then
       failed on off-grid Activ and GatPoly.
     - bad layout passed the own check
     - The schematic step refuses every size that is not a whole number of grid steps of the
       rule table, and the geometric check holds every vertex and label position to that grid.
     - tests/test_bad_input.py (size off grid, grid limit at 0.300, 0.301, 0.305 and 0.2995 um);
       tests/test_geomcheck.py (1 nm off in x and in y on each kind of shape)
   * - 2
     - A template net with one terminal (a gate or a drain renamed to undefined_net) built and
       passed every check, because the layout followed the same wrong schematic.
     - wrong cell signed off
     - The schematic reader refuses an internal net with a single terminal and a gate net that
       nothing drives.
     - tests/test_bad_input.py with tests/cases/ted_dly_2_gate_alone.cdl.tmpl,
       ted_dly_2_drain_alone.cdl.tmpl and ted_dly_2_gate_undriven.cdl.tmpl
   * - 3
     - DrawError, LefError, OSError, a garbled placement and a template with a lone or empty
       brace printed tracebacks, and some left build/cdl, place and route behind.
     - failed build looked done
     - Every error of a step reaches the user as one line naming the cell and the file, and the
       outputs of every step of the run are removed. Lengths outside 0.13 to 0.36 um stop at
       the schematic.
     - tests/test_bad_input.py (each error class at each step, unequal L on one gate, L 1.0 um,
       a file in place of build/gds, a refused write, four garbled placements, lone brace,
       empty placeholder)
   * - 4
     - A step run alone took stale inputs: a layout replaced after the check got a LEF, and
       sizes edited before the schematic and LEF steps gave a LEF of the old layout.
     - stale view released
     - Each step records the SHA-256 of its output and inputs in build/steps/, and a step checks
       that chain back to the template, sizes and rule table before it runs.
     - tests/test_records.py (replaced layout, edited sizes before schematic,lef and before
       place, another rule table, garbled and missing records)
   * - 5
     - Two builds into one build/ crashed in about half of the trials on shared scratch names.
     - build crashed
     - Scratch files are made by mkstemp beside their target.
     - tests/test_records.py (four trials of two builds at once, byte for byte against one
       build)
   * - 6
     - The geometric check missed a pin 10 nm out of its Metal1, poly 0.04 um from Activ and
       Metal3 inside a cell.
     - bad layout passed the own check
     - New checks of grid, Gat.d, pin shapes inside their metal, labels on pins, the cells'
       own layer set, and pSD.c and pSD.d, which the mutation run showed missing.
     - tests/test_geomcheck.py (each limit just past and at, least values in both orders, the
       three mutants of the trial on a built ted_or4err); make mutants at 1d43bb7 caught 28 of
       30 with seed 1 and 28 of 30 with seed 1220, and the four survivors are on
       signoff/pending
   * - 7
     - The delays in cells/sizes.toml came from decks that were not kept.
     - figure without a run
     - benches/sizing holds both decks, and make sizing runs them. The comments quote the run
       of db4b5c0.
     - tests/test_sizing.py (one arc against the characteriser on the same schematic, garbled
       and missing measures, missing deck and schematic)
   * - 8
     - The kit's ngspice init builds model paths from $PDK_ROOT/$PDK, and PDK names another kit
       here.
     - wrong models
     - Every deck takes $PDK_ROOT/ihp-sg13g2 by name, and no project file reads PDK.
     - tests/test_sizing.py (a sizing deck with PDK=nokit), tests/test_characterise.py
       (leakage with PDK=nokit), tests/test_kit_name.py (scan of the project files)
   * - 9
     - An empty ihp-sg13g2 folder under PDK_ROOT still built, because the build read only the
       committed rule table.
     - views of an unknown kit
     - The rule table records the SHA-256 of the four kit files it is made from, and build and
       characterise stop when one is missing or differs.
     - tests/test_cli.py (empty kit folder, each of the four files changed, a copy that
       passes, garbled digests); tests/test_rules.py (table against a fresh run)

5. Repairs of the second review
===============================

The characterisation side and the routed block were tried as a new user would try them, and fed
bad input. The table below carries the twelve cases of that review, each with its fix and the
tests that cover it. The tests of cases 1 to 10 were copied into a work tree of commit d7ea78d,
the commit that the review tried, and run there. Each test of a failing input fails there. The
tests that hold a value just inside a limit, or a good input beside the failing one, pass there
as well, and so do the two named in rows 2 and 5.
Every test named here passed in the .ci/run on a fresh clone of commit f7cb63c (530 pytest
tests). Severity is again the effect on a user.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - Input capacitance integrated the input current over the whole edge window and kept the
       largest figure over the grid, so it took in the first stage's Miller charge. Rise and
       fall agreed within 0.1 % (ted_dly_2 A at tt: 1.683 and 1.681 fF), 38 to 40 % above an AC
       reading of the input.
     - pin load in timing too large
     - The charge is taken over the input's own ramp, rise and fall apart, at the fastest slew
       and smallest load of the grid. The Liberty gives ted_dly_2 A 1.250 and 1.225 fF at tt.
       At slews of 0.33 ns and above the charge over the ramp is close to the old figure, so
       rise_capacitance_range and fall_capacitance_range span the whole grid. signoff's arcs
       check compares the slow figure with the one at 18.6 ps and fails A of ted_dly_2 at tt
       and ss (factor 1.37 and 1.42 against its 1.35 in the .ci/run of f7cb63c), which stand
       on signoff/pending as 'tool:' rows.
     - tests/test_capacitance.py (pulses 0.5 ps inside and past the ramp end, a ramp 0.5 % and
       2 % longer than the window, side states and arcs in both orders for the figure and its
       range, pin A of both cells at tt and ss within 15 % of an AC reading at 10 MHz, missing
       and garbled readings); the AC tests fail on the Liberty of d7ea78d
   * - 2
     - One changed byte of cornerMOSlv.lib in a copy of the kit moved the fall delay of
       ted_dly_2 from 213.3 to 159.6 ps, and characterise exited 0, because the rule table
       recorded only the four layout files.
     - wrong Liberty released
     - The rule table records the SHA-256 of cornerMOSlv.lib, the five model files that it
       includes and the four OSDI files. Characterise and the sizing runner stop before any
       ngspice run with one line naming a missing or changed file, and each Liberty header
       lists the files and digests.
     - tests/test_cli.py (one byte changed in cornerMOSlv.lib, in an included model file and in
       an OSDI file, a missing included file, garbled and missing digests, headers from a kit
       copy that passes, build not affected), tests/test_rules.py, tests/test_sizing.py,
       tests/test_liberty.py; the build test passes on d7ea78d too, because that build never
       read the model files
   * - 3
     - An extracted netlist whose .subckt line listed B before A gave a Liberty with the data of
       A and B swapped, and exit 0, because the decks instantiate the cell by position.
     - wrong Liberty released
     - Characterise reads the ports of the extracted .subckt line and stops unless they are the
       schematic's ports in the same order.
     - tests/test_characterise.py with tests/cases/ted_or4err_subckt_b_first.txt;
       tests/test_netlist.py with tests/cases/subckt_lines.spice (continuation lines, upper
       case, two lines and none, a missing and an unreadable netlist)
   * - 4
     - A Liberty without the B to X arc of ted_or4err gave a Verilog model without that path,
       and a Liberty with another function gave a model of that function, both with exit 0.
     - wrong model released
     - The Verilog step compares each output's function by its truth table and the set of
       related pins and timing senses with cells/functions.toml, and stops on a difference.
     - tests/test_verilog.py with tests/cases/ted_or4err_without_b_arc.lib and
       ted_or4err_and_function.lib; an extra arc and a swapped sense
   * - 5
     - A `make corner` whose characterisation failed left its row in cells/corners.toml, and
       the rerun was refused with "already has corner". The refusals named the scratch file.
     - committed source half edited
     - `corner` characterises every built cell at the new corner first and appends the row only
       after the Liberty is written. The corner is checked against the table text in memory,
       so a refusal names cells/corners.toml.
     - tests/test_characterise.py (make corner with a build that lacks the extracted netlist);
       tests/test_cli.py with tests/cases/bad_commands.txt (a corner the table has, a vdd it
       refuses); the row of a corner the table has passes on d7ea78d too, whose refusal
       already named the table
   * - 6
     - SIGINT to characterise kept starting ngspice runs and exited with a traceback 75 to 85 s
       later.
     - run could not be stopped
     - The pool runs in threads, each waiting on its own ngspice process. SIGINT and SIGTERM
       cancel the jobs not started, kill every live ngspice run and end the command with one
       line and exit status 128 plus the signal's number. No Liberty is left, because the old
       one is removed when the run starts.
     - tests/test_characterise.py (SIGINT and SIGTERM during a run: one line, exit status, no
       Liberty, no ngspice process left in the build folder)
   * - 7
     - `characterise ted_or4err --corners tt` wrote a typical Liberty of ted_or4err alone, so
       verilog and compare then failed for ted_dly_2. `--corners tt,tt` ran two jobs into one
       folder, and `--jobs -1` and `--build README.md` ended in tracebacks.
     - cell dropped from a view
     - A run for some cells writes a library that keeps every other cell built in the folder,
       from its record of an earlier run, and stops first when that record is missing, garbled
       or made from another extracted netlist or corner. A cell or corner given twice, a count
       of jobs below 1 and a file as build folder stop with one line.
     - tests/test_characterise.py (one cell of two with the other kept, and its record
       missing, garbled and stale); tests/test_cli.py with tests/cases/bad_commands.txt
   * - 8
     - `make` characterised for minutes without a line of progress. The README gave
       `python3 -m ibslicegen`, which ends in a traceback outside .venv, and options had no
       help text.
     - first use failed
     - Characterise prints a line as each ngspice run finishes, with the count done and to do,
       and `make block` runs the flow's six steps one at a time and prints a line as each
       ends. The README names `.venv/bin/python -m ibslicegen`, and every option has a help
       text with its unit.
     - tests/test_characterise.py (one line per run in a one-cell run); tests/test_cli.py
       (help text of every option). The block's progress lines are seen in the CI log and no
       test reads them.
   * - 9
     - Files written through the atomic-write helper, and the GDS, got mode 0600 whatever the
       umask, because the mode of mkstemp was kept.
     - views unreadable by the team
     - The scratch file is created with mode 0666 less the umask, under a random name that
       O_EXCL keeps apart from every other process.
     - tests/test_records.py (umask 022 and 027, every file of a build)
   * - 10
     - `ibslicegen block` took NaN and -Infinity slacks from the flow's report into its summary.
     - figure without a value
     - A figure that is not a finite number stops the command with the key and the value.
     - tests/test_block.py with tests/cases/block_report_nan.json and
       block_report_minus_infinity.json
   * - 11
     - The README said that the kit's decap cells break M1.b, but the kit's DRC deck finds no
       violation on sg13g2_decap_4 and sg13g2_decap_8 alone, and no run of the claim was kept.
       The words come from the notes of `signoff help decks`.
     - figure without a run
     - The sentence is corrected. Plain fill stays, because decaps go in after routing, where
       the router does not space its wires from them, and the README names the run below.
     - The flow of `make block` at d7ea78d with FILL_CELLS="sg13g2_fill_1 sg13g2_fill_2
       sg13g2_decap_4 sg13g2_decap_8" and NUM_CORES=3 placed 497 decap cells, and gave the
       block figures of the plain-fill run. `signoff run --only routed` on it passed (no
       KLayout marker), and the kit's run_drc.py with --no_density gave 0 markers, the nearest
       Via1 pad 0.205 um from decap Metal1. run_drc.py with --no_density on each decap cell
       alone gave 0 markers.
   * - 12
     - `make mutants SEED=1220` at d7ea78d caught 21 of 30 mutants of ted_or4err.
     - bad layout passed the own check
     - None in the geometric check, because each of the nine survivors (mutants 3, 5, 6, 10,
       16, 24, 25, 27 and 28) passed drc and lvs in `signoff run signoff/ted.toml --only
       drc,lvs` with its GDS in place of the cell. Four leave the merged Activ unchanged, two
       cut a corner off the end of a diffusion away from every gate, and three move a tie
       contact within its tie. ted_or4err was redrawn since, and at 1d43bb7 the same seed
       caught 28 of 30. Its two survivors (mutants 25 and 27, each a tie contact moved within
       its tie) passed drc and lvs in the same way, and they are the review:mutant:seed1220 rows
       of signoff/pending now.
     - make mutants SEED=1220 and ten runs of `signoff run signoff/ted.toml --only drc,lvs` at
       d7ea78d, one on the real cell and one per survivor, and the same at 1d43bb7 with three
       runs

6. Repairs of the fourth review
===============================

A fourth review tried commit 75005af with bad input, interrupts, stale files in build/ and layout
mutants, and compared the input capacitance of the characteriser with the kit's own Liberty. The
table below carries its eleven cases, and case 12 a later fault of the characteriser. For cases
1 to 8 the new tests were copied into a work tree of 75005af and run there, and every test of a
failing input failed there. The exceptions are named in the row. Severity is again the effect on
a user.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - `make mutants SEED=5077` mutant 11 moved the VSS tie Activ of ted_or4err 60 nm right,
       past the cell edge. The geometric check passed it, and the kit's DRC failed it on pSD.c1
       and the abutment check on Act.b.
     - bad layout passed the own check
     - The check holds pSD.c1 (0.03 um) on every Activ inside pSD and outside NWell. Activ may
       not pass the left or right cell edge, and a corner that does not lie on the edge keeps
       half of Act.b (0.105 um) from it, so two cells keep Act.b across an abutment. The 84
       cells of the kit's sg13g2_stdcell GDS, read with klayout.db at d1520ab, draw their tie
       strips from edge to edge and keep every other corner that far.
     - tests/test_geomcheck.py (pSD.c1 at 30 and 25 nm, the edge rule at 105 and 100 nm on
       both sides, a tie 5 nm past either edge, a missing or split outline, least values in both
       orders, mutant 11 on a built ted_or4err); tests/test_mutants.py (seed 5077). Mutant 11
       and mutants 3, 4 and 22 of that seed, each in place of the cell, in `signoff run
       signoff/ted.toml --only drc,lvs`: mutant 11 fails drc on pSD.c1, and the other three
       pass both and are the review:mutant:seed5077 rows of signoff/pending
   * - 2
     - A template with Q twice on its .SUBCKT line, or two devices named MN1, built with exit 0,
       and a .SUBCKT renamed to ted_errlat_2 ended in a KeyError traceback.
     - wrong cell built
     - The CDL reader refuses a port named twice, a device name used twice and a subcircuit
       defined twice, comparing names without case as SPICE does. The schematic step and the
       cost command refuse a .SUBCKT whose name is not the template's cell. Each stops with
       one line that names the template and the name.
     - tests/test_bad_input.py with tests/cases/ted_errlat_1_port_twice.cdl.tmpl,
       ted_errlat_1_device_twice.cdl.tmpl and ted_errlat_1_renamed.cdl.tmpl, names that differ
       in case, a subcircuit defined twice and a costing template of another cell
   * - 3
     - Records of build/char edited by hand, a Liberty edited after characterisation, and a
       netlist extracted before the schematic changed were each taken as fresh, with exit 0.
     - wrong Liberty released
     - Every record of build/char carries the SHA-256 of its own content (record format 3).
       Each Liberty gets a record in build/steps with its digest and those of the records,
       extracted netlists and LEF it was made from, and compare and verilog check it first.
       Before a run, and for every kept cell, the characteriser compares the devices of the
       extracted netlist with build/cdl (widths summed by kind, gate, diffusion nets, bulk and
       L). Each refusal names the file and the command that remakes it.
     - tests/test_stale.py (an edited record, an edited Liberty with compare and verilog, a
       Liberty without its record, l_min 0.15 um built and not extracted, a kept cell with a
       stale netlist, widths 0.9999 and 1.0001 um, garbled records)
   * - 4
     - SIGINT 25 s into `build ted_dfrbp_1` was swallowed inside z3 and the build exited 0 228 s
       later. SIGINT 4 s into tools/mutants.py ended in a KeyboardInterrupt traceback.
     - interrupt ignored
     - For build, bench and cost, the signal handlers only record the signal, and a watcher
       thread interrupts z3 and CP-SAT, which no longer take SIGINT themselves. The build
       removes the outputs of its steps and exits 128 plus the signal's number with one line.
       SIGINT or SIGTERM 25, 150 and 200 s into `build ted_dfrbp_1` at commit 01d1112 ended it
       within 0.4 to 0.8 s with no file left. Mutants are written into a scratch folder and moved into place
       only after the last one is checked.
     - tests/test_cli.py (SIGINT during place and SIGTERM during route of a real build of
       ted_dfrbp_1, a signal inside a z3 run and a CP-SAT run); tests/test_mutants.py (SIGINT
       and SIGTERM on a real run, earlier results kept). The z3 and CP-SAT tests use the new
       interrupt module and were not run on 75005af, where the build test exits -2 and -15.
       The check step does not poll, and a signal during it waits for it to end (1.7 s at
       most in one build of ted_dfrbp_1 at 01d1112 with timing prints added, which were not
       kept).
   * - 5
     - `make cost` failed on a clean clone, because the detector of ted_dfrbp_1_draft (20 gate
       columns) and of its header-strobe variant (17) formed one section, past the 12 that
       are arranged exactly, and the message named neither template.
     - documented target failed
     - The detector of both drafts is split under three ruled titles, with the devices
       unchanged. A section past the limit stops with the template, the section title and its
       first and last device.
     - tests/test_costing.py (the cost command on every template of cells/costing, the
       merged detector, and a largest section of 8 columns against limits of 7 and 8)
   * - 6
     - `pn --build README.md` and `mutants --out README.md` ended in NotADirectoryError
       tracebacks.
     - first use failed
     - Every bench runner and tools/mutants.py check their paths before anything runs and stop
       with one line, and any other OSError of a runner is one line too.
     - tests/test_pn.py, test_sizing.py, test_costing.py and test_clkq.py (a file given as a
       folder and a folder as a file for each runner); tests/test_mutants.py (--out on a file
       and below a file, --count 0, a cell that is not a plain name)
   * - 7
     - A failed `verilog` left the earlier model of the cell in build/verilog.
     - stale view released
     - verilog removes the models of its cells first and writes all of them or none, and a
       failed characterise removes the Liberty of its corners.
     - tests/test_stale.py (a Liberty that the verilog step refuses, and a missing Liberty)
   * - 8
     - A changed kit model file was refused with the advice to run `make rules`, which would
       record the changed file as good.
     - wrong kit accepted
     - The message names the file, says that the kit differs from the one that the rule table
       recorded, and warns that `make rules` would record the changed file as good.
     - tests/test_cli.py (a changed cell LEF with build and a changed cornerMOSlv.lib with
       characterise)
   * - 9
     - The characteriser, pointed at kit cells, gave sg13g2_or4_1 0.75 to 0.84 times the
       capacitance of the kit's Liberty on every pin and edge, below the kit's own ranges.
     - pin load in timing too small
     - The charge is taken from the start of the input edge to its 50 % crossing, the
       capacitor that gives the driver the same delay, and the Liberty gives its mean over the
       grid. `make capacitance` sets the figure of five kit cells beside the kit's. In its run
       at 4cb3d1b four of 20 pin edges are within 10 %, and the spread over the grid is within
       0.94 to 1.11 of the kit's on 19 of 20. No window or grid point meets 10 % on every pin,
       and the kit's own schematic netlists meet it on 15 of 20 (the same script at 4b78c78),
       so the rest is laid to the extracted netlists.
       The misses are listed in the README, section 4.
     - tests/test_capacitance.py (pulses 0.5 ps either side of the threshold and of the edge's
       start, a threshold at 0.995 and 1.01 of the ramp, the grid mean and a missing grid
       point); tests/test_kit_capacitance.py (garbled and missing kit figures and ngspice
       tables, the farthest ratio and spread in both orders, 10 % just inside and past, and a
       live run of the kit flop's CLK); make capacitance at 4cb3d1b
   * - 10
     - The delays of ted_errlat_1 in the README were pre-layout, 16 to 19 % below the extracted
       cell's, and the opening paragraph said that ted_dfrbp_1 had Liberty and Verilog.
     - figure without its netlist
     - `make sizing-extracted` runs the sizing decks of ted_or4err, ted_dly_2 and ted_errlat_1
       on their extracted netlists after checking the port order, and the README gives the
       extracted delays beside the pre-layout ones and names the netlist of every delay. The
       same deck on the extracted ted_dfrbp_1 fails seven level checks, for a cause not found
       yet, and the flop is left out of the target.
     - make sizing-extracted at 2e3529e; tests/test_sizing.py (a missing netlist, ports in
       another order, sections that alter devices by name left out)
   * - 11
     - In the fresh-clone CI run of 75005af, pytest took 1350 s of wall time and 1412 s of one
       core against its 3-minute share of the two-core budget, and the fixture that built every
       cell again took about 250 s of it.
     - CI budget overrun
     - Tests that inspect a built cell read the build stage's folder and fail when a cell there
       is missing, differs from its step records or is older than the build's code. pytest
       runs on every core (pytest-xdist) and counts as a parallel stage. The sizing, detector,
       costing, P/N and clock-to-Q decks step at most 5 ps instead of 1 ps, which moved no
       delay by more than 0.5 ps, and CP-SAT is imported only where it solves. The stage
       table prints each stage's part of the estimate against its share.
     - tests/test_cells.py (a fresh build, a missing layout, a changed LEF, other sizes, a
       build older than the code); tests/test_stages.py (a share just past its minutes, the
       stages of one share added). The .ci/run of 6a86c8d counted pytest at 351.6 s (703.1
       core seconds) against its share of 180 s, so the case stays open, and the two-core
       estimate came to 22.3 min against 46.4 min at 75005af
   * - 12
     - Eight transition entries at input slews of 0.64 ns and more and 1 fF missed 5 % or 2 ps.
     - output slew too slow
     - The largest step follows the fastest output edge of the load.
     - tests/test_second_simulation.py; tests/test_characterise.py
