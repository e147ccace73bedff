# DATASHEET

DATASHEET_BUILD         := build/signoff/datasheet
DATASHEET_CORNERS       := tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_SWEEP_CORNERS := tt,ss_cold,ss_hot
DATASHEET_PHOTOCURRENTS := 0,20u,40u,60u,70u,80u,100u,120u,150u
DATASHEET_SWEEP_BENCHES := ac noise step op psrr loop
DATASHEET_CORES         ?= 4
DATASHEET_VERDICT       := ^row [a-z0-9_]+, (met|missed)[ :]|^row [a-z0-9_]+, not measured: .*the measure [a-z0-9_]+ found nothing

.PHONY: datasheet-runs datasheet-plots

# sim FOLDER BENCH... OPTIONS runs signoff sim into build/signoff/datasheet/FOLDER and keeps its
# stdout there as signoff.log. The log is moved in after the run, because signoff refuses an --out
# folder that holds files it did not write. signoff sim exits 1 both for missed rows and for runs
# that gave no value. A run counts as missed when every row line says met, missed, or not measured
# because a measure found nothing, as the loop bench's crossing does once a large photocurrent
# saturates the chain; it is listed in missed.txt and the target goes on. Any other failure stops it.
DATASHEET_SIM = sim() { \
	out=$(DATASHEET_BUILD)/$$1; shift; \
	rm -rf $$out; mkdir -p $$(dirname $$out); \
	echo "signoff sim signoff/fienrx.toml $$* --out $$out -j $(DATASHEET_CORES)"; \
	status=0; \
	signoff sim signoff/fienrx.toml "$$@" --out $$out -j $(DATASHEET_CORES) > $$out.log 2>&1 || status=$$?; \
	cat $$out.log; \
	log=$$out.log; \
	if test -d $$out; then mv $$out.log $$out/signoff.log; log=$$out/signoff.log; fi; \
	test $$status -eq 0 && return 0; \
	if test $$status -eq 1 && grep -Eq '^row [a-z0-9_]+, (missed|not measured)[ :]' $$log && \
		! grep '^row ' $$log | grep -Evq '$(DATASHEET_VERDICT)'; then \
		echo "$$out" >> $(DATASHEET_BUILD)/missed.txt; \
		echo "datasheet-runs: rows missed or not measured in $$out, see $$log" >&2; \
		return 0; \
	fi; \
	echo "datasheet-runs: signoff sim exited $$status for $$out, see $$log" >&2; \
	return 1; \
}

# The function and wake benches take one core and several minutes each, so they run side by side.
datasheet-runs: all
	rm -rf $(DATASHEET_BUILD)
	@mkdir -p $(DATASHEET_BUILD)
	@$(DATASHEET_SIM); \
	sim ac ac --corner $(DATASHEET_CORNERS) || exit 1; \
	sim step step --corner tt --at cj=25f,400f || exit 1; \
	sim psrr psrr --corner $(DATASHEET_CORNERS) || exit 1; \
	sim function function --corner tt & function=$$!; \
	sim wake wake --corner tt || { wait $$function; exit 1; }; \
	wait $$function || exit 1; \
	for corner in $$(echo $(DATASHEET_SWEEP_CORNERS) | tr , ' '); do \
		for iph in $$(echo $(DATASHEET_PHOTOCURRENTS) | tr , ' '); do \
			sim photocurrent/$${corner}_iph_$$iph $(DATASHEET_SWEEP_BENCHES) --corner $$corner --at iph=$$iph || exit 1; \
		done; \
	done; \
	if test -f $(DATASHEET_BUILD)/missed.txt; then \
		echo "datasheet-runs: runs with rows missed:"; cat $(DATASHEET_BUILD)/missed.txt; \
	else \
		echo "datasheet-runs: every run exited 0"; \
	fi

datasheet-plots:
	python3 scripts/datasheet_plots.py --runs $(DATASHEET_BUILD) --out doc \
		--corners $(DATASHEET_CORNERS) --sweep-corners $(DATASHEET_SWEEP_CORNERS) \
		--photocurrents $(DATASHEET_PHOTOCURRENTS)
