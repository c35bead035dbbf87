# ==============================================================================
# Makefile  Set-up, main job and tests
# ==============================================================================

PYTHON       ?= python3.11
VENV         := .venv
BIN          := $(VENV)/bin
CORNER       ?= all
SAMPLE       := sg13g2_inv_4 sg13g2_nand3_1
KPEX_PYTHON  ?= /usr/bin/python3.13
KPEX_VENV    ?= .venv-kpex
KPEX_VERSION := 0.6.12
KPEX_CASE    := straight_metal2_100um
PEER_SAMPLE  := straight_metal2_100um stacked_200um branch_metal2_500um_3sinks

.PHONY: setup kpex run test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(VENV)/installed $(KPEX_VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir --upgrade pip
	$(BIN)/pip install --quiet --no-cache-dir -e . pytest
	touch $@

kpex: $(KPEX_VENV)/installed

# klayout-pex needs Python 3.12 or later, so it gets its own environment from
# the interpreter named in KPEX_PYTHON. A pyenv shim can stand on PATH under
# that name and still not run, so the interpreter is run before anything is
# installed, and klayout-pex extracts one wire case before the set-up passes.
$(KPEX_VENV)/installed: Makefile
	@found=$$("$(KPEX_PYTHON)" -c 'import sys; print("%d.%d.%d" % sys.version_info[:3])' 2>&1) \
	    || { echo "setup: KPEX_PYTHON $(KPEX_PYTHON) does not run:" \
	              "$$(echo "$$found" | head -n 1)" >&2; exit 1; }; \
	"$(KPEX_PYTHON)" -c 'import sys; sys.exit(sys.version_info < (3, 12))' \
	    || { echo "setup: KPEX_PYTHON $(KPEX_PYTHON) is Python $$found;" \
	              "klayout-pex needs 3.12 or later" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	"$(KPEX_PYTHON)" -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --no-cache-dir klayout-pex==$(KPEX_VERSION)
	@found=$$($(KPEX_VENV)/bin/kpex --version 2>&1); [ "$$found" = "kpex $(KPEX_VERSION)" ] \
	    || { echo "setup: kpex --version in $(KPEX_VENV) gave '$$found'," \
	              "not kpex $(KPEX_VERSION)" >&2; exit 1; }
	@check=$(abspath $(KPEX_VENV))/check; mkdir -p $$check \
	    && $(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --threads 1 \
	        --gds tests/cases/wires/$(KPEX_CASE).gds --out-dir $$check/out \
	        --out-netlist $$check/wire.spice >$$check/kpex.log 2>&1 \
	    && grep -q '^R' $$check/wire.spice \
	    || { echo "setup: kpex does not extract $(KPEX_CASE) in $(KPEX_VENV);" \
	              "see $$check/kpex.log" >&2; tail -n 3 $$check/kpex.log >&2; exit 1; }
	touch $@

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

run: setup
	$(BIN)/tresk characterise --corner $(CORNER)
	$(BIN)/tresk wires --out build/wires --sta
	$(BIN)/tresk peers --out build/peers --write build/peers/peers.rst
	$(BIN)/tresk sections --out build/ladder
	$(BIN)/tresk stage --out build/stage
	$(BIN)/tresk drivers --corner $(CORNER) --out build/drivers
	$(BIN)/tresk paths --corner $(CORNER) --out build/paths
	$(BIN)/tresk rings --corner $(CORNER) --out build/rings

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
	$(BIN)/tresk peers --only $(PEER_SAMPLE) --out build/peers --write build/peers/peers.rst
	$(BIN)/tresk sections --out build/ladder
	$(BIN)/tresk stage --out build/stage
	$(BIN)/tresk drivers --sample --out build/drivers
	$(BIN)/tresk paths --sample --out build/paths
	$(BIN)/python -m pytest -q -p no:cacheprovider tests/flow
	signoff run signoff/sg13g2.toml
