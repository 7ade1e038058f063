# ------------------------------------------------------------------------------
# layout.mk  --  drawn phase, its merged extraction and its picture
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/extract/dcm_phase.spice

# ------------------------------------------------------------------------------
# Drawing and extraction
# ------------------------------------------------------------------------------
# Magic exits 0 after a script error, so old outputs are removed first and the
# new ones must exist afterwards. Magic orders the coupling capacitors
# differently from run to run, so they are sorted and rounded after extraction,
# and a netlist that fails that step is removed.

$(LAYOUT_DIR)/dcm_phase.gds: layout/dcm_phase.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/dcm_phase.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dcm_phase.tcl > $(LAYOUT_DIR)/dcm_phase.log 2>&1
	@grep -q "^dcm_phase:" $(LAYOUT_DIR)/dcm_phase.log && test -s $@ || \
	    { tail -20 $(LAYOUT_DIR)/dcm_phase.log; exit 1; }

$(LAYOUT_DIR)/extract/dcm_phase.spice: layout/extract_phase.tcl $(LAYOUT_DIR)/dcm_phase.gds
	rm -rf $(LAYOUT_DIR)/extract
	mkdir -p $(LAYOUT_DIR)/extract
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract_phase.tcl > $(LAYOUT_DIR)/extract.log 2>&1
	@grep -q "^exttospice finished" $(LAYOUT_DIR)/extract.log && test -s $@ || \
	    { tail -20 $(LAYOUT_DIR)/extract.log; exit 1; }
	$(PYTHON) layout/canonical_caps.py $@ || { rm -f $@; exit 1; }

layout-plot: $(LAYOUT_DIR)/dcm_phase.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/dcm_phase_layout.png
