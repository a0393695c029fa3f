# ============================================================================
# Makefile    build, test and sign-off of the ibslicegen cells
# ============================================================================

PYTHON    ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python
BUILD     := build
CELLS     := ted_or4err ted_dly_2
STEPS     := schematic place route draw check lef
STAGE_LOG ?= $(BUILD)/stages.tsv
STAGE      = $(PY) tools/stage.py $(STAGE_LOG)

.PHONY: all cells $(STEPS) views test pytest signoff pending bench rules lock clean

# ----------------------------------------------------------------------------
# Main job: every cell into build/
# ----------------------------------------------------------------------------

all: cells

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

cells: $(PY)
	$(PY) -m ibslicegen build $(CELLS) --build $(BUILD)

# one step of every cell, from what earlier steps left in build/
$(STEPS): $(PY)
	$(PY) -m ibslicegen build $(CELLS) --build $(BUILD) --steps $@

# copy freshly built abstracts over the committed ones
views: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(PY)
	mkdir -p $(BUILD)
	$(STAGE) build -- $(MAKE) --no-print-directory cells
	$(STAGE) pytest -- $(MAKE) --no-print-directory pytest
	$(STAGE) signoff -- $(MAKE) --no-print-directory signoff

pytest: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	signoff run signoff/ted.toml

pending:
	@cat signoff/pending

bench: $(PY)
	$(PY) -m ibslicegen bench $(CELLS) --build $(BUILD)/bench

# ----------------------------------------------------------------------------
# Maintenance
# ----------------------------------------------------------------------------

rules: $(PY)
	$(PY) -m ibslicegen.ruletable --out ibslicegen/data/sg13g2_rules.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
