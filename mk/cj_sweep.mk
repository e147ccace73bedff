# CJ SWEEP

CJ_SWEEP_BUILD   := build/signoff/cj-sweep
CJ_SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CJ_SWEEP_VALUES  := 25f,50f,100f,200f,400f
CJ_SWEEP_CORES   ?= 4

.PHONY: cj-sweep

# A missed row or a failed measurement is written into the table and then fails the target. A signoff
# error (exit 2) writes nothing, so the table is never renewed from a run that did not happen.
cj-sweep: all
	@status=0; \
	echo "signoff sim signoff/fienrx.toml ac step --corner $(CJ_SWEEP_CORNERS) --at cj=$(CJ_SWEEP_VALUES)"; \
	signoff sim signoff/fienrx.toml ac step --corner $(CJ_SWEEP_CORNERS) --at cj=$(CJ_SWEEP_VALUES) \
		--out $(CJ_SWEEP_BUILD) -j $(CJ_SWEEP_CORES) || status=$$?; \
	test $$status -le 1 || { echo "cj-sweep: signoff exited $$status, no table written" >&2; exit $$status; }; \
	python3 scripts/cj_sweep.py --run $(CJ_SWEEP_BUILD) --corners $(CJ_SWEEP_CORNERS) \
		--cj $(CJ_SWEEP_VALUES) --out doc/cj-sweep.md || exit 1; \
	test $$status -eq 0 || echo "cj-sweep: signoff sim missed a row, see $(CJ_SWEEP_BUILD)" >&2; \
	exit $$status
