# ==========================================================================
# Makefile    lna2g4 build, tests and sign-off
# ==========================================================================
PYTHON   := .venv/bin/python
SYSTEM_PYTHON ?= /usr/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := sp_hg sp_lg step noise_hg iip3_lg iip3_hg tran powerdown wake supply sp_vlg step_vlg iip3_vlg
JOBS     ?= $(shell nproc)
GDS      := build/gds/lna_core.gds
RF_GDS   := build/gds/lna_rf.gds
CROSSINGS := ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_lowvdd,ff_hot_highvdd
CROSSING_BENCHES := sp_hg sp_lg step noise_hg tran powerdown step_vlg supply
LINEARITY := build/linearity
HG_TONE    := -30,-24,-23,-22,-21,-20,-19,-18,-17
LG_TONE    := -20,-13,-12,-11,-10,-9,-8,-7
VLG_TONE   := -20,-12,-11,-10,-9,-8,-7,-6,-5,-4,-3,-2,-1,0,1,2,3
HG_BLOCKER := -27,-26,-25,-24,-23,-22,-21,-20,-19,-18,-17,-16
LG_BLOCKER := -16,-15,-14,-13,-12,-11,-10,-9,-8,-7,-6
VLG_BLOCKER := -14,-13,-12,-11,-10,-9,-8,-7,-6,-5,-4,-3,-2,-1,0,1,2,3,4
SIGNED    := build/signoff/lna
SIGNED_BY ?= signoff run signoff/lna.toml
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all venv tables sizing unit gds rules route-trial signoff test typical powerup crossings highest linearity ripple datasheet layout-png clean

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

# unit tests of the measurement code and the rule script
unit: venv
	$(PYTHON) -m pytest -q tests

# drawn blocks, their abstracts and the core's own rule figures
gds: venv
	$(PYTHON) -m layout.core $(GDS)
	$(PYTHON) -m layout.rf $(RF_GDS)
	$(PYTHON) -m layout.lef $(GDS) $(GDS:.gds=.lef)
	$(PYTHON) -m layout.lef $(RF_GDS) $(RF_GDS:.gds=.lef)

rules: gds
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m layout.rules $(GDS)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m layout.rules $(RF_GDS)

# a chip router on each abstract, signal pins only, once outside CI
route-trial: gds
	@for block in lna_core lna_rf; do \
	  mkdir -p build/route_trial/$$block; \
	  BLOCK=$$block LEF=build/gds/$$block.lef OUT=build/route_trial/$$block \
	    openroad -no_init -threads 2 -exit layout/route_trial.tcl > build/route_trial/$$block/trial.log 2>&1; \
	  status=$$?; grep "route_trial:\|ERROR" build/route_trial/$$block/trial.log; \
	  test $$status = 0 || { echo "route-trial: $$block failed, see build/route_trial/$$block/trial.log"; exit 1; }; \
	done

# sign-off, every configuration
signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@mkdir -p build/logs
	@# every configuration at once, each into its own log, printed in turn
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j $(JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  if [ -f build/signoff/$$name/spec/values.csv ]; then \
	    echo "== every row at every corner (build/signoff/$$name/spec/values.csv)"; \
	    cat build/signoff/$$name/spec/values.csv; \
	  fi; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

test: unit rules signoff

# typical-corner benches and their table
typical: gds
	signoff sim -j $(JOBS) --out build/typical signoff/lna.toml $(BENCHES) --corner tt --samples 0
	$(PYTHON) -m lna.results build/typical/spec/values.csv "make typical"

# crossings of the ranges, once outside CI
crossings: gds
	signoff sim -j 3 --out build/crossings crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0
	$(PYTHON) -m lna.crossings build/crossings/spec doc/crossings.rst "make crossings" $$(git rev-parse --short HEAD) $$(date +%Y-%m-%d)

# input at which M1's gate peaks at 1.32 V, each range at ss_hot and ff_cold, once outside CI
# The three ranges run side by side, one ngspice run each, and the table
# step fails if any run printed no level.
highest: gds
	signoff sim -j 1 --out build/highest/high highest/highest.toml highest --corner ss_hot,ff_cold --samples 0 --at low_gain=0 --at third=0 & \
	signoff sim -j 1 --out build/highest/low highest/highest.toml highest --corner ss_hot,ff_cold --samples 0 --at low_gain=1 --at third=0 & \
	signoff sim -j 1 --out build/highest/third highest/highest.toml highest --corner ss_hot,ff_cold --samples 0 --at low_gain=0 --at third=1 & \
	wait
	$(PYTHON) -m lna.highest table doc/highest.rst "make highest" $$(git rev-parse --short HEAD) $$(date +%Y-%m-%d) build/highest/high build/highest/low build/highest/third

# compression and blocker points at tt, once outside CI
linearity: gds
	signoff sim -j 6 --out $(LINEARITY)/compress_hg linearity/linearity.toml compress --corner tt --samples 0 --at low_gain=0 --at tone_dbm=$(HG_TONE)
	signoff sim -j 6 --out $(LINEARITY)/compress_lg linearity/linearity.toml compress --corner tt --samples 0 --at low_gain=1 --at tone_dbm=$(LG_TONE)
	signoff sim -j 6 --out $(LINEARITY)/compress_vlg linearity/linearity.toml compress --corner tt --samples 0 --at third=1 --at tone_dbm=$(VLG_TONE)
	signoff sim -j 6 --out $(LINEARITY)/desense_hg linearity/linearity.toml desense --corner tt --samples 0 --at low_gain=0 --at wanted_dbm=-50 --at blocker_dbm=$(HG_BLOCKER)
	signoff sim -j 6 --out $(LINEARITY)/desense_lg linearity/linearity.toml desense --corner tt --samples 0 --at low_gain=1 --at wanted_dbm=-40 --at blocker_dbm=$(LG_BLOCKER)
	signoff sim -j 6 --out $(LINEARITY)/desense_vlg linearity/linearity.toml desense --corner tt --samples 0 --at third=1 --at wanted_dbm=-30 --at blocker_dbm=$(VLG_BLOCKER)
	$(PYTHON) -m lna.linearity points doc/linearity_points.csv "make linearity" $(LINEARITY)/compress_hg $(LINEARITY)/compress_lg $(LINEARITY)/compress_vlg $(LINEARITY)/desense_hg $(LINEARITY)/desense_lg $(LINEARITY)/desense_vlg

# low-gain gain under supply ripple, once at tt outside CI
ripple: gds
	signoff sim -j 2 --out build/ripple ripple/ripple.toml ripple_lg --corner tt --samples 0 --at ripple=0.01,0

# curves and tables of the datasheet, from the last signoff run of lna.toml
datasheet: venv
	$(PYTHON) -m lna.plots $(SIGNED) "$(SIGNED_BY)" doc/linearity_points.csv
	$(PYTHON) -m lna.datasheet $(SIGNED) "$(SIGNED_BY)" doc/linearity_points.csv

# pictures of the drawn blocks
layout-png: gds
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png
	$(PYTHON_EXE) layout/picture.py $(RF_GDS) doc/layout_rf.png 900 420

# supply before reference, once at tt
powerup: gds
	signoff sim --out build/powerup signoff/lna.toml tran_vdd_first --corner tt

clean:
	rm -rf build spec runs
