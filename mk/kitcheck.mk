# The kit's DRC and LVS as canned recipes, one for every block (mk/layout.mk, switch.mk, mixer.mk).
# Each runs through mk/cached.sh: the same GDS (and CDL) checked twice in one build tree, by a test
# and by `make faults` say, is checked once and the verdict read from the stored run folder.
#   $(call kit_drc,GDS,TOPCELL,RUN_DIR,NPROC)  full deck with the extra rules and antenna, density
#                                               off; fails on any marker (layout/lyrdb_count.py)
# A run that leaves no report (KLayout itself crashed: a segfault, exit 11, in the maximal deck
# was seen on the LNA, twice in one session) runs again, up to three runs; three crashes leave no
# report and the count fails (exit 2: not judged, never a pass).
# The DRC runs the kit script's one-process mode (--mp=1: all tables in one KLayout run, then
# antenna, then the extra rules), NPROC its KLayout threads. --mp=N starts one KLayout per table
# (~40, each loading the deck and the GDS again): on the LNA that was 3 min of CPU (106 s on 2
# cores) against 61 s in one process, the same 893 rules and markers.
#   $(call kit_lvs,GDS,CDL,TOPCELL,RUN_DIR)     deep mode; fails unless the netlists match and the
#                                               interface holds (layout/lvs_gate.py: the CDL's port
#                                               order and the layout's pin labels against
#                                               designs/TOPCELL/interface.yaml; a verdict-less log
#                                               or an empty layout fails)

KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

define kit_drc
@rm -rf $(3) && mkdir -p $(3)
-mk/cached.sh --key "kit DRC --no_density --antenna --mp=1 topcell $(2)" --dir $(3) --done '*_full.lyrdb' \
  --input $(1) --input $(KIT_TECH)/drc/run_drc.py -- \
  "for k in 1 2 3; do $(EDA_PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$(1) --topcell=$(2) --run_dir=$(3) --no_density --antenna --mp=1 --density_thr=$(4) > $(3)/run_drc.log 2>&1; rc=\$$?; \
   ls $(3)/*_full.lyrdb >/dev/null 2>&1 && exit \$$rc; \
   echo \"kit DRC: no report after run \$$k (KLayout crashed: exit 11 seen in the maximal deck); run again\"; mv $(3)/run_drc.log $(3)/run_drc.crash\$$k.log; done; exit 1"
@python3 layout/lyrdb_count.py $(3)/*_full.lyrdb
endef

define kit_lvs
@rm -rf $(4) && mkdir -p $(4)
-mk/cached.sh --key "kit LVS deep topcell $(3)" --dir $(4) --done '*.lvsdb' \
  --input $(1) --input $(2) --input $(KIT_TECH)/lvs/run_lvs.py -- \
  "$(EDA_PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$(1) --netlist=$(2) --topcell=$(3) --run_dir=$(4) --run_mode=deep > $(4)/run_lvs.log 2>&1"
@python3 layout/lvs_gate.py $(4) --cdl $(2) --topcell $(3) --interface designs/$(3)/interface.yaml || \
  { grep -iE "error|mismatch" $(4)/run_lvs.log 2>/dev/null | tail -5; exit 1; }
endef

# The same recipe on any GDS/CDL pair (e.g. a block's clean layout against a CDL written from
# another copy of its schematic):
#   make kit-lvs LVS_GDS=X.gds LVS_CDL=Y.cdl LVS_TOP=block LVS_RUN=dir
.PHONY: kit-lvs
kit-lvs:
	@test -f "$(LVS_GDS)" && test -f "$(LVS_CDL)" && test -n "$(LVS_TOP)" && test -n "$(LVS_RUN)" || \
	  { echo "kit-lvs: needs LVS_GDS, LVS_CDL (existing files), LVS_TOP and LVS_RUN"; exit 2; }
	$(call kit_lvs,$(LVS_GDS),$(LVS_CDL),$(LVS_TOP),$(LVS_RUN))
