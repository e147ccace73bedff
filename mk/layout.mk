# LAYOUT

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIE_CUT := build/dnw_tie_cut

.PHONY: layout layout-png check-layout loop-wiring op-blocks

layout: $(LAYOUT_BUILD)/core.mag $(LAYOUT_BUILD)/sf_buffer.mag $(LAYOUT_BUILD)/bias.mag

# The loop bench breaks the main's and the replica's loops in the schematic blocks, so it takes
# the drawn core's wiring on the loop nodes from the extraction as grounded capacitors. The rule
# also prints the replica's wiring over the main's on the nodes that the replica scales.
loop-wiring: build/loop/wire_caps.sp

build/extracted/core.spice: $(LAYOUT_BUILD)/core.mag circuits/core.sp circuits/rgc.sp circuits/tia_stage.sp circuits/replica.sp
	signoff extract signoff/core.toml core

build/loop/wire_caps.sp: build/extracted/core.spice scripts/node_caps.py
	@mkdir -p $(@D)
	python3 scripts/node_caps.py $< --node in=in --node x=x --node y=y --node xrgc_g1=xrgc.g1 --node xtia_sb=xtia.sb \
		--node inr=inr --node xr=xr --node xreplica_yraw=xreplica.yraw --node xreplica_g1r=xreplica.g1r \
		--node xreplica_sbr=xreplica.sbr -o $@ \
		--ratio inr=in --ratio xr=x --ratio xreplica_yraw=y --ratio xreplica_g1r=xrgc_g1

# The op bench reaches the follower's and the bias block's devices by name, which their extraction
# renumbers, so it takes their schematics under other names.
op-blocks: build/op/named_blocks.sp

build/op/named_blocks.sp: circuits/sf_buffer.sp circuits/bias.sp
	@mkdir -p $(@D)
	{ echo "* Schematic follower and bias block under other names, written by make for benches/op.sp"; \
	  sed -E 's/^\.subckt (sf_buffer|bias) /.subckt \1_named /I; s/^\.ends (sf_buffer|bias)$$/.ends \1_named/I' $^; } > $@

# Magic exits 0 after a Tcl error, so the DRC line that each script prints before saving is
# required as well as the files.
$(LAYOUT_BUILD)/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT_BUILD)
	cd layout && $(LAYOUT_MAGIC) $*.tcl > ../$(LAYOUT_BUILD)/$*.log 2>&1 < /dev/null
	@grep '^DRC errors: ' $(LAYOUT_BUILD)/$*.log || \
		{ tail -20 $(LAYOUT_BUILD)/$*.log; echo "layout: $*.tcl stopped early, see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }
	@test -s $@ && test -s $(LAYOUT_BUILD)/$*.gds || { echo "layout: no $*.mag or $*.gds in $(LAYOUT_BUILD)" >&2; exit 1; }

layout-png: doc/core_layout.png doc/macro_layout.png

doc/core_layout.png: $(LAYOUT_BUILD)/core.mag layout/render.py
	$(PYTHON_EXE) layout/render.py $@ 800

doc/macro_layout.png: $(LAYOUT_BUILD)/fienrx.mag layout/render.py
	$(PYTHON_EXE) layout/render.py $@ 900 fienrx

# CHECKS

# The deep n-well check runs on a fresh extraction of each cell with a deep n-well, then on a copy
# of the layout whose tie is cut, which it must refuse. The core's well is the net dnw; the
# follower's is tied straight to vdd.
TIE_CHECK_core :=
TIE_CHECK_sf_buffer := --schematic circuits/sf_buffer.sp --cell sf_buffer --port vdd
TIE_PATCH_core := tests/cases/dnw_tie_cut.patch
TIE_PATCH_sf_buffer := tests/cases/dnw_tie_cut_sf_buffer.patch

TIE_CHECKS := check-tie-core check-tie-sf_buffer
check-layout: $(TIE_CHECKS)

.PHONY: $(TIE_CHECKS)
$(TIE_CHECKS): check-tie-%: $(LAYOUT_BUILD)/%.mag
	python3 scripts/check_dnw_tie.py --layout $(LAYOUT_BUILD)/$*.mag $(TIE_CHECK_$*) --work $(LAYOUT_BUILD)/dnw_check_$*
	rm -rf $(TIE_CUT)_$* && mkdir -p $(TIE_CUT)_$*/layout && cp layout/$*.tcl layout/draw.tcl $(TIE_CUT)_$*/layout/
	patch -s -p1 -d $(TIE_CUT)_$* < $(TIE_PATCH_$*)
	cd $(TIE_CUT)_$*/layout && $(LAYOUT_MAGIC) $*.tcl > magic.log 2>&1 < /dev/null
	@if python3 scripts/check_dnw_tie.py --layout $(TIE_CUT)_$*/build/layout/$*.mag $(TIE_CHECK_$*) --work $(TIE_CUT)_$*/dnw_check \
		> $(TIE_CUT)_$*/check.log 2>&1; then \
		echo "check-layout: the deep n-well check passed a $* layout whose tie is cut" >&2; exit 1; fi
	@grep -q 'the tie to .* is cut' $(TIE_CUT)_$*/check.log || \
		{ cat $(TIE_CUT)_$*/check.log; echo "check-layout: the cut $* copy failed for another reason" >&2; exit 1; }
	@echo "check-layout: the $* copy with the tie cut is refused:"; cat $(TIE_CUT)_$*/check.log
