PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = top gmr testi mismatch noise rnoise loop linereg

.PHONY: all setup gmid test signoff check results clean

all: decode

include rtl/decode.mk

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q numpy pytest matplotlib

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do $(SIGNOFF) run $$config || exit 1; done

# The test command: the project's own tests, then sign-off on every configuration
check: test signoff

# Every bench at the typical corner, then the table of figures
results: all
	for bench in $(BENCHES); do $(SIGNOFF) sim signoff/celgm.toml $$bench --corner typ --out build/results/$$bench >/dev/null || exit 1; done
	@echo "| Row | Limit | Figure | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do tail -n +3 build/results/$$bench/spec/table.md; done

clean:
	rm -rf build
