# CJ SWEEP

CJ_SWEEP_BUILD   := build/signoff/cj-sweep
CJ_SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CJ_SWEEP_VALUES  := 25f,50f,100f,200f,400f
CJ_SWEEP_CORES   ?= 4

.PHONY: cj-sweep

# A failed measurement is written into the table and then fails the target.
cj-sweep: all
	signoff sim signoff/fienrx.toml ac step --corner $(CJ_SWEEP_CORNERS) --at cj=$(CJ_SWEEP_VALUES) \
		--out $(CJ_SWEEP_BUILD) -j $(CJ_SWEEP_CORES)
	python3 scripts/cj_sweep.py --run $(CJ_SWEEP_BUILD) --corners $(CJ_SWEEP_CORNERS) \
		--cj $(CJ_SWEEP_VALUES) --out doc/cj-sweep.md
