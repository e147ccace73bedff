# MACRO

MACRO_BUILD := build/macro
MACRO_CIRCUITS := circuits/rgc.sp circuits/tia_stage.sp circuits/replica.sp circuits/core.sp \
	circuits/sf_buffer.sp circuits/bias.sp circuits/fienrx.sp
MACRO_LEAVES := core sf_buffer bias

.PHONY: macro

macro: $(LAYOUT_BUILD)/fienrx.mag $(MACRO_BUILD)/fienrx.sp

# The top is drawn over the leaves' saved cells and the sequencer's routed GDS, and writes the
# macro's GDS and LEF beside its .mag.
$(LAYOUT_BUILD)/fienrx.mag: layout/fienrx.tcl layout/draw.tcl $(foreach cell,$(MACRO_LEAVES),$(LAYOUT_BUILD)/$(cell).mag) \
		$(SEQUENCER_BUILD)/sequencer.sp
	@mkdir -p $(LAYOUT_BUILD)
	cd layout && $(LAYOUT_MAGIC) fienrx.tcl > ../$(LAYOUT_BUILD)/fienrx.log 2>&1 < /dev/null
	@grep '^DRC errors: ' $(LAYOUT_BUILD)/fienrx.log || \
		{ tail -20 $(LAYOUT_BUILD)/fienrx.log; echo "layout: fienrx.tcl stopped early, see $(LAYOUT_BUILD)/fienrx.log" >&2; exit 1; }
	@test -s $@ && test -s $(LAYOUT_BUILD)/fienrx.gds && test -s $(LAYOUT_BUILD)/fienrx.lef || \
		{ echo "layout: no fienrx.mag, .gds or .lef in $(LAYOUT_BUILD)" >&2; exit 1; }

# The whole macro's schematic for LVS: every block's subcircuit and the sequencer's routed netlist
# in one file, since the blocks include each other by relative paths.
$(MACRO_BUILD)/fienrx.sp: $(MACRO_CIRCUITS) $(SEQUENCER_BUILD)/sequencer.sp
	@mkdir -p $(MACRO_BUILD)
	{ echo "* Fienrx macro for LVS, written by make from circuits/ and the sequencer's routed netlist"; \
	  for file in $^; do grep -v -i '^\.include' $$file; echo; done; } > $@
