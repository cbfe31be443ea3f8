PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = op top shares gmr testi mismatch noise rnoise loop follow servo servo_ip linereg compliance model logic flow

.PHONY: all setup gmid scan test signoff check results crossed clean layout magic-drc layout-png plots datasheet-tables FORCE

all: decode layout build/spice/celgm_servo_open.spice

include rtl/decode.mk

# Python packages that the scripts and tests import, and PyYAML for the flow's own scripts
setup:
	$(PYTHON) -m pip install --no-cache-dir -q numpy pytest matplotlib gdstk pyyaml

# LAYOUT
# Each drawn block has its file in layout/, which draws it with the rows of layout/rows.py. Its
# device cells come from the kit's PCells at the sizes in its SPICE subcircuit.
LAYOUT_BLOCKS = startup ota bank core servo follow test
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(LAYOUT_BLOCKS:%=build/gds/celgm_%.gds)
.SECONDARY: $(LAYOUT_BLOCKS:%=build/gds/devices/celgm_%.gds)

# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names, so each block gets a folder of its own for parallel builds.
build/gds/devices/celgm_%.gds: spice/celgm_%.spice scripts/pcells.py layout/netlist.py
	@test -n "$(PDK_ROOT)" || { echo "Makefile: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(@D)/tmp_$*
	TMPDIR=$(abspath $(@D)/tmp_$*) $(KLAYOUT) -r scripts/pcells.py -rd spice=$< -rd out=$@

build/gds/celgm_%.gds: build/gds/devices/celgm_%.gds spice/celgm_%.spice layout/%.py layout/draw.py layout/rows.py layout/netlist.py
	$(PYTHON) layout/draw.py $* --out $@

magic-drc: layout
	sh scripts/magic_drc.sh $(LAYOUT_BLOCKS:%=build/gds/celgm_%.gds)

# The pictures are committed; scripts/layout_png.py draws them from the GDS
layout-png: $(LAYOUT_BLOCKS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/celgm_%.gds scripts/layout_png.py
	$(KLAYOUT) -r scripts/layout_png.py -rd gds=$< -rd out=$@

# The top with the servo's output taken off vgt, for the probe of the servo_ip bench
build/spice/celgm_servo_open.spice: spice/celgm.spice spice/celgm_servo.spice scripts/open_loop.py
	$(PYTHON) scripts/open_loop.py spice/celgm.spice --cell spice/celgm_servo.spice --instance Xservo --port out \
		--name celgm_servo_open --out $@

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# K, replica size and R_S of the core over corners and crossings, the table of doc/core_sizing.rst (not in CI)
scan:
	$(PYTHON) scripts/scan_core.py --out build/scan --k 8 --rs 9 10 11 --replica 4 5 6

test: all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn when all have ended
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# The test command: the project's own tests, Magic's DRC of the drawn blocks, then sign-off on every configuration
check: test magic-drc signoff

# RESULTS
# Every bench at the typical corner and 27 C, side by side with one ngspice thread each, then
# the table of figures. The 30 mismatch samples take four cores, and the long benches start
# first. A missed row shows in the table; a bench that leaves no table fails the target.
# loop_mismatch is left out, because its row is held at fast, -40 C alone and its 30 samples
# at typical would only lengthen the run. For the same reason servo_ip runs without its samples.
RESULTS_CORES ?= 8
RESULTS_DIR ?= build/results
RESULTS_FIRST = noise flow model mismatch gmr testi top compliance

results:
	@$(MAKE) --no-print-directory -j $(RESULTS_CORES) all
	@rm -rf $(RESULTS_DIR) && mkdir -p $(RESULTS_DIR)
	@$(MAKE) --no-print-directory -k -j $(RESULTS_CORES) \
		$(addprefix results-,$(RESULTS_FIRST) $(filter-out $(RESULTS_FIRST),$(BENCHES))); status=$$?; \
	echo "| Row | Limit | Figure | Unit | Where | Least | Greatest | Status |"; \
	echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(BENCHES); do \
		if [ -f $(RESULTS_DIR)/$$bench/spec/table.md ]; then tail -n +3 $(RESULTS_DIR)/$$bench/spec/table.md; fi; \
	done; \
	grep -h '^shares typ' $(RESULTS_DIR)/shares.log; \
	exit $$status

results-%: FORCE
	@$(SIGNOFF) sim signoff/celgm.toml $* --corner typ --at temp=27 --out $(RESULTS_DIR)/$* \
		-j $(if $(filter mismatch,$*),4,$(if $(filter testi,$*),2,1)) $(if $(filter servo_ip,$*),--samples 0) \
		>$(RESULTS_DIR)/$*.log 2>&1; \
	if [ "$*" = shares ]; then grep -q '^shares typ' $(RESULTS_DIR)/shares.log; else test -f $(RESULTS_DIR)/$*/spec/table.md; fi || \
		{ echo "results: $* printed no figures, see $(RESULTS_DIR)/$*.log" >&2; exit 1; }; \
	! grep -q "gave no value\|not measured" $(RESULTS_DIR)/$*/spec/table.md $(RESULTS_DIR)/$*.log 2>/dev/null || \
		{ echo "results: a run of $* gave no value, see $(RESULTS_DIR)/$*.log" >&2; exit 1; }

# Benches at crossed corners outside sign-off, written to doc/crossed_corners.md (not in CI)
crossed: decode layout
	$(PYTHON) scripts/crossed.py

clean:
	rm -rf build

# DATASHEET
# The plots and tables of doc/ are drawn from a finished sign-off run of signoff/celgm.toml
# (make signoff); RUN names that run in the generated table's first line.
SIGNOFF_RUN ?= build/signoff/celgm
RUN ?= a local sign-off run

plots:
	$(PYTHON) scripts/plots.py $(SIGNOFF_RUN) --out doc

datasheet-tables:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) --label "$(RUN)"
