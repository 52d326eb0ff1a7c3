# Layout of lna_nc: GDS from the sized netlist, kit DRC/LVS, guard-ring and area checks.
# Included by the top Makefile (-include mk/*.mk). Every target exits non-zero on failure.
#   make layout      GDS + PNG + area report (build/lna_nc/layout/area.txt)
#   make drc         kit full DRC (extra rules and antenna rules on, density off); fails on any marker
#   make lvs         kit LVS (deep); fails unless "Congratulations! Netlists match."
#   make guardcheck  contacted p+ guard ring around Q1/Q2 on vss (our own check)
#   make centroidcheck  common centroid of the matched Q1/Q2 units and P1/P2 mirror units, PB within
#                    one unit pitch of P1's centroid (our own check)
#   make area        bounding box <= LNA_AREA_MM2 (the area row's limit of designs/lna_nc/spec.yaml)
#   make signoff     all of the above (BLOCK=lna_nc, the default); BLOCK=bypass_sw runs
#                    switch-signoff (mk/switch.mk: layout, DRC, LVS, extraction, post-layout check)

KLAYOUT       ?= klayout
KIT_KLAYOUT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KL            := KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT=$(KLAYOUT) mk/klayout.sh -zz
LNA_NETLIST   ?= designs/lna_nc/lna_nc.spice
# schematic the CDL (LVS reference) is written from
LNA_SCH_NETLIST ?= $(LNA_NETLIST)
LAYOUT_BUILD  ?= build/lna_nc/layout
LNA_GDS       := $(LAYOUT_BUILD)/lna_nc.gds
LNA_CDL       := $(LAYOUT_BUILD)/lna_nc.cdl
LNA_PNG       ?= designs/lna_nc/layout.png
LNA_AREA_MM2  ?= $$($(SPEC_VALUE) designs/lna_nc rows.area.limit)
DRC_DIR       ?= build/lna_nc/drc
LVS_DIR       ?= build/lna_nc/lvs
LAYOUT_NPROC  ?= $(shell nproc 2>/dev/null || echo 1)
LAYOUT_SRC    := layout/gen_lna.py layout/spice_parse.py layout/ccorder.py
# matched groups for centroidcheck: A:B[:Np] (N unit pitches; else CENTROID_UM), the limits and
# the guard ring's gap: the `checks:` section of designs/lna_nc/spec.yaml
CENTROID_GROUPS ?= $$($(SPEC_VALUE) designs/lna_nc checks.centroid_pairs)
CENTROID_UM   ?= $$($(SPEC_VALUE) designs/lna_nc checks.centroid_um)
CENTROID_GRID ?= $$($(SPEC_VALUE) designs/lna_nc checks.centroid_grid_um)
GUARD_GAP_UM  ?= $$($(SPEC_VALUE) designs/lna_nc checks.guard_gap_um)

.PHONY: layout drc lvs guardcheck centroidcheck area signoff

$(LNA_GDS): $(LNA_NETLIST) $(LAYOUT_SRC)
	@mkdir -p $(LAYOUT_BUILD)
	$(KL) -r layout/gen_lna.py -rd netlist=$(LNA_NETLIST) -rd out=$@

$(LNA_CDL): $(LNA_SCH_NETLIST) layout/write_cdl.py layout/spice_parse.py
	@mkdir -p $(LAYOUT_BUILD)
	python3 layout/write_cdl.py $(LNA_SCH_NETLIST) $@

$(LNA_PNG): $(LNA_GDS) layout/render_png.py
	$(KL) -r layout/render_png.py -rd gds=$(LNA_GDS) -rd png=$@

layout: $(LNA_GDS) $(LNA_PNG) | $(VENV_STAMP)
	@$(KL) -r layout/area.py -rd gds=$(LNA_GDS) -rd limit="$(LNA_AREA_MM2)" -rd out=$(LAYOUT_BUILD)/area.txt

area: $(LNA_GDS) | $(VENV_STAMP)
	@$(KL) -r layout/area.py -rd gds=$(LNA_GDS) -rd limit="$(LNA_AREA_MM2)" -rd out=$(LAYOUT_BUILD)/area.txt -rd check=1

drc: $(LNA_GDS)
	$(call kit_drc,$(LNA_GDS),lna_nc,$(DRC_DIR),$(LAYOUT_NPROC))

lvs: $(LNA_GDS) $(LNA_CDL)
	$(call kit_lvs,$(LNA_GDS),$(LNA_CDL),lna_nc,$(LVS_DIR))

guardcheck: $(LNA_GDS) | $(VENV_STAMP)
	$(KL) -r layout/guard_check.py -rd gds=$(LNA_GDS) -rd topcell=lna_nc -rd net=vss -rd max_gap="$(GUARD_GAP_UM)" \
	  -rd report=$(LAYOUT_BUILD)/guard.txt

centroidcheck: $(LNA_GDS) | $(VENV_STAMP)
	$(KL) -r layout/centroid_check.py -rd gds=$(LNA_GDS) -rd topcell=lna_nc -rd groups="$(CENTROID_GROUPS)" \
	  -rd limit="$(CENTROID_UM)" -rd grid="$(CENTROID_GRID)" \
	  -rd report=$(LAYOUT_BUILD)/centroid.txt

BLOCK ?= lna_nc
ifeq ($(BLOCK),lna_nc)
signoff: layout drc lvs guardcheck centroidcheck area
else ifeq ($(BLOCK),bypass_sw)
signoff: switch-signoff
else
signoff:
	@echo "signoff: unknown BLOCK=$(BLOCK) (lna_nc or bypass_sw)"; exit 1
endif
