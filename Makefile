# Arquel top-level Makefile. Other fragments live in mk/*.mk (included at the end).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
# the kit scripts' Python (run_drc.py, run_lvs.py need its klayout module)
export EDA_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)

PYTHON ?= python3
# parallel ngspice processes for every command that simulates (arquel --jobs); default nproc
export JOBS ?= $(shell nproc 2>/dev/null || echo 1)
VENV := .venv
VENV_STAMP := $(VENV)/.stamp
# one value of a block's spec.yaml / corners.yaml (arquel/limits.py), read when a recipe runs: the
# Makefiles write no limit, corner list or temperature (issue 38; tests/test_limits.py holds it).
# Use as $$($(SPEC_VALUE) designs/<block> KEY) in a variable: a key that is missing prints nothing
# and every consumer refuses an empty value.
SPEC_VALUE = $(VENV)/bin/python -m arquel.limits

.PHONY: all lna test clean-venv
all: test

# Reinstall only when requirements.txt or pyproject.toml change.
$(VENV_STAMP): requirements.txt pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q -e .
	touch $@

$(VENV): $(VENV_STAMP)

# The main job: hand sizing, trim calibration (all corner sets at 0/27/85 C), the full benches at
# every corner set plus a 200-sample mismatch run, layout sign-off, post-layout re-run where
# available, and the datasheet. Outputs: designs/lna_nc/{trim_table.csv,.png,datasheet.md,
# datasheet/*.png,layout.png}, build/lna_nc/check/*.json and *.s2p.
LNA := designs/lna_nc
# `arquel size` first: a short search warm-started from the committed sizing (candidate 0), its
# best candidates qualified through layout and extraction, the best passing one adopted (the
# committed sizing is always one that arquel size adopted; make size runs the long search).
LNA_SIZE_BUDGET ?= 2
LNA_SIZE_POP    ?= 8
LNA_SIZE_TOP    ?= 1
lna: $(VENV_STAMP)
	$(VENV)/bin/arquel handcalc $(LNA)
	@# exit 2 (no candidate passed post-layout) keeps the committed sizing, which an earlier
	@# arquel size adopted; the sign-off below then holds it against every row
	$(VENV)/bin/arquel size $(LNA) --seed 1 --budget $(LNA_SIZE_BUDGET) --pop $(LNA_SIZE_POP) --rounds 1 \
	    --top $(LNA_SIZE_TOP) --jobs $(JOBS) || { rc=$$?; test $$rc = 2 || exit $$rc; \
	    echo "arquel size: nothing adopted this run (report under build/lna_nc/size/); signing off the committed sizing"; }
	$(VENV)/bin/arquel trim $(LNA) --jobs $(JOBS)
	$(MAKE) --no-print-directory layout drc lvs guardcheck centroidcheck area
	# a spec failure (exit 2) still writes the datasheet, which shows it; the job then fails
	@mkdir -p build/lna_nc/check
	$(VENV)/bin/arquel check $(LNA) --corners $(PEX_CORNERS) --mc 200 --seed 1 --jobs $(JOBS) \
	    --json build/lna_nc/check/schematic.json; echo $$? > build/lna_nc/check/schematic.rc
	$(MAKE) --no-print-directory postlayout; echo $$? > build/lna_nc/check/postlayout.rc
	$(VENV)/bin/arquel datasheet $(LNA)
	@rc=$$(cat build/lna_nc/check/schematic.rc); test "$$rc" = 0 || { echo "arquel check: exit $$rc (see the table above and $(LNA)/datasheet.md)"; exit $$rc; }
	@rc=$$(cat build/lna_nc/check/postlayout.rc); test "$$rc" = 0 || { echo "make postlayout: exit $$rc (post-layout figures in $(LNA)/datasheet.md)"; exit 2; }

# pytest workers (pytest-xdist, one test file per worker at a time, the longest files first:
# tests/conftest.py): two, so that one worker's serial phases (KLayout, LVS, one-deck tests)
# overlap the other's; each test's own ngspice pool still takes the cores this run may use (nproc)
TEST_WORKERS ?= 2
# CI: the pytest suite (short benches at typ/slow/fast + 20-sample MC, trim invariant, layout
# sign-off, extraction) and then every fault of faults/ (make faults).
test: tools $(VENV_STAMP)
	@$(VENV)/bin/arquel unmet
	$(VENV)/bin/pytest -q -n $(TEST_WORKERS) --dist loadfile --no-loadscope-reorder --durations=25 tests
	$(MAKE) --no-print-directory faults
	@$(VENV)/bin/arquel unmet

# Release bundle (datasheets, netlists, reports) under build/release/; refused while UNMET.md
# holds a row.
.PHONY: release
release: $(VENV_STAMP)
	$(VENV)/bin/arquel unmet --release

clean-venv:
	rm -rf $(VENV)

-include mk/*.mk

# The faults of faults/*.patch, each applied to a scratch copy and held to the failure its own
# check must report (faults/run_faults.py; table of expected and seen printed).
.PHONY: faults
faults: $(VENV_STAMP)
	$(VENV)/bin/python faults/run_faults.py
