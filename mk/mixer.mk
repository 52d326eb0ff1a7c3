# Passive-mixer noise-figure method (issue 17 item 2). Included by the top Makefile.
#   make mixer-nf          method (a), harmonic transfer functions, on both ideal mixers (~1 min)
#   make mixer-nf-xcheck   methods (a) and (b): transient noise at a length giving a few % scatter
#                          (~15 min on 2 cores); figures in build/mixer_iq/nf/*.json
# trnoise runs use at most 2 processes (shared machine), never more than nproc.
MIXNF_JOBS      ?= $(shell n=$$(nproc 2>/dev/null || echo 1); echo $$(( n < 2 ? n : 2 )))
MIXNF_REC_DB50  ?= 1e-6
MIXNF_REC_IQ25  ?= 5e-6
MIXNF_OUT       := build/mixer_iq/nf

.PHONY: mixer-nf mixer-nf-xcheck

mixer-nf: $(VENV_STAMP)
	$(VENV)/bin/arquel mixer-nf db50 --method a --jobs $(MIXNF_JOBS) --json $(MIXNF_OUT)/db50_a.json
	$(VENV)/bin/arquel mixer-nf iq25 --method a --jobs $(MIXNF_JOBS) --json $(MIXNF_OUT)/iq25_a.json

mixer-nf-xcheck: $(VENV_STAMP)
	$(VENV)/bin/arquel mixer-nf db50 --method both --record $(MIXNF_REC_DB50) --runs 2 --jobs $(MIXNF_JOBS) \
	  --json $(MIXNF_OUT)/db50_xcheck.json
	$(VENV)/bin/arquel mixer-nf iq25 --method both --record $(MIXNF_REC_IQ25) --runs 2 --jobs $(MIXNF_JOBS) \
	  --json $(MIXNF_OUT)/iq25_xcheck.json

# Layout of mixer_iq (issue 17): GDS from the sized netlist, kit DRC (full deck, extra rules,
# antenna) and LVS (deep). Every target exits non-zero on failure.
#   make mixer-layout   GDS + area report (build/mixer_iq/layout/area.txt, limit MX_AREA_MM2)
#   make mixer-drc      kit full DRC with --antenna (density off: not a finished tile); 0 markers
#   make mixer-lvs      kit LVS (deep); fails unless "Congratulations! Netlists match."
MX_NETLIST    ?= designs/mixer_iq/mixer_iq.spice
# schematic the CDL (LVS reference) is written from
MX_SCH_NETLIST ?= $(MX_NETLIST)
MX_BUILD      ?= build/mixer_iq
MX_LAYOUT     := $(MX_BUILD)/layout
MX_GDS        := $(MX_LAYOUT)/mixer_iq.gds
MX_CDL        := $(MX_LAYOUT)/mixer_iq.cdl
MX_AREA_MM2   ?= $$($(SPEC_VALUE) designs/mixer_iq rows.area.limit)
MX_DRC_DIR    ?= $(MX_BUILD)/drc
MX_LVS_DIR    ?= $(MX_BUILD)/lvs
MX_NPROC      ?= 2
MX_KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MX_KL         := KLAYOUT_PATH=$(MX_KIT) KLAYOUT=$(or $(KLAYOUT),klayout) mk/klayout.sh -zz

.PHONY: mixer-layout mixer-drc mixer-lvs mixer-signoff

# always regenerated (a few seconds; the GDS is the same bytes for the same netlist and generator,
# so the DRC/LVS store of mk/cached.sh still reuses a check of it)
mixer-layout: | $(VENV_STAMP)
	@mkdir -p $(MX_LAYOUT)
	$(MX_KL) -r layout/gen_mixer.py -rd netlist=$(MX_NETLIST) -rd out=$(MX_GDS)
	@$(MX_KL) -r layout/area.py -rd gds=$(MX_GDS) -rd limit="$(MX_AREA_MM2)" -rd out=$(MX_LAYOUT)/area.txt -rd check=1

$(MX_CDL): $(MX_SCH_NETLIST) layout/write_cdl.py layout/spice_parse.py
	@mkdir -p $(MX_LAYOUT)
	python3 layout/write_cdl.py $(MX_SCH_NETLIST) $@

mixer-drc: mixer-layout
	$(call kit_drc,$(MX_GDS),mixer_iq,$(MX_DRC_DIR),$(MX_NPROC))

mixer-lvs: mixer-layout $(MX_CDL)
	$(call kit_lvs,$(MX_GDS),$(MX_CDL),mixer_iq,$(MX_LVS_DIR))

mixer-signoff: mixer-layout mixer-drc mixer-lvs

# Sizing and the front-end check (issue 17). Both run at most 2 ngspice processes (shared machine).
#   make mixer-size    arquel mixer size: seeded search (mixer alone, typ/slow/fast x 0/27/85 C,
#                      every candidate laid out for its area), writes designs/mixer_iq/sizing.yaml
#   make mixer-check   every row, LNA -> mixer, at typ/slow/fast, plus the I/Q Monte Carlo
#                      (MX_MC samples, >= 50), table against the frozen spec, JSON in build/
MX_MC      ?= 50
MX_SEED    ?= 1
MX_CORNERS ?= $$($(SPEC_VALUE) designs/mixer_iq sets.signoff)

.PHONY: mixer-size mixer-check mixer-ci-form

mixer-size: $(VENV_STAMP)
	$(VENV)/bin/arquel mixer size designs/mixer_iq --seed $(MX_SEED) --n 10 --jobs 2
	$(VENV)/bin/arquel netlist designs/mixer_iq

mixer-check: $(VENV_STAMP) mixer-layout
	@mkdir -p build/mixer_iq/check
	$(VENV)/bin/arquel mixer check designs/mixer_iq --corners $(MX_CORNERS) --mc $(MX_MC) --seed $(MX_SEED) \
	  --jobs 2 --json build/mixer_iq/check/schematic.json

# The CI form (issue 21): the benches of tests/test_mixer.py at typ in SHORT (what CI runs) and
# with FULL's lengths on the same decks; prints the table of designs/mixer_iq/README.md "CI form"
# and writes the fixture test_ci_form_matches_long_form holds CI's figures against. Re-run it
# when the sizing, the netlist template, the LNA netlist, the benches or a form changes (the
# test names what changed). 8-11 min on 2 processes (the long form two thirds of it).
mixer-ci-form: $(VENV_STAMP)
	$(VENV)/bin/arquel mixer ci-form designs/mixer_iq --jobs 2 --json tests/cases/mixer_iq_ci_form.json
