# CROSSINGS

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BUILD  := build/signoff/crossings
CROSSINGS_CORES  ?= 3

.PHONY: crossings

# A missed row still writes doc/crossings.md and then fails the target. A signoff error
# (exit 2) writes nothing, so the table is never renewed from a run that did not happen.
crossings: all
	rm -rf $(CROSSINGS_BUILD)
	@status=0; \
	echo "signoff run $(CROSSINGS_CONFIG) -j $(CROSSINGS_CORES)"; \
	signoff run $(CROSSINGS_CONFIG) -j $(CROSSINGS_CORES) || status=$$?; \
	test $$status -le 1 || { echo "crossings: signoff exited $$status, no table written" >&2; exit $$status; }; \
	python3 scripts/crossings_table.py --config $(CROSSINGS_CONFIG) --run $(CROSSINGS_BUILD) --out doc/crossings.md || exit 1; \
	test $$status -eq 0 || echo "crossings: signoff failed the run, see doc/crossings.md" >&2; \
	exit $$status
