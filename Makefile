PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff characterise clean

all: sequencer layout loop-wiring op-blocks macro

include mk/sequencer.mk
include mk/crossings.mk
include mk/layout.mk
include mk/cj_sweep.mk
include mk/datasheet.mk
include mk/density.mk
include mk/macro.mk
include mk/macro_wake.mk

# TESTS

test: check-sequencer check-layout check-density
	python3 tests/test_prbs_pwl.py
	python3 tests/test_bench_times.py
	python3 tests/test_crossings_table.py
	python3 tests/test_node_caps.py
	python3 tests/test_response.py
	python3 tests/test_cj_sweep.py
	python3 tests/test_datasheet_plots.py
	python3 tests/test_check_density.py
	python3 tests/test_macro_ac.py
	python3 tests/test_macro_wake_table.py
	yosys -q -p 'read_verilog macro/fienrx.v; hierarchy -top fienrx'

check: all test signoff

# SIGN-OFF

# Every configuration runs whole. The pending list is printed after the runs, because a run
# that fails stops make before it.
signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
		python3 scripts/bench_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

characterise: all
	signoff sim signoff/fienrx.toml ac --corner tt
	signoff sim signoff/fienrx.toml noise --corner tt
	signoff sim signoff/fienrx.toml step --corner tt
	signoff sim signoff/fienrx.toml loop --corner tt
	signoff sim signoff/fienrx.toml function --corner tt

benches/prbs7.sp: scripts/prbs_pwl.py
	python3 scripts/prbs_pwl.py --start 300e-9 > $@

benches/prbs7_mean.sp: scripts/prbs_pwl.py
	python3 scripts/prbs_pwl.py --start 20e-9 --idle mean > $@

benches/prbs7_wake.sp: scripts/prbs_pwl.py
	python3 scripts/prbs_pwl.py --start 10e-9 --bits 400 --idle mean > $@

clean:
	rm -rf build
