PYTHON ?= python3
# sign-off configurations; each includes its locked limits file
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/spirx.toml
BENCHES := sparam noise supply compression amplify startup power
CROSSING_BENCHES := sparam noise supply compression startup power
CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives
RUNS := build/runs
JOBS ?= $(shell nproc)
INSTALLED := build/.installed
comma := ,
space := $(empty) $(empty)

.PHONY: all install gmid gds extracted test signoff check characterise crossings aggressor-stopped plots layout-plot clean

all: gmid gds extracted

# PYTHON PACKAGES
install: $(INSTALLED)

$(INSTALLED): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# GM/ID TABLES
gmid: build/gmid/sg13_lv_nmos.csv

build/gmid/sg13_lv_nmos.csv: spirx/gmid.py | $(INSTALLED)
	$(PYTHON) -m spirx.gmid --out build/gmid

# DRAWN CORE
# The whole amplifier's benches simulate Magic's extraction with its parallel fingers merged,
# which signoff checks against the schematic and against Magic's own capacitance.
gds: build/gds/spirx_core.gds

extracted: build/extracted/spirx_core_merged.spice

build/gds/spirx_core.gds: layout/spirx_core.py | $(INSTALLED)
	$(PYTHON) layout/spirx_core.py

build/extracted/spirx_core_merged.spice: build/gds/spirx_core.gds spirx/merge.py $(wildcard netlist/*.sp)
	signoff extract signoff/spirx_core.toml spirx_core -D extracted=
	$(PYTHON) -m spirx.merge build/extracted/spirx_core.spice $@

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Every configuration runs and the pending rows are printed, whatever the verdicts.
check: all
	@$(PYTHON) -m pytest -q tests; failed=$$?; \
	for config in $(CONFIGS); do \
		signoff run $$config || failed=1; \
	done; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$failed

# MAIN JOB: EVERY BENCH AT THE TYPICAL CORNER, SIDE BY SIDE
characterise: all
	@mkdir -p $(RUNS)
	@echo "running $(BENCHES) at tt, $(JOBS) at a time; logs in $(RUNS)"
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c \
		'echo "started {}"; if signoff sim $(CONFIG) {} --corner tt > $(RUNS)/{}.tt.log 2>&1; \
		then echo "finished {}"; else echo "FAILED {}"; cat $(RUNS)/{}.tt.log; exit 1; fi'
	@for bench in $(BENCHES); do \
		echo; echo "$$bench, extracted core, tt"; cat build/signoff/spirx.sim.$$bench/spec/table.md; \
	done
	@echo; echo "transformer, lumped model"; $(PYTHON) -m spirx.transformer lumped/transformer.sp

# RECORDED RUNS OUTSIDE CI
# The crossings of the specification's ranges are corners that the locked file does not hold,
# so they live in a configuration under build/ that CI never runs.
build/crossings.toml: spirx/crossings.py
	@mkdir -p build
	$(PYTHON) -m spirx.crossings > $@

crossings: all build/crossings.toml
	@mkdir -p $(RUNS)
	signoff sim build/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 -j $(JOBS) --out build/signoff/crossings | tee $(RUNS)/crossings.log

aggressor-stopped: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) amplify --corner tt --at clock_on=0 | tee $(RUNS)/amplify.stopped.log

# DOCUMENT PLOTS (committed, with these targets as their generators)
plots: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) sparam --corner tt > $(RUNS)/sparam.plot.log
	$(PYTHON) -m spirx.plots build/signoff/spirx.sim.sparam/spec/sparam/tt doc/sparam_tt.png \
		--label "spirx S-parameters at tt, extracted core (signoff sim sparam --corner tt)"

layout-plot: gds
	$(PYTHON) -m spirx.layout_plot build/gds/spirx_core.gds doc/spirx_core_layout.png

clean:
	rm -rf build
