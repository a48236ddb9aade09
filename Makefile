# gisbulkrect: benches, sign-off and the model's routines

# Set-up goes into a virtual environment under build/, because some Pythons refuse
# system-wide installs. It sees the system's packages, and its bin comes first on the
# path, so signoff's post scripts (python3 model/power.py) run in it too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)

.PHONY: setup pce test unit layout signoff pending match match-tied bridge-sweep crossings sim refstart-sweep bulkgain-sweep plots datasheet-plots layout-plot clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: PCE at -7 dBm at the typical corner, drawn blocks from their extraction
pce: setup layout
	signoff sim signoff/gisbulkrect.toml pce --corner tt

# every test CI runs
test: setup unit layout signoff pending

unit: setup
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

signoff: setup
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench once at the crossings the sign-off corners miss, four benches at a time
CROSSINGS := ss_hot ff_cold ss_rclow ff_rchigh
CROSS_BENCHES := pce testmode tgread clamp refstart refmin pgood_th powerup
crossings: setup layout
	@mkdir -p build
	@echo $(CROSS_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	  'for corner in $(CROSSINGS); do signoff sim benches/crossings.toml BENCH --corner $$corner --samples 0 2>&1 | grep -v "^Not a sign-off"; done >build/crossings.BENCH.txt'
	@cat $(CROSS_BENCHES:%=build/crossings.%.txt)

# one bench at one corner while designing: make sim BENCH=powerup CORNER=ss_cold
BENCH ?= pce
CORNER ?= tt
sim: setup layout
	signoff sim signoff/gisbulkrect.toml $(BENCH) --corner $(CORNER)

# reference start-up on ramps of 100 ns to 40 us and at held levels of 0.5 to 1.8 V, every corner;
# not part of CI, prints one line per case; a case over the ref_startup limit does not stop the second run
STARTUP_CORNERS := tt,ss_cold,ff_hot
refstart-sweep: setup layout
	-signoff sim signoff/gisbulkrect.toml refstart -j 3 --corner $(STARTUP_CORNERS) \
	  --at tramp=100n,300n,1u,3u,10u,40u --out build/signoff/refstart-ramps
	-signoff sim signoff/gisbulkrect.toml refstart -j 3 --corner $(STARTUP_CORNERS) \
	  --at tramp=100n,10u --at vend=0.5,0.6,0.7,1.0,1.2,1.5,1.8 --out build/signoff/refstart-levels

# bulkgain from -15 to +5 dBm at tt, each bridge through its own match set at -7 dBm and held over power;
# not part of CI (30 to 60 minutes on two cores); a power without figures is shown in the table and fails the target
bulkgain-sweep: setup layout
	-signoff sim signoff/gisbulkrect.toml bulkgain --corner tt --at pin_dbm=-15,-12,-9,-7,-5,-3,0,3,5 -j 2 \
	  --out build/bulkgain-sweep
	$(PYTHON) model/bulkgain_sweep.py build/bulkgain-sweep

# board match, set once at tt and held at every corner
match: setup layout
	$(PYTHON) model/match.py

match-tied: setup layout
	$(PYTHON) model/match.py --tied

# bridge and n-well switch sizes, each with its own match (about 10 minutes a size on one core)
bridge-sweep: setup layout
	$(PYTHON) model/bridge_sweep.py

# README plots from fresh tt runs of pce and powerup
plots: setup layout
	signoff sim signoff/gisbulkrect.toml pce --corner tt
	signoff sim signoff/gisbulkrect.toml powerup --corner tt
	$(PYTHON) doc/plots.py

# datasheet curves: the model bench at every corner (three runs at once each), pgood_th's 30 samples, powerup,
# then doc/datasheet_*.png; model_pce is held at tt only, so a gap past it elsewhere does not stop the plots
datasheet-plots: setup layout
	-MODEL_JOBS=3 signoff sim signoff/gisbulkrect.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/model
	-signoff sim signoff/gisbulkrect.toml pgood_th --corner tt,ss_cold,ff_hot -j 6 --out build/datasheet/pgood_th
	-signoff sim signoff/gisbulkrect.toml powerup --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet/powerup
	$(PYTHON) doc/datasheet_plots.py

# doc/layout.png from the drawn blocks, through the GDS that Magic writes
layout-plot: setup layout
	@mkdir -p build/plot
	@for script in $(LAYOUTS); do \
	  block=$$(basename $$script .tcl); \
	  echo "== gds $$block"; \
	  rm -f build/plot/$$block.gds; \
	  printf 'cd build/layout\nload %s\ngds write ../plot/%s.gds\nquit -noprompt\n' $$block $$block | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) >build/plot/$$block.log 2>&1; \
	  test -s build/plot/$$block.gds || { tail -20 build/plot/$$block.log; echo "no GDS written for $$block"; exit 1; }; \
	done
	$(PYTHON) doc/layout_plot.py

clean:
	rm -rf build
