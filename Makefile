# ============================================================================
# Makefile    comtap set-up, tests, characterisation and sign-off
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/comtap.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := $(shell awk '/^\[\[bench\]\]/ {b = 1; next} b && /^name/ {gsub(/"/, "", $$3); print $$3; b = 0}' $(CONFIG))

.PHONY: all setup netlists logic layout model model-record plots unit-plate test characterise crossings signoff clean

all: netlists logic layout model

# ============================================================================
# Set-up
# ============================================================================

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# ============================================================================
# Generated netlists
# ============================================================================

# signoff compares the committed array netlist with this fresh one.
netlists: setup
	mkdir -p build/netlists
	$(PYTHON) spice/gen_caparray.py build/netlists/comtap_caparray.spice

# ============================================================================
# Decoder
# ============================================================================

# The Icarus bench, the stock OpenROAD flow and the decoder netlist of the
# flow's cells, which signoff compares with the committed one. The sign-off
# run repeats the bench and the flow as benches of their own.
logic: setup
	bash tb/run_logic.sh
	bash flow/run_flow.sh
	$(PYTHON) spice/gen_tmdec.py

# ============================================================================
# Behavioural model
# ============================================================================

model: build/model/comtap.osdi

build/model/comtap.osdi: model/comtap.va
	mkdir -p build/model
	openvaf -o $@ $<

# A 10 s ECG-like record on the model fitted at tt, too long for the
# transistors in CI. The fit runs first, because every run of a bench
# empties its folder.
model-record: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) model/record.py

# ============================================================================
# Drawn core
# ============================================================================

# The whole folder is drawn afresh, because Magic would otherwise read the
# cells that an earlier build left there.
layout: build/layout/comtap_amp.mag

build/layout/comtap_amp.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comtap_amp.tcl </dev/null >build/layout/magic.log 2>&1
	! grep -E "^Error|invalid command|can't read" build/layout/magic.log
	test -s build/layout/comtap_amp.gds

# Plate capacitance inside one MIM unit, the constant of benches/post.py
unit-plate:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/unit_plate.tcl </dev/null 2>&1 | grep -o "unit_plate_ff = [0-9.]*"

# The committed picture of the layout, made by KLayout's own Python
PYTHON_EXE ?= python3

# The datasheet's curves come from one run of three benches at the three
# corners, in a folder of their own.
plots: setup build/layout/comtap_amp.mag
	$(PYTHON_EXE) doc/plot_layout.py build/layout/comtap_amp.gds doc/comtap_amp_layout.png
	$(SIGNOFF) sim $(CONFIG) ac noise output --corner tt,ss_cold,ff_hot -j 1 --out build/signoff/comtap.plots
	$(PYTHON) doc/plot_datasheet.py build/signoff/comtap.plots/spec

# ============================================================================
# Tests and runs
# ============================================================================

test: setup netlists
	$(PYTHON) -m pytest -q tests

# Every bench at the typical corner, each followed by its table of rows;
# fails at the end if any bench missed a row.
characterise: setup netlists layout
	@status=0; for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || status=1; \
	    cat build/signoff/comtap.sim.$$bench/spec/table.md || status=1; \
	done; exit $$status

# The shortest bench of each block at the corner crossings, outside CI, one
# run at a time. A missed row is listed at the end and does not fail the
# target, but a run that gave no figure does.
crossings: setup netlists layout
	@start=$$(date +%s); misses=""; failures=""; \
	for corner in ss_hot_low ff_hot_low ss_passive_low ff_passive_high; do \
	    benches="ac headroom pseudores tgate startup midref stab_ref stab_bus stab_amp stab_offset psrr offset cmrr"; \
	    if [ $$corner = ss_hot_low ]; then benches="$$benches noise"; fi; \
	    for bench in $$benches; do \
	        out=build/crossings/$$corner/$$bench; \
	        table=$$out/spec/table.md; \
	        rm -rf $$out; \
	        echo "== $$bench at $$corner"; \
	        $(SIGNOFF) sim crossings/comtap_crossings.toml $$bench --corner $$corner \
	            --samples 0 -j 1 --out $$out; \
	        code=$$?; \
	        cat $$table 2>/dev/null; \
	        if [ ! -f $$table ] || grep -q "| not measured" $$table || \
	           { [ $$code -ne 0 ] && ! grep -q "| missed" $$table; }; then \
	            failures="$$failures $$bench@$$corner"; \
	        elif grep -q "| missed" $$table; then \
	            misses="$$misses $$bench@$$corner"; \
	        fi; \
	    done; \
	done; \
	echo "== missed rows in:$${misses:- none}"; \
	echo "== runs without a figure:$${failures:- none}"; \
	echo "== $$(( $$(date +%s) - start )) s"; \
	[ -z "$$failures" ]

signoff: setup netlists layout
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config || status=1; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
