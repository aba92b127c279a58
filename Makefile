# ==========================================================================
# Makefile    lna2g4 build, tests and sign-off
# ==========================================================================
PYTHON   := .venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := sp_hg sp_lg step noise_hg iip3_lg iip3_hg tran
JOBS     ?= $(shell nproc)

.PHONY: all venv tables sizing unit signoff test typical powerup clean

all: test

# python environment
venv: .venv/.done
.venv/.done: requirements.txt
	$(SYSTEM_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables and the sizing sweep
tables: venv
	$(PYTHON) -m lna.gmid

sizing: venv
	$(PYTHON) -m lna.sizing

# unit tests of the measurement code
unit: venv
	$(PYTHON) -m pytest -q tests

# sign-off, every configuration
signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

test: unit signoff

# typical-corner benches and their table
typical: venv
	signoff sim -j $(JOBS) --out build/typical signoff/lna.toml $(BENCHES) --corner tt --samples 0
	$(PYTHON) -m lna.results build/typical/spec/values.csv "make typical"

# supply before reference, once at tt
powerup: venv
	signoff sim --out build/powerup signoff/lna.toml tran_vdd_first --corner tt

clean:
	rm -rf build spec runs
