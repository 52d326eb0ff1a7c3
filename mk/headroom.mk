# Issue 40: the LNA's HBT 1.5 V headroom attempts (designs/lna_nc/headroom/*.spice, analysis
# variants of the committed netlist, never signed off): each held by arquel check at typ, slow and
# fast (calibrated codes) with the ratings row and its maximum-input rating, and laid out for its
# area; the table goes to designs/lna_nc/headroom/table.md.
HEADROOM_DIR   := build/lna_nc/headroom
HEADROOM_NAMES := A1 A2 B1 C1 BC1
.PHONY: headroom
headroom: $(VENV_STAMP)
	@mkdir -p $(HEADROOM_DIR)
	@set -e; for n in committed $(HEADROOM_NAMES); do \
	  nl=designs/lna_nc/headroom/$$n.spice; [ $$n = committed ] && nl=designs/lna_nc/lna_nc.spice; \
	  $(KL) -r layout/gen_lna.py -rd netlist=$$nl -rd out=$(HEADROOM_DIR)/$$n.gds > $(HEADROOM_DIR)/$$n.area; \
	  echo "headroom $$n: $$(cat $(HEADROOM_DIR)/$$n.area)"; \
	  rc=0; $(VENV)/bin/arquel check designs/lna_nc --netlist $$nl --corners typ,slow,fast --short \
	    --jobs $(JOBS) --json $(HEADROOM_DIR)/$$n.json --build $(HEADROOM_DIR)/$$n > $(HEADROOM_DIR)/$$n.txt || rc=$$?; \
	  test $$rc -le 2 || { echo "headroom $$n: arquel check exit $$rc ($(HEADROOM_DIR)/$$n.txt)"; exit 1; }; \
	done
	$(VENV)/bin/python designs/lna_nc/headroom/table.py $(HEADROOM_DIR) $$(git rev-parse --short HEAD) \
	  > designs/lna_nc/headroom/table.md.tmp && mv designs/lna_nc/headroom/table.md.tmp designs/lna_nc/headroom/table.md
	@cat designs/lna_nc/headroom/table.md
