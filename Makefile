# ==============================================================================
# Makefile  Set-up, main job and tests
# ==============================================================================

PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
CORNER ?= all
SAMPLE := sg13g2_inv_4 sg13g2_nand3_1

.PHONY: setup run test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir --upgrade pip
	$(BIN)/pip install --quiet --no-cache-dir -e . pytest
	touch $@

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

run: setup
	$(BIN)/tresk characterise --corner $(CORNER)
	$(BIN)/tresk wires --out build/wires --sta
	$(BIN)/tresk sections --out build/ladder
	$(BIN)/tresk stage --out build/stage

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# The flow tests read the library and the SPEF that the sample runs have just
# written, so they run after them, and sign-off compares that library, which
# holds the two sample cells, with the same cells of the committed one.
test: setup
	$(BIN)/python -m pytest -q -p no:cacheprovider tests --ignore=tests/flow
	$(BIN)/tresk characterise --corner tt_25C_1p20V --cells $(SAMPLE) --out build/lib
	$(BIN)/tresk wires --out build/wires --sta
	$(BIN)/tresk sections --out build/ladder
	$(BIN)/tresk stage --out build/stage
	$(BIN)/python -m pytest -q -p no:cacheprovider tests/flow
	signoff run signoff/sg13g2.toml
