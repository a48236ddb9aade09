# gisbulkrect: benches, sign-off and the model's routines

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup pce test unit signoff pending match match-tied sim plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# main job: PCE at -7 dBm at the typical corner, on the schematic
pce: setup
	signoff sim signoff/gisbulkrect.toml pce --corner tt

# every test CI runs
test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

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
