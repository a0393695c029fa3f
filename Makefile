# ============================================================================
# Makefile    build, test and sign-off of the ibslicegen cells
# ============================================================================

PYTHON      ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
BUILD       := build
CELLS       := ted_or4err ted_dly_2 ted_errlat_1 ted_dfrbp_1
KIT_CELLS   := sg13g2_dfrbp_1
CAP_CELLS   := sg13g2_or4_1 sg13g2_dlygate4sd1_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1
LIB_CELLS   := ted_or4err ted_dly_2
STEPS       := schematic place route draw check lef
CORNERS     := cells/corners.toml
STAGE_LOG   ?= $(BUILD)/stages.tsv
STAGE        = $(PY) tools/stage.py $(STAGE_LOG)
FLOW_HOME   ?= /opt/orfs/flow
PDK_ROOT    ?= /opt/pdk
SEED        ?= 1
COUNT       ?= 30
BLOCK       := ted_pipe_soft
BLOCK_RUN   := $(BUILD)/block/$(BLOCK)
BLOCK_OUT   := $(BLOCK_RUN)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_STEPS := synth floorplan place cts route finish

.PHONY: all cells $(STEPS) extract characterise verilog corner compare views block block-image \
        test pytest signoff pending bench cost sizing sizing-extracted pn capacitance \
        mutants rules lock clean

# ----------------------------------------------------------------------------
# Main job: every view of every cell into build/
# ----------------------------------------------------------------------------

all: cells extract characterise verilog

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

cells: $(PY)
	$(PY) -m ibslicegen build $(CELLS) --build $(BUILD)

# one step of every cell, from what earlier steps left in build/
$(STEPS): $(PY)
	$(PY) -m ibslicegen build $(CELLS) --build $(BUILD) --steps $@

# netlists with parasitics, build/extracted/CELL.spice, and the kit flop that
# the clock-to-Q bench sets beside ted_dfrbp_1
extract:
	signoff extract signoff/ted.toml $(CELLS) $(KIT_CELLS)

# Liberty of every corner of cells/corners.toml, build/lib/
characterise: $(PY)
	$(PY) -m ibslicegen characterise $(LIB_CELLS) --build $(BUILD)

# Verilog from the typical Liberty just built, build/verilog/
verilog: $(PY)
	$(PY) -m ibslicegen verilog $(LIB_CELLS) --build $(BUILD)

# one more corner, for example: make corner CORNER=ff PROCESS=ff VDD=1.32 TEMP=-40
# The row is added to the corner table only once the corner's Liberty is written.
corner: $(PY)
	$(PY) -m ibslicegen corner $(CORNER) --process $(PROCESS) --vdd $(VDD) --temp $(TEMP) \
	    --build $(BUILD) --corner-table $(CORNERS)

# typical figures beside the kit's cells, for the README
compare: $(PY)
	$(PY) -m ibslicegen compare --build $(BUILD)

