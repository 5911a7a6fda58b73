# tulip_core layout, included by the project Makefile

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON),python3)
LAYOUT_WORK := build/layout

.PHONY: layout layout-plot

layout: build/gds/tulip_core.gds

# Magic writes the generated device cells next to the layout, so it runs in a folder of its own
build/gds/tulip_core.gds: layout/tulip_core.tcl layout/mend_gds.py
	@rm -rf $(LAYOUT_WORK) && mkdir -p $(LAYOUT_WORK) build/gds
	cd $(LAYOUT_WORK) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tulip_core.tcl > magic.log 2>&1
	@test -s $(LAYOUT_WORK)/tulip_core.gds || { tail -20 $(LAYOUT_WORK)/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/mend_gds.py $(LAYOUT_WORK)/tulip_core.gds $@

layout-plot: doc/tulip_core_layout.png

doc/tulip_core_layout.png: build/gds/tulip_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@
