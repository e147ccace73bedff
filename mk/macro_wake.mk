# WAKE-UP OF THE WHOLE MACRO

MACRO_WAKE_CONFIG := crossings/macro_wake.toml
MACRO_WAKE_BUILD  := build/signoff/macro_wake
MACRO_WAKE_CORES  ?= 2

.PHONY: macro-wake

# The whole macro's transients take minutes a corner, so they stay out of CI. A missed row still
# writes doc/macro-wake.md and then fails the target. A failed extraction or a signoff error
# (exit 2) writes nothing, so the table is never renewed from a run that did not happen.
macro-wake: macro
	signoff extract signoff/macro.toml fienrx
	rm -rf $(MACRO_WAKE_BUILD)
	@status=0; \
	echo "signoff run $(MACRO_WAKE_CONFIG) -j $(MACRO_WAKE_CORES)"; \
	signoff run $(MACRO_WAKE_CONFIG) -j $(MACRO_WAKE_CORES) || status=$$?; \
	test $$status -le 1 || { echo "macro-wake: signoff exited $$status, no table written" >&2; exit $$status; }; \
	python3 scripts/macro_wake_table.py --config $(MACRO_WAKE_CONFIG) --run $(MACRO_WAKE_BUILD) \
		--out doc/macro-wake.md || exit 1; \
	test $$status -eq 0 || echo "macro-wake: signoff failed the run, see doc/macro-wake.md" >&2; \
	exit $$status
