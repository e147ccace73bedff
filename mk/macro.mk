# MACRO

MACRO_BUILD := build/macro
MACRO_CIRCUITS := circuits/rgc.sp circuits/tia_stage.sp circuits/replica.sp circuits/core.sp \
	circuits/sf_buffer.sp circuits/bias.sp circuits/cancel.sp circuits/fienrx.sp
MACRO_LEAVES := core sf_buffer bias

.PHONY: macro

macro: $(LAYOUT_BUILD)/fienrx.mag $(MACRO_BUILD)/fienrx.sp
	@test -s $(LAYOUT_BUILD)/fienrx.lef || { echo "layout: no fienrx.lef in $(LAYOUT_BUILD)" >&2; exit 1; }

# The top is drawn by the leaves' rule over their saved cells and the sequencer's routed GDS, and
# writes the macro's LEF beside its GDS.
$(LAYOUT_BUILD)/fienrx.mag: $(foreach cell,$(MACRO_LEAVES),$(LAYOUT_BUILD)/$(cell).mag) $(SEQUENCER_BUILD)/sequencer.sp

# The whole macro's schematic for LVS: every block's subcircuit and the sequencer's routed netlist
# in one file, since the blocks include each other by relative paths.
$(MACRO_BUILD)/fienrx.sp: $(MACRO_CIRCUITS) $(SEQUENCER_BUILD)/sequencer.sp
	@mkdir -p $(MACRO_BUILD)
	{ echo "* Fienrx macro for LVS, written by make from circuits/ and the sequencer's routed netlist"; \
	  for file in $^; do grep -v -i '^\.include' $$file; echo; done; } > $@
