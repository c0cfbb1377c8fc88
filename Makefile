PYTHON ?= python3
CONFIG := signoff/spirx.toml
BENCHES := sparam noise supply compression amplify startup power
RUNS := build/runs

.PHONY: all gmid test signoff check characterise crossings aggressor-stopped plots clean

all: gmid

# GM/ID TABLES
gmid: build/gmid/sg13_lv_nmos.csv

build/gmid/sg13_lv_nmos.csv: spirx/gmid.py
	$(PYTHON) -m spirx.gmid --out build/gmid

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# Pending rows are printed whatever the verdict.
check: all
	@$(PYTHON) -m pytest -q tests; tests=$$?; \
	signoff run $(CONFIG); verdict=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$(( tests || verdict ))

# MAIN JOB: EVERY BENCH AT THE TYPICAL CORNER
characterise: all
	@mkdir -p $(RUNS)
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt > $(RUNS)/$$bench.tt.log || { cat $(RUNS)/$$bench.tt.log; exit 1; }; \
	done
	@for bench in $(BENCHES); do \
		echo; echo "$$bench, schematic, tt"; cat build/signoff/spirx.sim.$$bench/spec/table.md; \
	done
	@echo; echo "transformer, lumped model"; $(PYTHON) -m spirx.transformer lumped/transformer.sp

# RECORDED RUNS OUTSIDE CI
crossings: all
	@mkdir -p $(RUNS)
	@for corner in ss_cold ff_cold; do \
		for bench in sparam compression; do \
			signoff sim $(CONFIG) $$bench --corner $$corner | tee $(RUNS)/$$bench.$$corner.log || exit 1; \
		done; \
	done

aggressor-stopped: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) amplify --corner tt --at clock_on=0 | tee $(RUNS)/amplify.stopped.log

# DOCUMENT PLOTS (committed, with this target as their generator)
plots: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) sparam --corner tt > $(RUNS)/sparam.plot.log
	$(PYTHON) -m spirx.plots build/signoff/spirx.sim.sparam/spec/sparam/tt doc/sparam_tt.png \
		--label "spirx S-parameters at tt, schematic (signoff sim sparam --corner tt)"

clean:
	rm -rf build
