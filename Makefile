# ------------------------------------------------------------------------------
# Makefile  Saptrel benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/saptrel.toml
TYPICAL := main trim att thd noise gain power loop start

.PHONY: all typical gmid headroom gain300 test signoff check clean

all: typical

# typical-corner benches and their table
typical:
	@mkdir -p build
	@for bench in $(TYPICAL); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/tt_$$bench.log 2>&1 || echo "$$bench: failed, see build/tt_$$bench.log"; \
	done
	@grep -h "^row " build/tt_*.log | sort

gmid:
	$(PYTHON) scripts/gmid_sweep.py --out build/gmid

# branch table at ss_cold, written into doc/headroom.rst
headroom: gmid
	$(PYTHON) scripts/headroom.py --tables build/gmid --doc doc/headroom.rst

# mismatch of the DC gain over 300 seeds, outside CI
gain300:
	signoff sim $(CONFIG) gain --corner tt --samples 300

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
