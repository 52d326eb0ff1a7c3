# RC extraction of lna_nc and the post-layout re-run. Included by the top Makefile (-include mk/*.mk).
#   make pex         klayout-pex 2.5D RC extraction -> build/lna_nc/pex/lna_nc_pex.spice (see pex/README.md),
#                    then the loss report (arquel losses: build/lna_nc/pex/losses.md)
#   make postlayout  the trim calibration on the extracted netlist, then arquel check --source pex at
#                    every corner set x 0/27/85 C with those codes (short benches, all rows);
#                    then the layout targets of designs/lna_nc/postlayout.yaml (arquel losses --check);
#                    non-zero exit if any row, pair or target fails
# Inputs: the layout's GDS and CDL ($(LNA_GDS), $(LNA_CDL) of mk/layout.mk).

# klayout-pex installs on Python 3.12 only: the first Python 3.12 that runs (PATH, then pyenv's
# versions; make tools fails naming it when there is none)
KPEX_PYTHON   ?= $(shell for p in python3.12 $${PYENV_ROOT:-$$HOME/.pyenv}/versions/3.12*/bin/python3.12 \
                   /usr/local/bin/python3.12 /usr/bin/python3.12; do \
                   $$p -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null && { echo $$p; break; }; \
                 done)
KPEX_VENV     := build/kpex-venv
KPEX_STAMP    := $(KPEX_VENV)/.stamp
PEX_DIR       ?= build/lna_nc/pex
PEX_NETLIST   := $(PEX_DIR)/lna_nc_pex.spice
PEX_NPROC     ?= $(shell nproc 2>/dev/null || echo 1)
PEX_CORNERS   ?= $$($(SPEC_VALUE) designs/lna_nc sets.signoff)
PEX_TEMPS     ?= $$($(SPEC_VALUE) designs/lna_nc temperatures)
PEX_MC        ?= 200
PEX_SRC       := pex/kpex_rc.py pex/kpex2spice.py pex/extract.sh
LNA_SCHEMATIC ?= designs/lna_nc/lna_nc.spice
# the layout fragment's names, in case it is absent
LNA_GDS       ?= build/lna_nc/layout/lna_nc.gds
LNA_CDL       ?= build/lna_nc/layout/lna_nc.cdl

.PHONY: pex postlayout kpex-venv

# flock: two runs that start at once (two pytest workers, a test and a size qualification)
# build the venv once; the second finds the stamp made
$(KPEX_STAMP): pex/requirements-kpex.txt
	@mkdir -p $(dir $(KPEX_VENV))
	flock $(KPEX_VENV).lock bash -c 'test $@ -nt pex/requirements-kpex.txt && exit 0; \
	  { test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV); } && \
	  $(KPEX_VENV)/bin/pip install -q -r pex/requirements-kpex.txt && touch $@'

kpex-venv: $(KPEX_STAMP)

# pex/extract.sh: kpex (own LVS, 2.5D R+C with the EmWind tech-info override, MIM caps kept as
# cap_cmim, TICER reduction), then pex/kpex2spice.py maps devices and nets back to the schematic.
$(PEX_NETLIST): $(LNA_GDS) $(LNA_CDL) $(LNA_SCHEMATIC) $(PEX_SRC) $(KPEX_STAMP)
	KPEX_VENV=$(abspath $(KPEX_VENV)) PEX_NPROC=$(PEX_NPROC) \
	  pex/extract.sh $(LNA_GDS) $(LNA_CDL) $(LNA_SCHEMATIC) $(PEX_DIR)

pex: $(PEX_NETLIST) $(VENV_STAMP)
	@$(VENV)/bin/python pex/rnet_report.py $(PEX_NETLIST) --top 400 > $(PEX_DIR)/rnet.txt
	@echo "pex: $(PEX_NETLIST); signal/ground nets, worst terminal-to-net wire resistances (all: $(PEX_DIR)/rnet.txt):"
	@$(VENV)/bin/python pex/rnet_report.py $(PEX_NETLIST) --top 10 --nets in,out,x,b3,e3,c3,vss
	@# what each net family's wiring costs, the mirror/emitter IR drops, the branch currents
	@# (build/lna_nc/pex/losses.{md,json}; designs/lna_nc/postlayout.yaml)
	$(VENV)/bin/arquel losses designs/lna_nc --pex $(PEX_NETLIST) --jobs $(JOBS)

# post-layout: the trim calibration on the extracted netlist at every corner set x temperature,
# then every row at each pair with its calibrated code (short benches), all jobs in parallel
postlayout: pex $(VENV_STAMP)
	@rc=0; \
	$(VENV)/bin/python pex/trim_pex.py designs/lna_nc $(PEX_NETLIST) --corners $(PEX_CORNERS) \
	  --temps $(PEX_TEMPS) --out $(PEX_DIR)/trim_pex.csv --build $(PEX_DIR)/trim --jobs $(JOBS) || rc=1; \
	$(VENV)/bin/arquel check designs/lna_nc --source pex --corners $(PEX_CORNERS) --temps $(PEX_TEMPS) \
	  --codes $(PEX_DIR)/trim_pex.csv --short --mc $(PEX_MC) --seed 1 --jobs $(JOBS) \
	  --json build/lna_nc/check/pex.json || rc=1; \
	$(VENV)/bin/arquel losses designs/lna_nc --check --postlayout build/lna_nc/check/pex.json || rc=1; \
	if [ $$rc -ne 0 ]; then echo "postlayout: FAIL"; exit 2; fi; echo "postlayout: PASS"
