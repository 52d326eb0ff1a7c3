# RC extraction of lna_nc and the post-layout re-run. Included by the top Makefile (-include mk/*.mk).
#   make pex         klayout-pex 2.5D RC extraction -> build/pex/lna_nc_pex.spice (see pex/README.md)
#   make postlayout  arquel check --source pex at typ/slow/fast (short benches, all rows) + the trim
#                    calibration on the extracted netlist; non-zero exit if any row or corner fails
# Inputs: the layout's GDS and CDL ($(LNA_GDS), $(LNA_CDL) of mk/layout.mk).

KPEX_PYTHON   ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV     := build/kpex-venv
KPEX_STAMP    := $(KPEX_VENV)/.stamp
PEX_DIR       ?= build/pex
PEX_NETLIST   := $(PEX_DIR)/lna_nc_pex.spice
PEX_NPROC     ?= $(shell nproc 2>/dev/null || echo 1)
PEX_CORNERS   ?= typ,slow,fast
PEX_SRC       := pex/kpex_rc.py pex/kpex2spice.py
LNA_SCHEMATIC ?= designs/lna_nc/lna_nc.spice
# the layout fragment's names, in case it is absent
LNA_GDS       ?= build/layout/lna_nc.gds
LNA_CDL       ?= build/layout/lna_nc.cdl

.PHONY: pex postlayout kpex-venv

$(KPEX_STAMP): pex/requirements-kpex.txt
	test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r pex/requirements-kpex.txt
	touch $@

kpex-venv: $(KPEX_STAMP)

# kpex: its own LVS (fingers kept apart), 2.5D R and C with the EmWind tech-info override
# (pex/kpex_rc.py), MIM caps black-boxed (kept as cap_cmim). Then pex/kpex2spice.py maps devices
# and nets back to the schematic and writes the extracted view.
$(PEX_NETLIST): $(LNA_GDS) $(LNA_CDL) $(LNA_SCHEMATIC) $(PEX_SRC) $(KPEX_STAMP)
	@mkdir -p $(PEX_DIR)
	@rm -rf $(PEX_DIR)/kpex
	cd $(PEX_DIR) && $(abspath $(KPEX_VENV))/bin/python $(abspath pex/kpex_rc.py) \
	  --tech-out $(abspath $(PEX_DIR))/ihp-sg13g2_tech_arquel.pb.json -- \
	  extract --pdk ihp_sg13g2 --gds $(abspath $(LNA_GDS)) --schematic $(abspath $(LNA_CDL)) \
	  --cell lna_nc --2.5D --mode RC --blackbox true --threads $(PEX_NPROC) --out-dir kpex \
	  > kpex.log 2>&1 || { tail -30 kpex.log; echo "pex: kpex failed (log $(PEX_DIR)/kpex.log)"; exit 1; }
	python3 pex/kpex2spice.py $(PEX_DIR)/kpex/lna_nc__lna_nc/lna_nc_k25d_pex_netlist.spice \
	  $(LNA_SCHEMATIC) $@.tmp --report $(PEX_DIR)/pex_report.json
	mv $@.tmp $@

pex: $(PEX_NETLIST) $(VENV_STAMP)
	@$(VENV)/bin/python pex/rnet_report.py $(PEX_NETLIST) --top 400 > $(PEX_DIR)/rnet.txt
	@echo "pex: $(PEX_NETLIST); worst terminal-to-net wire resistances ($(PEX_DIR)/rnet.txt):"
	@head -8 $(PEX_DIR)/rnet.txt

postlayout: pex $(VENV_STAMP)
	@rc=0; \
	$(VENV)/bin/arquel check designs/lna_nc --source pex --corners $(PEX_CORNERS) --short \
	  --json build/check/pex.json || rc=1; \
	$(VENV)/bin/python pex/trim_pex.py designs/lna_nc $(PEX_NETLIST) --corners $(PEX_CORNERS) \
	  --out $(PEX_DIR)/trim_pex.csv --build $(PEX_DIR)/trim || rc=1; \
	if [ $$rc -ne 0 ]; then echo "postlayout: FAIL"; exit 2; fi; echo "postlayout: PASS"
