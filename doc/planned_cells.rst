==============================
Rules for Cells Not Built Yet
==============================

The parts in this note are not built yet. Each of them must meet the architecture plan and, in
addition, the rules below, which follow from cases S1 to S6 of the design review table,
section 2. The rules describe what each part has to do and how it will be judged. They do not
describe anything that exists now, and no number here has been simulated.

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
     - At every bit, the earliest XOR change after CLK falls at the flop (CLK to master node,
       node buffer and XOR) comes later than the latest WIN fall at the error latch plus the
       hold of E1. It is checked at tt and ss.
     - Slice generator for the requested N, before anything is written, next to the error-path
       check
   * - E3
     - The slice header holds a WIN driver sized for N bits so that E2 holds up to 64 bits.
       WIN is never driven by the AND of ted_clkdly alone into a loaded spine.
     - Slice generator, slice Liberty
   * - E4
     - The window bench also sweeps D through the whole CLK high phase, in both directions,
       up to tw past the falling edge, with points at most 100 ps apart. Any rise of the error
       latch output after a correct capture is a false error.
     - Window bench, spec row false_errors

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
       accepts when it bisects the setup arc. An edge that meets setup then always passes.
     - Characteriser, window bench
   * - C2
     - Q is read at the clock-to-Q limit, not at the end of the cycle. An edge with Q wrong at
       the limit and the latched error at 0 is a missed error. An edge with Q correct at the
       limit after which the error latch output rose is a false error. This reading keeps the
       wording of the locked rows false_errors and missed_errors.
     - Window bench, spec rows false_errors and missed_errors
   * - C3
     - ted_dfrbp_1 raises the latched error for every edge whose Q is later than the limit,
       and for no edge that meets setup. The detector must act at every code. Sampling the
       master node when WIN rises is not enough, because at code 3 the master has settled
       long before.
     - Window bench at every code, spec row missed_errors
   * - C4
     - The window bench finds the main boundary on the clock-to-Q limit of C1 and counts
       missed errors from that boundary to the shadow boundary as in C2.
     - Window bench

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
     - An edge that met setup against CLK rising must not set the keeper, even while it is
       still passing through the master when CLK rises.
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
     - The output latch closes before the keeper clear starts. Both follow the falling CLK
       edge, so the clear is taken late enough to meet the hold of the output latch at tt and
       ss.
     - Liberty of ted_sedff_1, sedff bench
   * - F6
     - The bench sweeps D through the whole cycle at the shortest and the longest code and
       counts errors at every instant.
     - sedff bench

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
     - For every ordered pair of codes (12 for ted_clkdly_2b, 56 for ted_clkdly_3b) and for
       each CLK edge, the code-change bench runs one multi-cycle transient in which W switches
       between the pair once per cycle. The change moves by at most 5 ps per cycle, from
       300 ps before the CLK edge to 300 ps after the matching edge of the slowest tap.
     - Code-change bench, probe count in the CI stage table
   * - K4
     - A glitch is any crossing of VDD/2 on CLKD or WIN beyond one rising and one falling
       crossing per cycle.
     - Code-change bench, spec row clkdly_live_change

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
       from the spread transient, plus the difference between window and separation in the
       row-cell window bench at the same code and corner. No bisection per bit is added, to
       keep the bench inside the limit of the design review of the architecture plan, finding
       R9.
     - Slice window bench
   * - L2
     - Every bit meets the row-cell limits: at least 60 ps at code 0, at least 40 ps more per
       code step, and at most 1200 ps at code 3 (rows window_code0, window_step and
       window_code3). The locked slice limits have no such row, so the bench reports these
       figures and a test holds them to the row-cell numbers.
     - Slice window bench, pytest
   * - L3
     - In the missed-error transient, the late edge of bit k is placed near the late end of
       the window that L2 guarantees, measured from the CLK arrival at that bit. It is not
       placed between the slice's own measured boundaries, so a narrow window shows up as a
       missed error.
     - Slice window bench, spec row slice_missed_errors
   * - L4
     - For any N, the slice generator computes the CLK, CLKD and WIN arrival at every bit
       from its driver and spine model at tt and ss, and applies L2 and E2 before it writes
       anything.
     - Slice generator, generator tests at 8 and 64 bits
   * - L5
     - In the multi-cycle transient of each code, D of the bit farthest from the header
       changes at a different point of the high phase in each cycle, at most 100 ps apart,
       and any rise of the slice ERR after a correct capture is a false error.
     - Slice window bench, spec row slice_false_errors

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
     - At every ted_dfrbp_1 and ted_sedff_1, the CLK-to-CLKD separation at its own pins has a
       minimum and a maximum per code, set so that the window found as in L1 meets L2.
     - Routed timing script of ted_pipe_soft
   * - B2
     - The maximum separation also keeps the error path of the architecture plan, section
       1.2, inside half the period with the arrival times at the pins.
     - Routed timing script of ted_pipe_soft
   * - B3
     - At every ted_errlat_1, WIN rises no earlier than CLKD at the paired flop plus the
       shadow-to-XOR delay, and falls early enough to meet E1 against the XOR change that
       follows CLK falling at that flop.
     - Routed timing script of ted_pipe_soft
   * - B4
     - The limits of B1 to B3 are part of the soft form's constraints. They are checked on the
       routed block with propagated clocks, with each code set by case analysis on W, at tt
       and ss, and a violation fails signoff routed.
     - signoff routed of ted_pipe_soft
