# ibslicegen

ibslicegen generates timing-error-detection (TED) register cells for the IHP SG13G2 kit at
1.2 V. Every cell is drawn on the kit's 3.78 um CoreSite row from a CDL template, so it abuts the
kit's own cells and routes in a block like them. Each cell is built from source in the steps of
section 3, and the machine's `signoff` command judges the result against the locked
specification in signoff/ted.limits.toml.

Four cells of the library are built now, each with its schematic, layout, LEF and extracted
netlist. ted_or4err and ted_dly_2 also have Liberty at both corners of the specification and
Verilog. The error latch ted_errlat_1 and the double-sampling flop ted_dfrbp_1 have neither yet,
because the characteriser does not model sequential cells so far. The window delay and the
slices come later, and signoff/pending lists every part that is still open.

Every delay in this file names the netlist it comes from. A schematic figure is a pre-layout
run of the filled template, and an extracted figure is a run of the netlist with parasitics that
`signoff extract` writes from the layout. Where both exist, the extracted one is given.

## 1. Set-up and use

The project needs Python 3.11, the ihp-sg13g2 kit under `$PDK_ROOT`, and the `signoff` command
with the tools it drives (KLayout, Magic, Netgen, ngspice). Both commands below create the
virtual environment `.venv` from requirements.txt on first use.

| Command     | What it does                                                                          |
|-------------|---------------------------------------------------------------------------------------|
| `make`      | builds every view of every cell into build/ (schematic to LEF, and Liberty and Verilog where the characteriser models the cell) |
| `make test` | builds every view, routes ted_pipe_soft, runs pytest and `signoff run signoff/ted.toml` |

