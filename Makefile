PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = top gmr testi mismatch noise rnoise loop linereg

.PHONY: all gmid test signoff check results clean

all: decode

include rtl/decode.mk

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
	for bench in $(BENCHES); do $(SIGNOFF) sim signoff/celgm.toml $$bench --corner typ || exit 1; done

clean:
	rm -rf build
