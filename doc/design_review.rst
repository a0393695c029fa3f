===================
Design Review Table
===================

This table holds every finding that changed the design of ibslicegen. For each finding it gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Section 1 carries findings R1 to R12 of the design review of the architecture plan, whose
fixes are in the second version of the plan. Section 2 carries cases S1 to S6 of a later review,
which read only the plan and the locked specification. Nothing was simulated for S1 to S6,
because none of the cells involved exists yet, and each verdict in section 2 comes from reading
the plan.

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
     - Not built yet: reset-release bench (spec row reset_release) and the recovery and
       removal arcs of ted_dfrbp_1 in signoff.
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
     - In part now. CI rebuilds every view under build/ from source on a clean clone, and
       signoff compares the rebuilt LEF in its [[rebuilt]] check. Not built yet: the
       Verilog writer and the characteriser, which carry the Verilog-after-Liberty order.
   * - R7
     - At code 0 with data settled 0.5 ns early, the shadow holds the new value while Q still
       waits for its clock-to-Q (about 0.25 ns). An XOR taken from Q then sends a 0.15 to
       0.25 ns pulse through the open error latch every cycle.
     - high
     - ERR is the XOR of the master-latch node and the shadow node, and the error latch is
       gated by WIN = CLK AND CLKD.
     - Not built yet: window bench, with false errors counted at every instant of the cycle
       (spec row false_errors).
   * - R8
     - Bisecting four codes, two boundaries and two data directions (160 probes of 3 s) for
       each of 30 mismatch samples costs 288 core-minutes, or 36 minutes on 8 cores.
     - high
     - Each mismatch sample runs one multi-cycle transient with a fixed set of edges and
       codes. Bisection runs at nominal only, bracketed from the committed result.
     - Not built yet: mismatch bench (spec row false_errors_mismatch) and its probe count. The
       CI stage table exists but has no probe count yet.
   * - R9
     - The whole extracted 8-bit slice has about 760 transistors at 25 s a probe, so bisecting
       every bit at every code takes 67 minutes at one corner, past the 30-minute bench limit
       of signoff.
     - high
     - The spread comes from arrival times in one transient per code, and missed errors from
       one multi-cycle transient per code.
     - Not built yet: slice window bench and its probe count. The CI stage table exists but has
       no probe count yet.
   * - R10
     - Characterisation on the kit's grids needs about 14,000 probes for two corners
       (130 core-minutes), which is 65 minutes on 2 cores before anything else. The plan's
       35-minute and 60-minute budgets also disagreed.
     - high
     - One budget on 2 cores, serial time plus half the core time below 50 minutes, with a
       share per stage. The characteriser uses .control loops and bracketed bisection.
     - The CI stage table, printed by .ci/run on every run with wall and core time per stage.
       The characterisation and bench stages and the probe counts do not exist yet, so the
       table covers only the stages that run now.
   * - R11
     - A minimum-supply search over four codes and seven steps with 40 probes each, in one
       deck, takes 56 minutes serially, past the 30-minute bench limit.
     - medium
     - The bench runs its probes as a pool of ngspice jobs, each step bracketed from the
       previous supply step.
     - Not built yet: minimum-supply bench and its probe count. The CI stage table exists but
       has no probe count yet.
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
     - Not built yet: ted_errlat_1 Liberty, slice header and generator, window and slice
       window benches (section 1.1).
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
     - Not built yet: soft form of the slice generator and signoff routed of ted_pipe_soft
       (section 5).
   * - S4
     - A D edge near the main boundary makes the master settle to the new value about 100 ps
       late. The shadow agrees, ERR stays 0, and Q is right but late enough that a next stage
       with 50 ps of slack captures the old value. The definitions of the architecture plan,
       section 1.3, count this as a pass and would charge a flag as a false error.
     - medium, because the corruption is silent but confined to a narrow band of arrival
       times at the main flop's boundary
     - A capture is correct only if Q arrives within a stated clock-to-Q limit, and ERR = 0
       beyond it is a missed error. ted_dfrbp_1 gets a detector for a slowly settling master.
     - Not built yet: ted_dfrbp_1 and the window bench, spec rows false_errors and
       missed_errors (section 1.2).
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
