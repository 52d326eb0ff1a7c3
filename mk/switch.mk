# Layout and sign-off of bypass_sw (issue 16): GDS from the sized netlist, kit DRC (full deck,
# extra rules, antenna), LVS (deep), extraction and the post-layout check. Included by the top
# Makefile. Every target exits non-zero on failure.
#   make switch-layout   GDS + area report (build/bypass_sw/layout/area.txt, limit SW_AREA_MM2)
#   make switch-drc      kit full DRC with --antenna (density off: not a finished tile); 0 markers
#   make switch-lvs      kit LVS (deep); fails unless "Congratulations! Netlists match."
#   make switch-pex      klayout-pex 2.5D RC extraction (pex/extract.sh, as the LNA's)
#                        -> build/bypass_sw/pex/bypass_sw_pex.spice
#   make switch-check    arquel switch check on the schematic at SW_CORNERS x SW_TEMPS
#                        -> build/bypass_sw/check/schematic.json
#   make switch-postlayout  the same on the extracted view -> build/bypass_sw/check/pex.json
#   make switch-signoff  layout, DRC, LVS, extraction, post-layout check (also: make signoff BLOCK=bypass_sw)
#   make switch-datasheet  designs/bypass_sw/datasheet.md + datasheet/*.png from the two JSON files

SW_NETLIST    ?= designs/bypass_sw/bypass_sw.spice
SW_SCH_NETLIST ?= $(SW_NETLIST)
SW_BUILD      ?= build/bypass_sw
SW_LAYOUT     := $(SW_BUILD)/layout
SW_GDS        := $(SW_LAYOUT)/bypass_sw.gds
SW_CDL        := $(SW_LAYOUT)/bypass_sw.cdl
SW_AREA_MM2   ?= $$($(SPEC_VALUE) designs/bypass_sw rows.area.limit)
SW_DRC_DIR    ?= $(SW_BUILD)/drc
SW_LVS_DIR    ?= $(SW_BUILD)/lvs
SW_NPROC      ?= 2
SW_PEX_DIR    ?= $(SW_BUILD)/pex
SW_PEX        := $(SW_PEX_DIR)/bypass_sw_pex.spice
SW_CORNERS    ?= $$($(SPEC_VALUE) designs/bypass_sw sets.signoff)
SW_TEMPS      ?= $$($(SPEC_VALUE) designs/bypass_sw temperatures)
SW_CHECK_DIR  ?= $(SW_BUILD)/check
KLAYOUT       ?= klayout
SW_KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SW_KL         := KLAYOUT_PATH=$(SW_KIT) KLAYOUT=$(KLAYOUT) mk/klayout.sh -zz

.PHONY: switch-layout switch-drc switch-lvs switch-pex switch-check switch-postlayout switch-signoff \
        switch-datasheet

# always regenerated (a few seconds; the GDS is the same bytes for the same netlist and generator,
# so the DRC/LVS/extraction store of mk/cached.sh still reuses a check of it)
switch-layout: | $(VENV_STAMP)
	@mkdir -p $(SW_LAYOUT)
	$(SW_KL) -r layout/gen_switch.py -rd netlist=$(SW_NETLIST) -rd out=$(SW_GDS)
	@$(SW_KL) -r layout/area.py -rd gds=$(SW_GDS) -rd limit="$(SW_AREA_MM2)" -rd out=$(SW_LAYOUT)/area.txt -rd check=1

$(SW_CDL): $(SW_SCH_NETLIST) layout/write_cdl.py layout/spice_parse.py
	@mkdir -p $(SW_LAYOUT)
	python3 layout/write_cdl.py $(SW_SCH_NETLIST) $@

switch-drc: switch-layout
	$(call kit_drc,$(SW_GDS),bypass_sw,$(SW_DRC_DIR),$(SW_NPROC))

switch-lvs: switch-layout $(SW_CDL)
	$(call kit_lvs,$(SW_GDS),$(SW_CDL),bypass_sw,$(SW_LVS_DIR))

# the extraction of the layout just generated (switch-layout always regenerates it); kpex venv and
# extract.sh shared with the LNA's make pex (mk/pex.mk)
switch-pex: switch-layout $(SW_CDL) $(KPEX_STAMP)
	KPEX_VENV=$(abspath $(KPEX_VENV)) PEX_NPROC=$(SW_NPROC) \
	  pex/extract.sh $(SW_GDS) $(SW_CDL) $(SW_SCH_NETLIST) $(SW_PEX_DIR)
	@$(VENV)/bin/python pex/rnet_report.py $(SW_PEX) --top 10 --nets rfin,rfout,mid,vss

switch-check: $(VENV_STAMP)
	$(VENV)/bin/arquel switch check designs/bypass_sw --corners $(SW_CORNERS) --temps $(SW_TEMPS) \
	  --jobs $(JOBS) --json $(SW_CHECK_DIR)/schematic.json

switch-postlayout: $(VENV_STAMP)
	@test -f $(SW_PEX) || { echo "switch-postlayout: $(SW_PEX) not found: run make switch-pex"; exit 1; }
	$(VENV)/bin/arquel switch check designs/bypass_sw --source pex --corners $(SW_CORNERS) --temps $(SW_TEMPS) \
	  --jobs $(JOBS) --json $(SW_CHECK_DIR)/pex.json

# sequential on purpose: the post-layout check reads the extraction of this layout
switch-signoff:
	$(MAKE) --no-print-directory switch-drc
	$(MAKE) --no-print-directory switch-lvs
	$(MAKE) --no-print-directory switch-pex
	$(MAKE) --no-print-directory switch-postlayout
	@echo "switch-signoff: PASS (DRC 0, LVS match, extraction, post-layout rows at $(SW_CORNERS) x $(SW_TEMPS) C)"

switch-datasheet: $(VENV_STAMP)
	@test -f $(SW_GDS) || { echo "switch-datasheet: $(SW_GDS) not found: run make switch-layout"; exit 1; }
	$(SW_KL) -r layout/render_png.py -rd gds=$(SW_GDS) -rd png=designs/bypass_sw/layout.png
	$(VENV)/bin/arquel switch datasheet designs/bypass_sw --schematic $(SW_CHECK_DIR)/schematic.json \
	  --pex $(SW_CHECK_DIR)/pex.json
