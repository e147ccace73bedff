# CURRENT DENSITY

DENSITY_BUILD := build/density
DRAWN_CELLS := core sf_buffer bias fienrx
DENSITY_OP_LOG := build/signoff/fienrx.sim.op/spec/op/ff_hot/run.log

.PHONY: check-density check-density-run

# The branch currents come from the op bench at ff_hot (ff, 1.98 V, 85 C), the corner of the
# largest currents.
check-density: check-density-run

check-density-run: $(foreach cell,$(DRAWN_CELLS),$(LAYOUT_BUILD)/$(cell).mag)
	@mkdir -p $(DENSITY_BUILD)
	signoff sim signoff/fienrx.toml op --corner ff_hot > $(DENSITY_BUILD)/op.log 2>&1 || \
		{ tail -20 $(DENSITY_BUILD)/op.log; echo "check-density: the op bench failed at ff_hot" >&2; exit 1; }
	python3 scripts/check_density.py --op-log $(DENSITY_OP_LOG) \
		$(foreach cell,$(DRAWN_CELLS),--cell $(cell)=$(LAYOUT_BUILD)/$(cell).gds,$(LAYOUT_BUILD)/$(cell).joins)

# A copy of the core script with Ry's top terminal on one via1 must be refused.
ONE_VIA := $(DENSITY_BUILD)/ry_one_via1
check-density: check-density-copy

.PHONY: check-density-copy
check-density-copy: check-density-run
	rm -rf $(ONE_VIA) && mkdir -p $(ONE_VIA)/layout && cp layout/core.tcl layout/draw.tcl $(ONE_VIA)/layout/
	patch -s -p1 -d $(ONE_VIA) < tests/cases/ry_one_via1.patch
	cd $(ONE_VIA)/layout && $(LAYOUT_MAGIC) core.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^DRC errors: ' $(ONE_VIA)/layout/magic.log || { echo "check-density: the copy was not drawn" >&2; exit 1; }
	@if python3 scripts/check_density.py --op-log $(DENSITY_OP_LOG) \
		--cell core=$(ONE_VIA)/build/layout/core.gds,$(ONE_VIA)/build/layout/core.joins > $(ONE_VIA)/check.log 2>&1; then \
		echo "check-density: the copy with Ry on one via1 passed" >&2; exit 1; fi
	@grep -q '^OVER core.ry.top: via1 1 cuts' $(ONE_VIA)/check.log || \
		{ cat $(ONE_VIA)/check.log; echo "check-density: the copy failed for another reason" >&2; exit 1; }
	@echo "check-density: the copy with Ry on one via1 is refused:"; grep '^OVER' $(ONE_VIA)/check.log