The generator's own commands run in that environment, as `.venv/bin/python -m ibslicegen
COMMAND`, because the system python3 lacks its packages. `.venv/bin/python -m ibslicegen --help`
lists the commands, and `--help` after a command gives each option with its unit.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off. While signoff/pending holds rows, the last
line is `SIGNOFF OPEN`, which means that every failing item is on that list, and no release is
cut.

## 2. Cells

The cells below are built today. Areas are the `area_um2` figures of the `signoff run
signoff/ted.toml` that `make test` made in the .ci/run of 2026-12-20 on a fresh clone of
commit 0ed51f4, and the kit's areas come from its LEF. A transistor pair is an NMOS and a PMOS
of one gate column, and the kit's cells are counted from their CDL in the same way.

| Cell         | Function                                   | Pairs | Sites | Sites per pair | Area (um2) | Kit cell, pairs, sites, sites per pair, area (um2) |
|--------------|--------------------------------------------|-------|-------|----------------|------------|----------------------------------------------------|
| ted_or4err   | X = A \| B \| C \| D, NAND2 of two NOR2     | 6     | 10    | 1.67           | 18.14      | sg13g2_or4_1, 5, 8, 1.60, 14.52                    |
| ted_dly_2    | X = A, two delay units                     | 4     | 8     | 2.00           | 14.52      | sg13g2_dlygate4sd1_1, 4, 8, 2.00, 14.52            |
| ted_errlat_1 | latch, transparent while GATE is high, RESET_B low clears Q | 7 | 12 | 1.71   | 21.77      | sg13g2_dlhrq_1, 10, 15, 1.50, 27.22                |
| ted_dfrbp_1  | flop on rising CLK, shadow latch on CLKD, ERR, RESET_B low clears | 35 | 61 | 1.74 | 110.68 | sg13g2_dfrbp_1, 17, 29, 1.71, 52.62          |

The area of ted_dfrbp_1 comes from `signoff run signoff/ted.toml --only
drc,lvs,pex,lef,abutment,original` at commit 30260a7, in which every drawn check passed for all
four cells. Its pairs are its 70 transistors counted two to a pair, as the kit's CDL is
counted. The cell is 61 sites against the 58 of area_dfrbp.

ted_errlat_1 has no Liberty or Verilog yet. Both come with the sequential characteriser, and
its logic, liberty, arcs and routed items stand on signoff/pending until then. Its D input
passes a transmission gate onto the stored node, a NAND with RESET_B holds the inverse, and a
clocked inverter feeds it back while GATE is low. The goals of signoff/ted.toml hold
ted_errlat_1 to 27.22 um2 and ted_or4err to 10 sites, and both are met.

The transistor sizes are in cells/sizes.toml. They were chosen by pre-layout ngspice runs at tt,
whose decks are in benches/sizing, one per cell. `make sizing` writes the schematics into
build/sizing/ and runs every deck there, and `make sizing-extracted` runs the decks of
ted_or4err, ted_dly_2 and ted_errlat_1 on their extracted netlists in build/extracted/. The deck
of ted_errlat_1 also checks the latch's function. The table below gives the worst arc of
ted_or4err and ted_dly_2 on the schematic at 18.6 ps input slew and 23.4 fF load, from `make
sizing` on a fresh clone of commit db4b5c0, at the sizes of cells/sizes.toml and at the sizes
that were set aside. It records the choice of sizes, which was made before layout.

| Cell       | Sizes                      | Worst arc         | Rise (ps) | Fall (ps) |
|------------|----------------------------|-------------------|-----------|-----------|
| ted_or4err | cells/sizes.toml           | C to X            | 168.3     | 170.2     |
| ted_or4err | NAND NMOS and PMOS 1.00 um | C to X            | 168.0     | 167.9     |
| ted_dly_2  | cells/sizes.toml           | A to X            | 198.0     | 198.1     |
| ted_dly_2  | slow stages at L 0.30 um   | A to X            | 275.3     | 283.1     |

The next table gives the extracted delays of the three cells at the same slew and load, with the
pre-layout figure of the same deck beside each. The extracted figures come from `make
sizing-extracted` at commit 2e3529e on the netlists that `make all` extracted at that commit,
and the pre-layout ones from `make sizing`, which cells/sizes.toml quotes. The function checks of
ted_errlat_1 were met on its extracted netlist in the same run.

| Cell         | Arc                   | Extracted rise / fall (ps) | Schematic rise / fall (ps) |
|--------------|-----------------------|----------------------------|----------------------------|
| ted_or4err   | C to X (worst)        | 156.4 / 158.3              | 168.3 / 170.2              |
| ted_dly_2    | A to X                | 219.7 / 218.2              | 198.0 / 198.1              |
| ted_errlat_1 | D to Q                | 209.7 / 210.6              | 181.1 / 181.6              |
| ted_errlat_1 | GATE to Q             | 241.7 / 219.6              | 203.2 / 189.1              |
| ted_errlat_1 | RESET_B to Q, falling | 196.7                      | 182.0                      |

The extracted ted_or4err is 7 % faster than its schematic, and the latch is 8 to 19 % slower.

ted_dfrbp_1 is the double-sampling flop, whose design is in "Rules for Cells Not Built Yet",
section 1.4. Its pins are D, CLK, CLKD, RESET_B, STROBE, Q, Q_N and ERR, where STROBE comes from
the slice header. Its template has ruled sections, so it is placed section by section (53 sites
before routing), and the router draws it only with Metal2 on its own tracks, spacing 39 column
pairs apart (section 3). The bench clkq of signoff/ted.toml runs the extracted cell beside the
extracted kit flop at 18.6 ps slew and 23.4 fF on Q. `signoff sim signoff/ted.toml clkq` on the
build of commit 30260a7 gave the figures below, and its wiring of 56.5 fF (pex) slows it far past
the 15 % of clkq_dfrbp, which stays on signoff/pending.

| Corner | ted_dfrbp_1 rise / fall (ps) | sg13g2_dfrbp_1 rise / fall (ps) | Ratio rise / fall | Clock energy, ours / kit (fJ) |
|--------|------------------------------|---------------------------------|-------------------|-------------------------------|
| tt     | 395.3 / 412.7                | 225.4 / 213.4                   | 1.75 / 1.93       | 36.8 / 23.6                   |
| ss     | 639.0 / 670.9                | 354.6 / 345.2                   | 1.80 / 1.94       | 30.0 / 19.1                   |

The clock energy is drawn in one 5 ns cycle with D at 0, from VDD and the clock sources (CLK,
and for ted_dfrbp_1 also CLKD and STROBE), and the kit's typical Liberty gives 249 ps rising and
224 ps falling for its flop at the same point.

Its deck in benches/sizing checks capture, reset while CLK is low, while CLK is high and while
CLKD is high, ERR at 0 V for on-time data and after reset, ERR for late data, and ERR held while
STROBE is high. Every such check was met in `make sizing` at commit 5375f6e, which gave CLK to
Q at 258.1 ps rising and 256.4 ps falling on the schematic with 23.4 fF on Q and on Q_N. The
extracted flop's clock-to-Q is the one of the clkq table above. The same deck run on the
extracted netlist (`benches/sizing/run.py --extracted build/extracted` at commit 5cb9a0b) fails
seven of its level checks, among them MASTER at 0.554 V 230 ps after RESET_B falls while CLK is
high and ERR at 0 V for late data. The cause is not found yet, so `make sizing-extracted` leaves
the flop out. After the decks, `make
sizing` runs benches/sizing/detector.py. It bisects the D arrival in 8 steps for the first edge
whose Q is later than the on-time clock-to-Q plus 10 %, and ERR must be high for it when STROBE
falls. In the same run ERR stayed at 0 V for that edge (setup 201.2 ps, Q at 284.6 ps), so the
detector misses late edges and `make sizing` ends with that failure. Review case S4 stays open
on signoff/pending.

The PMOS to NMOS width ratio of the flop's inverters, clocked inverters and transmission gates
comes from the study "P/N Ratio Study of ted_dfrbp_1", which `make pn` runs on the template at
tt and ss beside the extracted kit flop. The table below gives its sweep from `make pn` at
commit bd26ee9, on the schematic at 18.6 ps slew and 23.4 fF on Q, with the clock energy of one
5 ns cycle of idle data. The study chooses 1.6, where rising and falling clock-to-Q come closest
at both corners, and cells/sizes.toml holds its widths. Its signoff entry, which would print the
goal pn.ratio, waits in benches/pn/bench.toml (signoff/pending). At the 1 ps step of that run its
two corners would have added about 15 minutes to the two-core estimate of CI, and at the 5 ps
step of section 7 `make pn` takes about 300 core seconds.

| Ratio | tt rise (ps) | tt fall (ps) | tt energy (fJ) | ss rise (ps) | ss fall (ps) | ss energy (fJ) |
|-------|--------------|--------------|----------------|--------------|--------------|----------------|
| 0.5 | 437.7 | 236.7 | 12.46 | 697.9 | 379.2 | 9.97 |
| 0.6 | 392.5 | 235.7 | 13.18 | 620.7 | 376.0 | 10.54 |
| 0.7 | 359.9 | 236.0 | 13.90 | 566.7 | 375.5 | 11.12 |
| 0.8 | 336.9 | 236.9 | 14.61 | 529.1 | 376.6 | 11.68 |
| 0.9 | 318.4 | 238.8 | 15.32 | 499.4 | 379.3 | 12.25 |
| 1.0 | 304.1 | 241.1 | 16.02 | 476.7 | 382.8 | 12.81 |
| 1.1 | 292.9 | 243.8 | 16.73 | 459.2 | 387.1 | 13.38 |
| 1.2 | 284.0 | 246.8 | 17.44 | 445.4 | 391.8 | 13.94 |
| 1.3 | 277.2 | 249.9 | 18.14 | 435.0 | 396.8 | 14.51 |
| 1.4 | 271.5 | 253.2 | 18.86 | 426.2 | 402.2 | 15.08 |
| 1.5 | 266.8 | 256.7 | 19.56 | 419.1 | 407.8 | 15.64 |
| **1.6** | 263.0 | 260.4 | 20.26 | 413.5 | 413.7 | 16.20 |
| sg13g2_dfrbp_1, extracted | 222.7 | 211.8 | 23.61 | 350.6 | 342.7 | 19.14 |

At 1.6 the flop's pre-layout rising clock-to-Q is 18 % above the extracted kit flop's at tt,
past the 15 % of clkq_dfrbp before its own parasitics are added, and its clock energy is 14 %
below the kit flop's. The layout raises both by about half, as the clkq table above shows.

The decks find the kit through `$PDK_ROOT/ihp-sg13g2`, as every deck and script of the project
does. None reads the variable PDK, which names another kit on these machines.

The next table sets each cell that has a Liberty beside its kit counterpart at the typical
corner, at 18.6 ps input slew and 23.4 fF load. It was printed by `make compare` after the
.ci/run of 2026-12-20 on a fresh clone of commit 8e16862. The figures of our cells come from
that run's build/lib/ted_tt_1p20V_25C.lib, characterised on the extracted netlists, and those
of the kit's cells from its typical Liberty. Delay is the worst of every arc and edge, energy the worst rise_power plus fall_power
of one arc, and leakage the mean over input states.

| Cell                 | Area (um2) | Worst delay (ps) | Leakage (pW) | Energy (fJ) |
|----------------------|------------|------------------|--------------|-------------|
| ted_or4err           | 18.14      | 158              | 148          | 15.3        |
| sg13g2_or4_1         | 14.52      | 273              | 124          | 20.3        |
| ted_dly_2            | 14.52      | 220              | 117          | 20.0        |
| sg13g2_dlygate4sd1_1 | 14.52      | 190              | 187          | 25.4        |

The kit's figures are its Liberty's, not a simulation of its cells here. Section 6 of "Kit and
tool notes" found extracted simulations of sg13g2_or4_1 and sg13g2_dlygate4sd1_1 within 8 % of
that Liberty at this point. Our leakage counts the power drawn from the inputs held high as well
as from VDD, as signoff's arcs check does. ted_or4err is faster than sg13g2_or4_1 because its
inner nodes rise through two PMOS in series (NOR2) where the kit's cell, by its CDL, has a NOR4
with four. It takes two sites more, because it has six transistor pairs to the kit cell's five
and because the router widened two pairs of its columns to pass its nets.

## 3. Generator

A cell is built by `.venv/bin/python -m ibslicegen build [CELL ...]` in the steps below. Each
step reads only what earlier steps wrote under build/, so `--steps` can rerun any one of them
alone.

| Step      | Output                  | Method                                                             |
|-----------|-------------------------|--------------------------------------------------------------------|
| schematic | build/cdl/NAME.cdl      | cells/NAME.cdl.tmpl filled with cells/sizes.toml                   |
| place     | build/place/NAME.json   | devices folded to the row, paired into gate columns, split into leaves, each ordered by CP-SAT |
| route     | build/route/NAME.json   | z3 assigns Metal1 or Metal2 pieces between the terminal columns of each net, with branches down to the terminals |
| draw      | build/gds/NAME.gds      | klayout.db, using only values of the rule table                    |
| check     | build/check/NAME.txt    | independent widths, spaces, enclosures, grid, layers, pins and a KLayout netlist match |
| lef       | build/lef/NAME.lef      | abstract read back from the GDS                                    |

CP-SAT runs with one worker, seed 1 and a deterministic limit, and any status but OPTIMAL stops
the run. z3 runs with seed 1 in a context of its own with a resource limit, and unknown or
unsat stops the run.

A template with ruled section titles, such as that of ted_dfrbp_1, is placed section by
section. Every order and flip of the gate columns of a section, up to 12 columns, is checked
exactly for the fewest diffusion breaks, then the fewest columns crossed by the most nets, then
the fewest nets over a column whose NMOS and PMOS contacts carry one net, and then the fewest
crossings in all. The sections are ordered and mirrored the same way, and each is arranged
again with the nets that enter it from either side. A template without sections keeps the leaf
placement above. The router first solves with Metal2 on the Metal1 rows. Only where z3 proves
that model unsatisfiable does it solve a second one with Metal2 on its own tracks at the Metal2
pitch, seven between the contact rows and two beyond them, which branches on Metal1 reach
through a via at the track's height. The second model minimises the added width alone, with a
resource limit of 400 million, and ted_dfrbp_1 is the one cell that needs it.
`.venv/bin/python -m ibslicegen cost` places a template of cells/costing/ without routing it and
prints the sites it needs at the least spacing of every pair.

Each step also writes build/steps/NAME.STEP.json, which holds the SHA-256 of its output and of
every input it read: the outputs of earlier steps, and for the schematic the template, the
cell's entry in cells/sizes.toml and the rule table. Before a step runs, this chain is checked
back to the sources, so a layout replaced after the check or sizes edited after the schematic
stop the step with the name of the step to run again. Scratch files get names of their own in
each process, and two builds into one folder give the same files as one build.

The schematic step refuses a size off the 5 nm manufacturing grid of the rule table, a channel
length outside 0.13 um to the 0.36 um that a gate column takes, an internal net with a single
terminal and a gate net that nothing drives. It also refuses a port named twice on the
.SUBCKT line, a device name used twice (SPICE names ignore case) and a .SUBCKT whose name is not
the template's cell. Every error of a step ends the build with one line that names the cell and
the file, and the outputs of every step of that run are removed.

SIGINT or SIGTERM stops `build`, `bench` and `cost` within about a second, also inside a z3 or
CP-SAT run, because a watcher thread interrupts the solver instead of leaving the signal to it.
The outputs of every step of the run are removed, and the command exits with 128 plus the
signal's number and one line. The check step does not look for the signal, so a signal that
comes during it waits for it to end, which took at most 1.7 s in one build of ted_dfrbp_1 at
commit 01d1112 with timing prints added, which were not kept.

The row template follows the kit: rails of 0.44 um on Metal1 at y = 0 and 3.78 um, a substrate
tie under VSS and an NWell tie under VDD in every cell, and NWell and pSD drawn past the cell
sides as the kit's cells draw them. Metal3 and above are never used inside a cell.

An NMOS and a PMOS share a gate column. Their gate nets may differ, and such a split column
cuts the poly between two poly contacts, one above the other, as the enable devices of a
clocked inverter need. Two series stacks of opposite type that meet at one node (an NMOS and a
PMOS stack of a clocked inverter) are paired device by device from that node. Where the gate
nets differ at the node, the pairs are taken the other way round if that keeps the column at
the node whole, because two split columns beside one node would cross their clock nets. The
other devices are paired by gate net. Each leaf (the devices that share a diffusion net other
than a supply) is then ordered by CP-SAT for the most shared diffusions. Up to six leaves are
joined by trying every order and mirror, for the most shared boundaries and then the least
wiring, and more leaves are joined by CP-SAT for the most shared boundaries alone.

Columns are as close as the rule table allows. All figures below are for 0.13 um gates.

| Neighbours                                   | Centre to centre (um) | Set by                                  |
|----------------------------------------------|-----------------------|-----------------------------------------|
| gate and diffusion contact                   | 0.255                 | Cnt.f and the gate length               |
| two series gates, no contact between         | 0.395                 | a poly contact pad clear of the next gate (Gat.b) |
| the same, beside a split column              | 0.48                  | two poly pads side by side (Gat.b)      |
| the same, where the two diffusions differ    | 0.43                  | Act.c past one gate, Gat.d before the other |
| two contacts across one gate                 | 0.52 at least         | two Metal2 via pads (Mn.b)              |
| two contacts across a diffusion break        | 0.52                  | the same, and Act.b                     |
| a pair that carries Metal1 of two nets on one row | 0.41             | a Via1 pad beside a wire (M1.b), and V1.b |

The diffusion of a column is as tall as its device needs, and runs at least Act.c past its
gate. A device narrower than a contact (down to 0.15 um) keeps its own width under the gate,
and its diffusion widens to the contact on the outer row, with the contact moved out to keep
Gat.d from the gate's poly.

Metal1 runs on eight rows between the rails. The outer two, at y = 0.63 and 3.15 um, hold
the diffusion contacts next to the diffusion edges, and the inner six lie at the 0.34 um pitch
of two plain wires (M1.a and M1.b), 0.405 um from the outer rows so that a Via1 pad there
clears a wire of another net. Poly contact pads take inner rows that clear every diffusion by
Gat.d and Cnt.e.

z3 gives each net one piece per pair of neighbouring terminal columns, on Metal1 or Metal2 and
on any row, and a branch from each terminal up or down to its pieces, on Metal1 or Metal2. A net
whose two contacts share one column is joined straight. Every pair of shapes that may come
close (pads, Via1 pads, wires, Metal2 via pads, poly pads) is held apart by the rule of its
layer, from its drawn size and its distance. Close gate and contact pairs start at the least
spacing, and z3 may widen a pair to 0.41 um. It first keeps the count of widened pairs least and
then the wiring, with Metal2 counted three times. A pin is two Metal1 nodes of its net, above
one another or side by side, with no Metal2 over or beside them. The drawn Metal1 and Metal2 of
each net are closed by half their spacing rule, so that no notch of one net is narrower than
the rule.

The rule table ibslicegen/data/sg13g2_rules.toml is written by `make rules` from the kit's DRC
values, technology LEF, cell LEF and layer properties, and is committed with its generator. It
records the SHA-256 of each of these four files, and every build and characterisation stops
when one of them under `$PDK_ROOT/ihp-sg13g2` is missing or differs. The table also records the
SHA-256 of every kit file that ngspice reads: cornerMOSlv.lib, the five model files that it
includes in any of its sections (ngspice opens them all) and the four OSDI files.
Characterisation and the sizing runner stop before any ngspice run with one line naming such a
file when it is missing or differs, and a build, which reads none of them, does not check them.
The line says that the kit differs from the one the table was made from. Note that `make rules`
would record the changed file as good, so it is run only for a kit that is meant to replace the
recorded one.

## 4. Characterisation

`.venv/bin/python -m ibslicegen characterise` simulates the netlist that `signoff extract`
writes into build/extracted/, with the kit's PSP models, and writes one Liberty file per corner
of cells/corners.toml into build/lib/. The decks instantiate that netlist by position, so its
.subckt ports must be those of the schematic, in the same order, or the run stops. A line is
printed as each ngspice run finishes, with the count of runs done and to do. `.venv/bin/python
-m ibslicegen verilog` then writes build/verilog/ from the typical Liberty just written, and
stops when a cell's function or arcs in that Liberty differ from cells/functions.toml. The
committed copies in lib/ and verilog/ must equal the rebuilt ones, which signoff's rebuilt check
compares.

The corners are those of the specification.

| Corner | Models               | VDD    | Temperature | Library              |
|--------|----------------------|--------|-------------|----------------------|
| tt     | cornerMOSlv mos_tt   | 1.20 V | 25 C        | ted_tt_1p20V_25C     |
| ss     | cornerMOSlv mos_ss   | 1.08 V | 125 C       | ted_ss_1p08V_125C    |

The tables use the kit's index grids (slews 0.0186 to 2.5074 ns, loads 0.001 to 0.3 pF) and
thresholds (50 % delay, 20 to 80 % slew), and the input is a straight ramp whose 20 to 80 % time
is the index slew. One ngspice run holds the 14 transients of two slew rows of one arc, or the
operating points of every input state of one cell, in one `.control` block, so the models load
once per run. Runs use one thread each and go to a pool as wide as the machine (`--jobs`
narrows it), each in its own folder under build/char/. SIGINT (Ctrl-C) or SIGTERM ends every
ngspice run of the pool at once, and the command exits with 128 plus the signal's number and no
Liberty written. Every deck loads cornerMOSlv.lib and the OSDI models from
`$PDK_ROOT/ihp-sg13g2` by name and never reads `PDK`. The header comment of each Liberty file
lists the model and OSDI files by their path under the kit, with the SHA-256 that the rule table
records and the run checked.

The points below are not obvious from the Liberty itself.

| Figure | How it is measured |
|--------|--------------------|
| delay, slew | each input edge in turn, after the output has settled within 1 % of its rail; the slowest side state is kept where several sensitise the arc |
| energy | supply energy over the edge's window, less the resting power and, for a rising output, the supply's share of the load's charge |
| capacitance | charge delivered by the input source from the start of its edge to its 50 % crossing, over half the swing, for the rising and the falling input apart, as the mean over the 49 grid points; `capacitance` is the larger of rise and fall, and `rise_capacitance_range` and `fall_capacitance_range` span the whole grid and every side state |
| leakage | `op` in every input state, with the power drawn from inputs held high |

The input capacitance is the capacitor that would give the driving cell the same 50 % delay,
so the charge is counted from the start of the input's edge to its 50 % crossing. The Miller
charge that the first stage draws after that point does not delay the driver. The Liberty gives
the mean of that figure over the grid, and the ranges span its least and largest value over the
grid and every side state. For A of ted_dly_2 at tt this gives 1.255 fF rising and 1.276 fF
falling, within ranges of 1.095 to 1.373 fF and 1.139 to 1.374 fF, in the Liberty that the
.ci/run of commit 8e16862 wrote, which lib/ holds. The Liberty of commit
75005af took the charge over the whole ramp at 18.6 ps alone (1.270 and 1.244 fF). OpenSTA reads
the ranges, and its `get_property capacitance` of a pin gives the upper end.

`make capacitance` runs the same measurement on extracted kit cells and sets it beside the kit's
typical Liberty. The table below is its run at commit 8e16862 at tt, in fF. The ratio is ours
over the kit's, and the spread ratio is the width of our range over the grid against the width
of the kit's range.

| Cell                 | Pin | Edge | Ours  | Kit   | Ratio | Spread ratio |
|----------------------|-----|------|-------|-------|-------|--------------|
| sg13g2_or4_1         | A   | rise | 2.118 | 2.601 | 0.81  | 1.03         |
| sg13g2_or4_1         | A   | fall | 2.166 | 2.575 | 0.84  | 0.98         |
| sg13g2_or4_1         | B   | rise | 2.060 | 2.532 | 0.81  | 0.98         |
| sg13g2_or4_1         | B   | fall | 2.080 | 2.462 | 0.84  | 0.94         |
| sg13g2_or4_1         | C   | rise | 2.076 | 2.515 | 0.83  | 0.97         |
| sg13g2_or4_1         | C   | fall | 2.069 | 2.413 | 0.86  | 0.94         |
| sg13g2_or4_1         | D   | rise | 1.952 | 2.487 | 0.79  | 0.95         |
| sg13g2_or4_1         | D   | fall | 1.874 | 2.278 | 0.82  | 0.97         |
| sg13g2_dlygate4sd1_1 | A   | rise | 1.496 | 1.472 | 1.02  | 1.11         |
| sg13g2_dlygate4sd1_1 | A   | fall | 1.527 | 1.501 | 1.02  | 1.08         |
| sg13g2_inv_1         | A   | rise | 2.277 | 2.919 | 0.78  | 0.96         |
| sg13g2_inv_1         | A   | fall | 2.300 | 2.816 | 0.82  | 0.98         |
| sg13g2_nand2_1       | A   | rise | 2.363 | 2.928 | 0.81  | 0.98         |
| sg13g2_nand2_1       | A   | fall | 2.405 | 2.844 | 0.85  | 0.99         |
| sg13g2_nand2_1       | B   | rise | 2.481 | 3.096 | 0.80  | 0.98         |
| sg13g2_nand2_1       | B   | fall | 2.375 | 2.860 | 0.83  | 0.99         |
| sg13g2_dfrbp_1       | D   | rise | 1.436 | 1.417 | 1.01  | 1.01         |
| sg13g2_dfrbp_1       | D   | fall | 1.492 | 1.682 | 0.89  | 0.75         |
| sg13g2_dfrbp_1       | CLK | rise | 2.396 | 2.970 | 0.81  | 1.02         |
| sg13g2_dfrbp_1       | CLK | fall | 2.433 | 2.536 | 0.96  | 0.99         |

Four of the twenty pin edges lie within 10 % of the kit's figure. The misses are every pin of
sg13g2_or4_1 (0.79 to 0.86), sg13g2_inv_1 (0.78 and 0.82) and sg13g2_nand2_1 (0.80 to 0.85),
and D falling (0.89) and CLK rising (0.81) of sg13g2_dfrbp_1. The spread over the grid matches
the kit's within 0.94 to 1.11 on every pin edge but D falling of the flop, whose kit figure sits
at the bottom of its own range. No window or grid point closes the level on all five cells. The
same run tried the charge up to the threshold, over the ramp and over the whole edge, each at the
fastest point, the slowest point and the mean of the grid, and the best gave 15 of 20 (the whole
ramp, averaged), by adding Miller charge that the driver never sees, 1.41 times the kit's figure
on sg13g2_dlygate4sd1_1 and with ranges up to 1.36 times too wide. The charge up to the threshold
on the kit's own schematic netlists, run through the same script at commit 4b78c78 with
`--netlists` pointed at them, came within 10 % on 15 of 20.
The shortfall on the extracted cells therefore comes from the extracted netlist, whose devices
take the models with pre_layout=0, which shortens their overlap charge, and whose wiring does not
make that up on the small gates.

The transient uses Gear integration with reltol 1e-4 and trtol 1. Its largest step is a
hundredth of the fastest output ramp that the load allows, taken as 4 ns/pF, from 1 to 20 ps, so
every point at 1 fF and 23.4 fF steps at 1 ps. The input ramp does not set the step, because the
output edge stays short behind a slow input at a light load. In the Liberty of the .ci/run of
8e16862, X of ted_or4err falls from 80 to 20 % in 55.7 ps at ss and 1 fF behind a fall of C with
a slew of 1.263 ns. With the trapezoidal rule the supply current rang at such steps, and the
integrated energy of ted_dly_2 moved by more than 10 % at some grid points against a run with 1
ps steps. That comparison was run while the characteriser was written, and its script was not
kept. Constraints will be found by `ibslicegen.search`, a bisection with a fixed step count in a
bracket about the neighbouring grid point's result, which fails when the bracket holds no
boundary. No cell has a constraint arc yet.

A run for some of the cells, such as `characterise ted_or4err --corners tt`, writes a library
that still holds every other cell built in the same build folder. Those cells are taken from the
records of earlier runs in build/char/CORNER/, and the run stops before it starts when a record
is missing or unreadable, or was made from another extracted netlist, corner, set of model files
or record format. A cell or corner given twice is refused.

Nothing in build/ is taken as fresh on its word. Every record carries the SHA-256 of its own
content, so an edited record is refused with `characterise CELL --corners CORNER` as the remedy.
Each Liberty is written with a record, build/steps/LIBRARY.lib.json, which holds its SHA-256 and
those of the records, extracted netlists and LEF it was made from, and `verilog` and `compare`
refuse a Liberty that differs from it or whose inputs changed. Before any ngspice run, and for
every kept cell, the devices of build/extracted/CELL.spice are compared with build/cdl/CELL.cdl,
with the widths of fingers summed by kind, gate, diffusion nets, bulk and length, so a netlist
extracted before the schematic changed is refused with `signoff extract signoff/ted.toml CELL`.
A change of wiring alone leaves the devices as they were and is not seen there, but the netlist's
digest in the records still catches a netlist extracted again after it. A failed `verilog`
removes the models of its cells, and a failed `characterise` the Liberty of its corners.

`make corner CORNER=ff PROCESS=ff VDD=1.32 TEMP=-40` characterises every built cell at a new
corner and then appends the corner to cells/corners.toml. A corner whose characterisation fails
or is stopped leaves the table as it was. A corner that signoff should judge also needs its
`lib` in signoff/ted.toml.

## 5. Routed block

ted_pipe_soft (block/ted_pipe_soft/) places and routes the row cells among kit cells with
OpenROAD-flow-scripts on its ihp-sg13g2 platform, so that signoff's routed check judges every
row cell as it is drawn now. Registered inputs feed a first stage, an 8-bit adder beside an XOR
mix of its operands. Each of the 16 bits of the TED register holds a main sg13g2_dfrbp_1 on clk
and a shadow sg13g2_dfrbp_1 on clk_d, and the eight XOR bits, one gate deep, pass a ted_dly_2
ahead of both flops. Main and shadow outputs are compared bit by bit, and four ted_or4err with a
fifth at the root gather the differences into err. The second stage adds the two halves of the
main register into y. Kit flops stand in for ted_dfrbp_1 until it has a Liberty.

The block has the following ports.

| Port  | Direction | Width | Function                                                   |
|-------|-----------|-------|------------------------------------------------------------|
| clk   | input     | 1     | clock, 5 ns period                                         |
| clk_d | input     | 1     | shadow clock, clk delayed by 0.25 ns in the SDC            |
| rst_n | input     | 1     | clears the main and shadow flops                           |
| a, b  | input     | 8     | operands, registered on clk                                |
| y     | output    | 8     | sum of the two halves of the main register, registered     |
| err   | output    | 1     | any bit whose main and shadow flops differ, registered     |

The shadow flops take the data of the same cycle 0.25 ns after clk, so the SDC gives paths from
clk to clk_d a setup multiplier of 2. Hold is still checked at the clk_d edge of the launch
cycle, which is the minimum delay that the hold-fix buffers must cover.

`make block` runs the flow in build/block/ted_pipe_soft/ with the LEF, GDS and Liberty of the
row cells from build/ (the typical Liberty for synthesis and timing, the ss one as the slow
corner's), NUM_CORES from `nproc` and OR_SEED 1. It runs the flow's steps synth, floorplan,
place, cts, route and finish one at a time and prints a line as each ends. The row cells are
marked dont_touch after the PDN step, because global connection skips dont_touch instances and
would leave their rails open. Fill uses sg13g2_fill_1 and sg13g2_fill_2 only, as the notes of
`signoff help decks` advise, because decap cells go in after routing and the router does not
space its wires from them. No run of this project has shown a decap cell breaking M1.b. With the
platform's own fill list, decaps included, the flow at commit d7ea78d placed 497 decap cells,
and both signoff's routed check and the kit's DRC runner (run_drc.py without density) reported
no marker. There the nearest Via1 pad came 0.205 um from decap Metal1, against the 0.18 um of
M1.b. The kit's DRC deck also reports no violation on sg13g2_decap_4 or sg13g2_decap_8 alone.
After the flow, `.venv/bin/python -m ibslicegen block` stops the build when the final netlist
lacks an instance of any row cell of signoff/ted.toml or the final report gives a figure that is
not a finite number, and writes the figures of that report to build/block/ted_pipe_soft.txt.
`make block-image` writes a picture of the routed GDS to build/block/ted_pipe_soft.png with
KLayout. signoff's routed check then takes the final odb and GDS and runs DRC and LVS on them.
The flow's own `make lvs` is not used, because it fails as installed.

The figures below come from build/block/ted_pipe_soft.txt of the .ci/run of 2026-12-20 on a
fresh clone of commit 8e16862, on an 8-core machine. signoff's routed check of that run counted
2,078 instances, which include the 1,805 fill cells that the table leaves out.

| Figure                              | Value        |
|-------------------------------------|--------------|
| instances, without fill             | 273          |
| of which ted_dly_2 and ted_or4err   | 8 and 5      |
| cell area                           | 5,204 um2    |
| core area                           | 11,583 um2   |
| die area                            | 22,500 um2   |
| utilisation of the core             | 45 %         |
| setup worst slack, typical          | 3.27 ns      |
| hold worst slack, typical           | 0.10 ns      |

The worst hold path of that run ends at the shadow flop of sum bit 0, which is one XOR deep like
the mixed bits but has no ted_dly_2.

Timing is the flow's own, at the typical corner only. The routed timing script of the plan,
with both corners and the window checks, is not built yet, and signoff's routed check judges
neither timing nor antennas nor density.

## 6. Sign-off and open items

signoff/ted.toml lists the built cells and the routed block, and includes the locked
specification. The drawn checks (drc, abutment, lvs, pex, lef, original) pass for all four
cells. Logic, liberty, rebuilt, routed and lock pass for ted_or4err and ted_dly_2, and so do all
but two items of arcs. ted_errlat_1 has no Liberty or Verilog yet, so its logic, liberty and
arcs items are open, and so is its routed item, because ted_pipe_soft is synthesised against
the Liberty of the row cells. The spec items and the goal pn.ratio are open until the other
cells and the benches exist, and the area goals of ted_errlat_1 and ted_or4err are met.
ted_dfrbp_1 has no Liberty or Verilog yet either, so its logic, liberty, arcs and routed items
are open in the same way. Its spec rows area_dfrbp and clkq_dfrbp are measured and missed, with
the figures of section 2 on signoff/pending. The two
open arcs items are the capacitance of A of ted_dly_2 at tt and ss. signoff compares
rise_capacitance and fall_capacitance with the charge over swing that its own run finds, which
is the charge of the whole ramp at the slow slews and holds the first stage's Miller charge. In
the `signoff run signoff/ted.toml` of the .ci/run of commit 8e16862 it found 1.735 fF at tt
against 1.276 fF (1.36 times) and 1.689 fF at ss against 1.212 fF (1.39 times), past its factor
of 1.35. The same charge of the kit's sg13g2_dlygate4sd1_1 at the slowest slew is 1.48 times its
Liberty's rise_capacitance (make capacitance at 8e16862), so the comparison would fail the kit's
own cell too. These rows start with 'tool:', and the AC comparison of section 7 stands in.
signoff/pending gives each open row with its reason, and CI prints it.

## 7. Tests, CI and benchmark

`make test` runs pytest on the generator's own code: CP-SAT against brute force on every leaf
of six or fewer pairs, solver limits that must fail loudly, the geometric check just past each
limit and on a short and an open, bad input that must fail and write nothing, and the template
invariants of every built cell. The patches in tests/faults plant drawing bugs in a copy of the
package, and the build of that copy must stop at the geometric check. tests/test_bad_input.py
and tests/test_records.py hold the bad sizes and templates of tests/cases, a step error of
every kind at every step, stale and garbled step inputs, and two builds at once into one folder.

The dense generator has tests of its own. CP-SAT equals brute force on leaves with split
columns (tests/cases/leaf_split.cdl), and the CP-SAT join of more than six leaves equals the
exhaustive join on every built cell. tests/test_frame.py checks the column spacing and rows
against the rule table, and the router's spacing predicate just inside and just past each space
in both orders. tests/cases/leaf_stacked_wide.cdl gives two series gates a single poly pad row,
which z3 must find unsatisfiable, and tests/cases/narrow_devices.cdl draws clean with devices of
0.15 um. The geometric check has cases just past Gat.b for series gates and for the cut of a
split column, and just past Mn.b for Metal2 pieces, each with its least value in both orders.
tests/test_costing.py checks the costing drafts of ted_dfrbp_1 against their limits and runs
their pre-layout deck. tests/test_pn.py checks the choice of the P/N study with unequal figures
in both orders, the row's width limits just past each end, and garbled or missing measures, and
holds its clock energy from VDD within 10 % of a second run fed from a 5 pF capacitor.
tests/test_clkq.py runs the clock-to-Q bench with a stand-in that wraps the kit flop in the
place of ted_dfrbp_1, and holds the kit flop's clock-to-Q within 10 % of the kit's typical
Liberty for each edge and its rise over fall within 10 % of the Liberty's, so that a swapped
edge or a doubled delay fails. tests/test_sizing.py holds the late-Q bisection and its listed
miss, test_detector_catches_the_late_q_edge.

`make mutants` draws 30 layout mutants of ted_or4err with seed 1 (SEED and COUNT change
that), each a shrink, move or delete of one shape on Metal1, Activ, GatPoly or Cont, and prints
how many the geometric check catches. It is a score and gates nothing. At commit 1d43bb7 it
caught 28 of 30, and `make mutants SEED=1220` caught 28 of 30 as well. Two of the four
survivors delete one of the two contacts on a diffusion column, and two move a tie contact
along its tie. Each of the four, copied over build/gds/ted_or4err.gds, passed drc and lvs in
`signoff run signoff/ted.toml --only drc,lvs`, and they are on signoff/pending with their
reasons. Since the check holds pSD.c1 and keeps Activ off the side edges of the cell, `make
mutants SEED=5077` at commit febd6d0 catches mutant 11, a VSS tie moved 60 nm past the right
edge, which the kit's DRC fails on pSD.c1. It caught 27 of 30 there, and seeds 1 and 1220 still
caught 28 of 30. The three survivors of seed 5077 delete or move a tie contact within its tie
and rail, pass drc and lvs in the same way, and are on signoff/pending. SIGINT or SIGTERM ends a
mutants run with one line and keeps the results of the run before it.

The characteriser's tests read the netlists and Liberty that `make` wrote into build/, so they
fail when run before it. They hold crossings just inside and just outside their window, the
slowest side state in both orders, a simulation that fails and a measure that finds nothing,
which must raise, and a run with `PDK=nokit`. A separate deck (tests/cases/ted_dly_2_point.sp,
fixed 1 ps steps and ngspice's own measures) checks the delays of ted_dly_2 at 18.6 ps and 300
fF, where rise and fall differ by a quarter, within 2 %. Two more
(tests/cases/ted_dly_2_slow_input.sp and ted_or4err_slow_input.sp) hold rise_transition of
ted_dly_2 at 0.6408 ns and fall_transition of ted_or4err C to X at 1.263 ns, both at 1 fF and
ss, within 5 % or 2 ps. There the output's 20 to 80 % time is about a twentieth of the input's.
Every output edge of the built Liberty, taken from 0 to 100 %, must get a hundred steps or the
least step. The AC decks tests/cases/ted_dly_2_input_ac.sp and ted_or4err_input_ac.sp read the
small-signal capacitance of input A at 10 MHz with A held low and then high, and the
rise_capacitance and fall_capacitance of A at tt and ss must lie within 15 % of the mean of the
two readings. The whole-edge figures of the Liberty of commit d7ea78d lay 38 to 40 % above that
mean and fail, in `pytest tests/test_capacitance.py` at commit ae36370 with that Liberty in
build/lib/.

The command line's tests run each bad command of tests/cases/bad_commands.txt (a count of jobs
below 1, a file as the build folder, a corner or cell given twice, a corner the table has or
refuses), which must stop with one line and exit status 1, and check that every option has a
help text. Further tests give the characteriser an extracted netlist whose ports are in another
order, which must stop, and run it for one cell of two, which must keep the other cell from its
record and stop when that record is missing, garbled or made from another netlist, corner, set
of model files or record format. SIGINT and SIGTERM sent during a run must end every ngspice
run, exit with 128 plus the signal's number and leave no Liberty. A `make corner` whose
characterisation fails must leave its corner table as it was. The Verilog step must refuse
tests/cases/ted_or4err_without_b_arc.lib and ted_or4err_and_function.lib, and files written by
the build must take the mode of the umask.

tests/test_stale.py edits a record, a Liberty and a schematic after the step that used them,
removes the record of a Liberty and gives widths 0.0001 um either side of the schematic's, and
each stale file must be refused with one line. tests/test_cli.py sends SIGINT and SIGTERM to a
real build of ted_dfrbp_1 during place and route, which must end within 5 s with no output
left, and tests/test_bad_input.py holds templates with a port or device named twice and a
renamed .SUBCKT (tests/cases/ted_errlat_1_port_twice.cdl.tmpl, ted_errlat_1_device_twice.cdl.tmpl
and ted_errlat_1_renamed.cdl.tmpl). tests/test_kit_capacitance.py checks the reading code of
`make capacitance` with tests/cases/kit_capacitance.lib, and its live test holds the spread of
the extracted kit flop's CLK capacitance over the grid within 10 % of the kit's range.

The block's tests count plain and escaped instances in a netlist, and fail on a netlist that
lacks one row cell (tests/cases/block_netlist_missing.v, where ted_dly_2 sits only in another
module), on a missing or garbled netlist, configuration or flow report, and on a report with a
NaN or -Infinity slack (tests/cases/block_report_nan.json and block_report_minus_infinity.json).
One of them reads the routed netlist that `make block` wrote, so it fails when run before it.
`make test` runs the flow between the Verilog and pytest stages.

.ci/run installs the Debian packages it uses, makes the virtual environment with an empty HOME
and calls `make test`. It ends with the pending list and a table of its stages with wall and
core time, and the two-core estimate of the budget, with the probe count of the characterisation
stage. The estimate takes the wall time of the serial stages and half the core time of the
parallel ones. The block stage runs on one core in some flow steps and on every core in others,
so it counts with both its wall time and half its core time, which bounds it from above. A
second table sets the part of each group of stages beside its share of the budget in the
architecture plan, section 10, and marks a group that is past it.

pytest runs with one worker per core (pytest-xdist), so it counts as a parallel stage. Its tests
read the cells that the build stage left in build/ and fail when one is missing, differs from its
step records, or is older than the generator's build code, its template, sizes or rule table.
The decks of benches/sizing, benches/costing and benches/pn, the capacitor deck of the P/N test
and the clkq bench step at most 5 ps, where they stepped at most 1 ps before. The table below
compares `make sizing`, `benches/costing/run.py` and `make pn` at commit 3c261b6 (5 ps) with the
same commands at 75005af (1 ps), and `signoff sim signoff/ted.toml clkq` on the build of 75005af
at both steps. The latch's deck moved to 5 ps later, in commit d89305b. No check changed its
verdict, the late-Q bisection took the same steps, and the P/N study still chose 1.6.

| Run           | Core s at 1 ps | Core s at 5 ps | Largest change of a delay | Largest change of an energy |
|---------------|----------------|----------------|---------------------------|-----------------------------|
| make sizing   | 236 to 262     | 88 to 106      | 0.14 ps                   |                             |
| costing decks | 322 to 343     | 68 to 70       | 0.34 ps                   | 0.11 %                      |
| make pn       | 1227 to 1244   | 295 to 307     | 0.47 ps                   | 0.9 %                       |
| clkq bench    | 159            | 47             | 0.46 ps                   | 0.5 %                       |

The run of .ci/run on a fresh clone of commit 8e16862 on 2026-12-20, on an 8-core machine with
no other job, passed 975 pytest tests with one listed miss, and its two-core estimate was
21.5 min (410.4 s serial plus 882.0 s half core time) of the 50 min budget, against 46.4 min in
the run of 75005af. The table below gives its groups.

| Group                 | Counted (s) | Share (s) |
|-----------------------|-------------|-----------|
| set-up                | 35.3        | 240       |
| build and extract     | 232.9       | 180       |
| characterisation      | 281.2       | 840       |
| pytest                | 322.2       | 180       |
| place and route       | 351.2       | 480       |
| signoff               | 69.5        | 1080      |

pytest took 94.8 s of wall time and 644.5 core seconds there, so it stays past its share by a
factor of 1.8. In `pytest -n 4 --durations=0` on the build of 3051025, the tests took 475 s in
all, of which the sizing, costing, P/N and kit capacitance tests, nearly all ngspice runs, took
230 s, led by the listed miss of the detector (31 s) and the kit flop's capacitance over the
grid (32 s). The bad-input and two-builds tests, which build small cells again and again, took
96 s. The route step of ted_dfrbp_1 keeps the build stage past its share. The block
stage came to 497.4 s, past its share, in the run of 3051025 on the same day, while other
ngspice jobs ran on the machine.

`make bench` rebuilds every cell into build/bench, places the costing drafts of cells/costing,
and prints the time of each step, the CP-SAT statistics of every leaf by its size and the z3
statistics of every cell by its count of routed nets. The tables below sum up its run on commit
c2d0223, where the leaves of the costing drafts of ted_dfrbp_1 are counted with those of the
three cells. Leaves of one pair are placed without CP-SAT.

| Pairs in a leaf | Leaves | Most deterministic time (s) | Most branches |
|-----------------|--------|-----------------------------|---------------|
| 1               | 35     | 0                           | 0             |
| 2               | 11     | 0.00004                     | 14            |
| 4               | 6      | 0.00052                     | 268           |
| 5               | 9      | 0.00124                     | 425           |
| 7               | 2      | 0.00255                     | 755           |

| Cell         | Routed nets | Widened pairs | z3 rlimit count | z3 decisions |
|--------------|-------------|---------------|-----------------|--------------|
| ted_dly_2    | 5           | 2             | 2,661,512       | 5,983        |
| ted_or4err   | 7           | 2             | 1,471,560       | 3,313        |
| ted_errlat_1 | 7           | 4             | 4,244,008       | 5,558        |

CP-SAT time grows with the pairs of a leaf, about tenfold from two pairs to four and fivefold
from four to seven, and stays far below its limit of 20. z3's count follows the crowding of a
cell more than its net count: ted_errlat_1, with its split column and feedback, takes three
times the count of ted_or4err for the same number of nets. The costing draft of ted_dfrbp_1
without its detector does not route, as "Rules for Cells Not Built Yet", section 1.3, says.

| Target         | Use                                                                |
|----------------|--------------------------------------------------------------------|
| `make views`   | rebuilds every view and copies it over lef/, lib/ and verilog/     |
| `make compare` | prints the table of section 2 from build/lib/ and the kit          |
| `make block`   | routes ted_pipe_soft, as section 5 describes                       |
| `make block-image` | writes build/block/ted_pipe_soft.png from the routed GDS       |
| `make corner`  | characterises a new corner, then adds it, as section 4 describes   |
| `make sizing`  | runs the pre-layout sizing decks of section 2                      |
| `make sizing-extracted` | runs the sizing decks of ted_or4err, ted_dly_2 and ted_errlat_1 on their extracted netlists |
| `make capacitance` | extracts five kit cells and sets their input capacitance beside the kit's Liberty, as section 4 describes |
| `make cost`    | places the templates of cells/costing and prints their sites       |
| `make pn`      | runs the P/N study of ted_dfrbp_1 of section 2                     |
| `make mutants` | scores the geometric check on layout mutants, as above             |
| `make rules`   | regenerates the rule table from the kit                            |
| `make lock`    | copies the locked specification into signoff/                      |
| `make clean`   | removes build/                                                     |
