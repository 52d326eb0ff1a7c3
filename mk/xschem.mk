# xschem views of lna_nc and bypass_sw (designs/<block>/xschem): netlist each with xschem in batch
# and hold it equal, device by device, to the tool's netlist (arquel xschem). Included by the top
# Makefile.
#   make xschem      netlist (build/<block>/xschem/) + compare, both blocks; exit 1 listing every difference
#   make xschem-png  redraw designs/<block>/xschem/<block>.png, both blocks (needs xvfb-run: apt-get install xvfb)
#   make xschem-sizing  print the sizing the LNA view is compared with (tests/test_xschem.py reads it)
# XSCHEM_SIZING is the sizing the tool's netlist is rendered with. The view draws the input
# stabiliser (XRS/XCS: rs_w, cs_w), so the rule is: $(LNA)/sizing.yaml once it carries rs_w (the
# sizing arquel size adopts with the stabiliser), else the test case (committed values + rs_w,
# cs_w). This is the only place the rule is written.
XSCHEM_CASE   := tests/cases/lna_nc_stab_sizing.yaml
XSCHEM_SIZING ?= $(if $(shell grep -qsE '^rs_w[[:space:]]*:' $(LNA)/sizing.yaml && echo y),$(LNA)/sizing.yaml,$(XSCHEM_CASE))
XSCHEM_VIEW   := $(LNA)/xschem
XSCHEMRC      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: xschem xschem-png xschem-sizing
xschem: $(VENV_STAMP)
	$(VENV)/bin/arquel xschem $(LNA) --sizing $(XSCHEM_SIZING)
	$(VENV)/bin/arquel xschem designs/bypass_sw

xschem-sizing:
	@echo $(XSCHEM_SIZING)

# the kit's xschemrc sources $PDK_ROOT/$PDK/...: PDK is exported as ihp-sg13g2 by the top Makefile
# $(call xschem_png,view folder,block,width,height)
define xschem_png
	rm -f $(1)/$(2).png
	cd $(1) && xvfb-run -a xschem --rcfile $(XSCHEMRC) -r --tcl 'set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/$(1)/$(2).png $(3) $(4); exit' \
	  $(2).sch </dev/null
	test -s $(1)/$(2).png
endef
xschem-png: $(XSCHEM_VIEW)/lna_nc.sch $(XSCHEM_VIEW)/lna_nc.sym designs/bypass_sw/xschem/bypass_sw.sch \
            designs/bypass_sw/xschem/bypass_sw.sym
	$(call xschem_png,$(XSCHEM_VIEW),lna_nc,2800,1400)
	$(call xschem_png,designs/bypass_sw/xschem,bypass_sw,2000,1200)
