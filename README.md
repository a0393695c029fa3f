# ibslicegen

ibslicegen generates timing-error-detection (TED) register cells for the IHP SG13G2 kit at
1.2 V. Every cell is drawn on the kit's 3.78 um CoreSite row from a CDL template, so it abuts the
kit's own cells and routes in a block like them. Each cell is built from source in the steps of
section 3, and the machine's `signoff` command judges the result against the locked
specification in signoff/ted.limits.toml.

The first two cells of the library are built now. The double-sampling flop, the error latch,
the window delay and the slices come later, and signoff/pending lists every part that is still
open.

## 1. Set-up and use

The project needs Python 3.11, the ihp-sg13g2 kit under `$PDK_ROOT`, and the `signoff` command
with the tools it drives (KLayout, Magic, Netgen, ngspice). Both commands below create the
virtual environment `.venv` from requirements.txt on first use.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every cell of the library into build/ (schematic, layout, check, LEF)  |
| `make test` | builds the cells, runs pytest and runs `signoff run signoff/ted.toml`         |

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off. While signoff/pending holds rows, the last
line is `SIGNOFF OPEN`, which means that every failing item is on that list, and no release is
cut.

## 2. Cells

The cells below are built today. Areas are the `area_um2` figures of the `signoff run
signoff/ted.toml` made by `make test` on 2026-12-19, and the kit areas come from the kit's LEF.

| Cell        | Function                      | Sites | Area (um2) | Kit reference, area (um2)       |
|-------------|-------------------------------|-------|------------|---------------------------------|
| ted_or4err  | X = A \| B \| C \| D, NAND2 of two NOR2 | 12 | 21.77 | sg13g2_or4_1, 14.52     |
| ted_dly_2   | X = A, two delay units        | 9     | 16.33      | sg13g2_dlygate4sd1_1, 14.52     |

The transistor sizes are in cells/sizes.toml. They were chosen by pre-layout ngspice runs at tt
whose decks were not kept; the comments there give the delays those runs measured. Delay,
power and Liberty figures after extraction come with the characteriser.

## 3. Generator

A cell is built by `python3 -m ibslicegen build [CELL ...]` in the steps below. Each step reads
only what earlier steps wrote under build/, so `--steps` can rerun any one of them alone.

| Step      | Output                  | Method                                                             |
|-----------|-------------------------|--------------------------------------------------------------------|
| schematic | build/cdl/NAME.cdl      | cells/NAME.cdl.tmpl filled with cells/sizes.toml                   |
| place     | build/place/NAME.json   | devices folded to the row, split into leaves, each ordered by CP-SAT |
| route     | build/route/NAME.json   | z3 assigns one Metal1 trunk per net and Metal1 or Metal2 branches |
| draw      | build/gds/NAME.gds      | klayout.db, using only values of the rule table                    |
| check     | build/check/NAME.txt    | independent widths, spaces, enclosures and a KLayout netlist match |
| lef       | build/lef/NAME.lef      | abstract read back from the GDS                                    |

CP-SAT runs with one worker, seed 1 and a deterministic limit, and any status but OPTIMAL stops
the run. z3 runs with seed 1 in a context of its own with a resource limit, and unknown or
unsat stops the run. A failed cell leaves none of that run's outputs behind.

The row template follows the kit: rails of 0.44 um on Metal1 at y = 0 and 3.78 um, a substrate
tie under VSS and an NWell tie under VDD in every cell, and NWell and pSD drawn past the cell
sides as the kit's cells draw them. Transistors sit on gate columns 0.74 um apart, pins are
vertical Metal1 bars that span at least two Metal1 tracks, and Metal2 is kept clear beside and
over every pin. Metal3 and above are never used inside a cell.

The rule table ibslicegen/data/sg13g2_rules.toml is written by `make rules` from the kit's DRC
values and technology LEF and is committed with its generator.

## 4. Sign-off and open items

signoff/ted.toml lists the built cells and includes the locked specification. The drawn checks
(drc, abutment, lvs, pex, lef, original), rebuilt and lock pass for both cells. The logic,
liberty, arcs, routed, spec and goals items are open until the characteriser, the other cells,
the benches and the routed block exist. signoff/pending gives each open row with its reason,
and CI prints it.

## 5. Tests, CI and benchmark

`make test` runs pytest on the generator's own code: CP-SAT against brute force on every leaf
of six or fewer pairs, solver limits that must fail loudly, the geometric check just past each
limit and on a short and an open, bad input that must fail and write nothing, and the template
invariants of every built cell. The patches in tests/faults plant drawing bugs in a copy of the
package, and the build of that copy must stop at the geometric check.

.ci/run installs the Debian packages it uses, makes the virtual environment with an empty HOME
and calls `make test`. It ends with the pending list and a table of its stages with wall and
core time, and the two-core estimate of the budget (serial time plus half the core time of the
parallel stages). The run of .ci/run on a fresh clone on 2026-12-19, on an 8-core machine, took
73 s of wall time, and its two-core estimate was 1.5 min (57.6 s serial plus 30.6 s half core
time) of the 50 min budget.

`make bench` rebuilds every cell into build/bench and prints the time of each step and the
CP-SAT and z3 statistics of every leaf and cell.

| Target       | Use                                                              |
|--------------|------------------------------------------------------------------|
| `make views` | copies the built LEF over the committed lef/ views               |
| `make rules` | regenerates the rule table from the kit                          |
| `make lock`  | copies the locked specification into signoff/                    |
| `make clean` | removes build/                                                   |
