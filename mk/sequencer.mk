# SEQUENCER

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

SEQUENCER_BUILD := build/sequencer
SEQUENCER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: sequencer check-sequencer

sequencer: $(SEQUENCER_BUILD)/sequencer.sp $(SEQUENCER_BUILD)/sequencer_routed.v

# One run of the flow writes both netlists.
$(SEQUENCER_BUILD)/sequencer.sp $(SEQUENCER_BUILD)/sequencer_routed.v &: rtl/sequencer.sv $(wildcard flow/*)
	flow/run.sh build

# CHECKS

$(SEQUENCER_BUILD)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p $(SEQUENCER_BUILD)
	$(SEQUENCER_IVERILOG) -o $@ -s sequencer_tb $^

# A 0.1 ns unit delay keeps the clear and gating paths from being instant yet
# well inside the bench's sampling points, 0.5 ns after pd and 1 ns after a
# clock edge.
$(SEQUENCER_BUILD)/sequencer_routed_tb.vvp: tests/sequencer_tb.sv $(SEQUENCER_BUILD)/sequencer_routed.v
	$(SEQUENCER_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $@ -s sequencer_tb $^ \
		"$(SEQUENCER_CELLS)/verilog/primitives.v" "$(SEQUENCER_CELLS)/verilog/sky130_fd_sc_hd.v"

# vvp exits 0 when a bench ends without $fatal, so the closing line is
# required as well.
check-sequencer: $(SEQUENCER_BUILD)/sequencer_tb.vvp $(SEQUENCER_BUILD)/sequencer_routed_tb.vvp
	@for bench in sequencer_tb sequencer_routed_tb; do \
		echo "vvp -n $(SEQUENCER_BUILD)/$$bench.vvp"; \
		vvp -n $(SEQUENCER_BUILD)/$$bench.vvp > $(SEQUENCER_BUILD)/$$bench.log 2>&1; status=$$?; \
		cat $(SEQUENCER_BUILD)/$$bench.log; \
		test $$status -eq 0 || exit 1; \
		grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(SEQUENCER_BUILD)/$$bench.log || \
			{ echo "$$bench: no '<N> passed, 0 failed' line" >&2; exit 1; }; \
	done
