# gisbulkrect: benches, sign-off and the model's routines

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)

.PHONY: setup pce test unit layout signoff pending match match-tied sim refstart-sweep plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# main job: PCE at -7 dBm at the typical corner, on the schematic
pce: setup
	signoff sim signoff/gisbulkrect.toml pce --corner tt

# every test CI runs
test: setup unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# drawn blocks: each script writes build/layout/BLOCK.mag and its device cells
layout:
	@mkdir -p build/layout
	@for script in $(LAYOUTS); do \
	  block=$$(basename $$script .tcl); \
	  echo "== magic $$script"; \
	  rm -f build/layout/$$block.mag; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script </dev/null >build/layout/$$block.log 2>&1; \
	  test -s build/layout/$$block.mag || { tail -20 build/layout/$$block.log; echo "no layout written for $$block"; exit 1; }; \
	done

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing: make sim BENCH=powerup CORNER=ss_cold
BENCH ?= pce
CORNER ?= tt
sim:
	signoff sim signoff/gisbulkrect.toml $(BENCH) --corner $(CORNER)

# reference start-up on ramps of 100 ns to 40 us and at held levels of 0.5 to 1.8 V, every corner;
# not part of CI, prints one line per case
STARTUP_CORNERS := tt,ss_cold,ff_hot
refstart-sweep:
	signoff sim signoff/gisbulkrect.toml refstart -j 3 --corner $(STARTUP_CORNERS) \
	  --at tramp=100n,300n,1u,3u,10u,40u --out build/signoff/refstart-ramps
	signoff sim signoff/gisbulkrect.toml refstart -j 3 --corner $(STARTUP_CORNERS) \
	  --at tramp=100n,10u --at vend=0.5,0.6,0.7,1.0,1.2,1.5,1.8 --out build/signoff/refstart-levels

# board match, set once at tt and held at every corner
match: setup
	$(PYTHON) model/match.py

match-tied: setup
	$(PYTHON) model/match.py --tied

# README plots from fresh tt runs of pce and powerup
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	signoff sim signoff/gisbulkrect.toml pce --corner tt
	signoff sim signoff/gisbulkrect.toml powerup --corner tt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
