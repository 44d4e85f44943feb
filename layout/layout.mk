LAYOUT_BUILD := build/layout
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE   ?= python3
PYTHON       ?= python3

.PHONY: layout section3-netlist section3-check

layout: $(LAYOUT_BUILD)/section3.gds

# Magic runs in the build folder so that its .mag files stay out of the tree.
$(LAYOUT_BUILD)/section3.gds: layout/section3.tcl layout/extblock.py
	mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(CURDIR)/layout/section3.tcl section3_magic.gds > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_BUILD)/section3_magic.gds $@

# SCHEMATIC FOR LVS
section3-netlist:
	$(PYTHON) layout/section3_netlist.py cells/core.sp cells/section.sp cells/cmfb.sp cells/detector_drawn.sp cells/section3.sp

section3-check:
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON) layout/section3_netlist.py cells/core.sp cells/section.sp cells/cmfb.sp cells/detector_drawn.sp $(LAYOUT_BUILD)/section3.sp
	diff -u cells/section3.sp $(LAYOUT_BUILD)/section3.sp \
	    || { echo "cells/section3.sp differs from cells/section.sp or from xs3 in cells/core.sp; run make section3-netlist"; exit 1; }

# PLOT
doc/section3_layout.png: $(LAYOUT_BUILD)/section3.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
