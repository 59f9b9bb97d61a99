# gustr_ref_amp layout: draw, DRC, extraction, LVS and picture

MAGIC ?= magic
NETGEN ?= netgen
PYTHON_EXE ?= python3
LAYOUT_REFERENCE ?= build/xschem/gustr_ref_amp.spice
LAYOUT_DIR := build/layout
LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
LAYOUT_MAGIC := $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC)

.PHONY: layout layout-drc layout-lvs layout-png

layout: layout-lvs

# Draw and run Magic's full DRC; the script exits non-zero on any error
layout-drc:
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_MAGIC) layout/ref_amp.tcl > $(LAYOUT_DIR)/draw.log 2>&1 || { grep -A6 '^DRC' $(LAYOUT_DIR)/draw.log; exit 1; }
	@grep 'drc_errors\|area_um2' $(LAYOUT_DIR)/draw.log

# netgen exits 0 on a mismatch, so the verdict is read from its report
layout-lvs: layout-drc $(LAYOUT_REFERENCE)
	$(LAYOUT_MAGIC) layout/extract.tcl > $(LAYOUT_DIR)/extract.log 2>&1
	tclsh layout/probe_names.tcl $(LAYOUT_DIR)/gustr_ref_amp.pex.spice $(LAYOUT_DIR)/gustr_ref_amp.sim.spice
	cp $(LAYOUT_REFERENCE) $(LAYOUT_DIR)/ref_amp_schematic.spice
	cd $(LAYOUT_DIR) && $(PYTHON_EXE) $(CURDIR)/layout/lvs_prep.py ref_amp_schematic.spice \
		gustr_ref_amp.lvs.spice ref_amp_reference.spice gustr_ref_amp.lvs_match.spice
	cd $(LAYOUT_DIR) && $(NETGEN) -batch lvs "gustr_ref_amp.lvs_match.spice gustr_ref_amp" \
		"ref_amp_reference.spice gustr_ref_amp" $(LAYOUT_SETUP) lvs.report > netgen.log 2>&1
	@grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/lvs.report && \
		! grep -q 'Property errors were found' $(LAYOUT_DIR)/lvs.report || \
		{ grep -B2 -A8 'MISMATCH\|Mismatch\|delta\|do not match' $(LAYOUT_DIR)/lvs.report; echo 'LVS failed'; exit 1; }
	@echo 'LVS: circuits match uniquely'

layout-png: layout-drc
	$(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/gustr_ref_amp.gds doc/ref_amp_layout.png