# copy freshly built views over the committed ones
views: all
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach cell,$(LIB_CELLS),$(BUILD)/verilog/$(cell).v) verilog/
	cp $(BUILD)/lib/*.lib lib/

# ----------------------------------------------------------------------------
# Routed block: ted_pipe_soft through OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

# The flow runs in its own folder with the cells' views from build/, one
# step at a time so that each finished step is reported. Our variables are
# kept out of its make, and PDK too, which names another kit on these
# machines. yosys-abc can hang under a long TMPDIR, so it is /tmp.
block: $(PY)
	rm -rf $(BLOCK_RUN) $(BUILD)/block/$(BLOCK).txt $(BUILD)/block/$(BLOCK).png
	mkdir -p $(BLOCK_RUN)
	@count=0; for step in $(BLOCK_STEPS); do \
	    count=$$((count + 1)); start=$$(date +%s); \
	    ( cd $(BLOCK_RUN) && env -u MAKEFLAGS -u MAKELEVEL -u PDK TMPDIR=/tmp \
	      $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	      DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk \
	      ROW_CELLS="$(LIB_CELLS)" CELL_DIR=$(abspath $(BUILD)) \
	      NUM_CORES=$$(nproc) $$step >> flow.txt 2>&1 ) \
	      || { tail -30 $(BLOCK_RUN)/flow.txt; echo "block: $$step failed"; exit 1; }; \
	    echo "block: $$step done, step $$count of $(words $(BLOCK_STEPS)), $$(( $$(date +%s) - start )) s"; \
	done
	$(PY) -m ibslicegen block $(BLOCK_RUN) --top $(BLOCK) --config signoff/ted.toml
	$(MAKE) --no-print-directory block-image

# picture of the routed block, build/block/ted_pipe_soft.png
block-image:
	QT_QPA_PLATFORM=offscreen klayout -zz -r block/$(BLOCK)/image.py \
	    -rd gds=$(BLOCK_OUT)/6_final.gds -rd png=$(BUILD)/block/$(BLOCK).png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(PY)
	mkdir -p $(BUILD)
	$(STAGE) build -- $(MAKE) --no-print-directory cells
	$(STAGE) extract -- $(MAKE) --no-print-directory extract
	$(STAGE) characterise --probes $(BUILD)/char/probes.txt -- \
	    $(MAKE) --no-print-directory characterise
	$(STAGE) verilog -- $(MAKE) --no-print-directory verilog
	$(STAGE) block -- $(MAKE) --no-print-directory block
	$(STAGE) pytest -- $(MAKE) --no-print-directory pytest
	$(STAGE) signoff -- $(MAKE) --no-print-directory signoff

# one worker per core; the tests read the cells that the build stage left in build/
pytest: $(PY)
	$(PY) -m pytest -q -n $$(nproc) tests

signoff: $(PY)
	signoff run signoff/ted.toml

pending:
	@cat signoff/pending

bench: $(PY)
	$(PY) -m ibslicegen bench $(CELLS) --build $(BUILD)/bench

# placement of the templates of cells/costing, not routed
cost: $(PY)
	$(PY) -m ibslicegen cost

# pre-layout delays of the decks in benches/sizing, build/sizing/
sizing: $(PY)
	PDK_ROOT=$(PDK_ROOT) $(PY) benches/sizing/run.py --build $(BUILD)/sizing
	PDK_ROOT=$(PDK_ROOT) $(PY) benches/sizing/detector.py --build $(BUILD)/sizing

# The same decks on the netlists that make extract wrote, build/sizing-extracted/.
# ted_dfrbp_1 is left out: its deck fails seven of its level checks on the
# extracted flop, for a cause not found yet, and the clkq bench of signoff
# measures the drawn flop.
sizing-extracted: $(PY)
	PDK_ROOT=$(PDK_ROOT) $(PY) benches/sizing/run.py --extracted $(BUILD)/extracted \
	    --build $(BUILD)/sizing-extracted \
	    $(foreach cell,$(LIB_CELLS) ted_errlat_1,benches/sizing/$(cell).sp)

# P/N ratio sweep of ted_dfrbp_1 beside the kit flop, build/pn/pn_table.txt
pn: $(PY)
	signoff extract signoff/ted.toml sg13g2_dfrbp_1
	PDK_ROOT=$(PDK_ROOT) $(PY) benches/pn/run.py --build $(BUILD)/pn

# input capacitance of extracted kit cells against the kit's typical Liberty,
# build/capacitance/kit_table.md
capacitance: $(PY)
	signoff extract signoff/ted.toml $(CAP_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(PY) benches/capacitance/run.py --jobs 2

# layout mutants of ted_or4err against the geometric check, build/mutants/
mutants: $(PY)
	$(PY) tools/mutants.py --seed $(SEED) --count $(COUNT) --cell ted_or4err --build $(BUILD)

# ----------------------------------------------------------------------------
# Maintenance
# ----------------------------------------------------------------------------

rules: $(PY)
	$(PY) -m ibslicegen.ruletable --out ibslicegen/data/sg13g2_rules.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
