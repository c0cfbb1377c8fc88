PYTHON ?= python3
# sign-off configurations; each includes its locked limits file
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/spirx.toml
BENCHES := sparam noise supply compression amplify startup power two_tone model low_gain compression_low mode_change off_current wake_up
CROSSING_BENCHES := sparam spread noise supply compression startup power
CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives
SCHEMATIC_BENCHES := sparam noise supply compression startup power model low_gain compression_low mode_change off_current wake_up
SCHEMATIC_CORNERS := tt ss_hot ss_cold ff_cold
RUNS := build/runs
JOBS ?= $(shell nproc)
INSTALLED := build/.installed
comma := ,
space := $(empty) $(empty)

# signoff sim exits 1 where a row misses, as two rows of signoff/pending do. A recorded run fails
# only where a run gave no value or signoff sim did not finish; $(1) is its log.
gave_values = grep -q "^Not a sign-off" $(1) && ! grep -q "gave no value\|not measured" $(1) || \
	{ cat $(1); echo "$(1): a run gave no value or signoff sim did not finish"; exit 1; }

.PHONY: all install gmid gds extracted test signoff check characterise crossings schematic-view aggressor-stopped wiring-groups noise-budget retune pad-order plots layout-plot transformer-solve drawn-transformer transformer-drc transformer-layout-plot clean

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
gds: build/gds/spirx_core.gds build/gds/transformer.gds

extracted: build/extracted/spirx_core_merged.spice

build/gds/spirx_core.gds: $(filter-out layout/transformer.py,$(wildcard layout/*.py)) | $(INSTALLED)
	$(PYTHON) layout/spirx_core.py

build/gds/transformer.gds: layout/transformer.py layout/kit.py | $(INSTALLED)
	$(PYTHON) layout/transformer.py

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
	$(PYTHON) -m spirx.transformer_drc build/gds/transformer.gds --out build/transformer_drc || failed=1; \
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
		'echo "started {}"; signoff sim $(CONFIG) {} --corner tt > $(RUNS)/{}.tt.log 2>&1; \
		$(call gave_values,$(RUNS)/{}.tt.log); echo "finished {}"'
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

# The schematic view is signoff/spirx.toml without the layout and extraction of its library.
# The model bench flattens the schematic's cells itself. Rows that miss on the schematic are
# recorded, and only a run that gave no value fails the target.
build/schematic.toml: spirx/views.py signoff/spirx.toml
	@mkdir -p build
	$(PYTHON) -m spirx.views > $@.part && mv $@.part $@

schematic-view: build/schematic.toml | $(INSTALLED)
	@mkdir -p $(RUNS)
	-signoff sim build/schematic.toml $(SCHEMATIC_BENCHES) --corner $(subst $(space),$(comma),$(SCHEMATIC_CORNERS)) \
		--samples 0 -j 2 --out build/signoff/schematic > $(RUNS)/schematic.log 2>&1
	@cat $(RUNS)/schematic.log
	@$(call gave_values,$(RUNS)/schematic.log)

aggressor-stopped: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) amplify --corner tt --at clock_on=0 | tee $(RUNS)/amplify.stopped.log

# The sparam bench at tt on copies of the extraction, each without one group of its wiring
# capacitance, two runs at a time. Copies and runs in build/wiring_groups, the table in $(RUNS).
wiring-groups: all | $(INSTALLED)
	@mkdir -p $(RUNS)
	$(PYTHON) -m spirx.wiring_groups build/extracted/spirx_core_merged.spice --config $(CONFIG) \
		--out build/wiring_groups --table $(RUNS)/wiring_groups.rst --jobs 2

# The match, Ct, Rf and Cg searched over the spread cases at the four corners, about the committed
# values, on copies of signoff's decks for the extraction. Every candidate's margins in $(RUNS)/retune.csv.
retune: all | $(INSTALLED)
	@mkdir -p $(RUNS)
	$(PYTHON) -m spirx.retune --rounds 2 --jobs $(JOBS) --out build/retune --table $(RUNS)/retune.csv \
		> $(RUNS)/retune.log 2>&1 || { cat $(RUNS)/retune.log; exit 1; }
	@cat $(RUNS)/retune.log

# The sparam, spread and supply benches with vss_buf on pad 4, beside vss_stage's pad 3, in
# copies under build/pad_order that a generated configuration names; not a sign-off.
PAD_SWAPPED := vss_stage vss_stage vss_stage vss_buf vss vss
PAD_BENCHES := sparam spread supply

pad-order: all
	@mkdir -p $(RUNS) build/pad_order
	@echo '# Generated by make pad-order; not a sign-off configuration.' > build/pad_order/pad_order.toml
	@echo 'include = "$(CONFIG)"' >> build/pad_order/pad_order.toml
	@echo 'name = "spirx_pad_order"' >> build/pad_order/pad_order.toml
	@for bench in $(PAD_BENCHES); do \
		sed 's/^xpackage bench vdd .* package$$/xpackage bench vdd $(PAD_SWAPPED) package/' benches/$$bench.sp \
			> build/pad_order/$$bench.sp; \
		grep -q "^xpackage bench vdd $(PAD_SWAPPED) package$$" build/pad_order/$$bench.sp || \
			{ echo "pad-order: no package instance replaced in benches/$$bench.sp"; exit 1; }; \
		post=$$(sed -n "/^name = \"$$bench\"/,/^$$/s/^post = //p" $(CONFIG)); \
		printf '\n[[bench]]\nname = "%s_swapped"\ndeck = "build/pad_order/%s.sp"\n' $$bench $$bench \
			>> build/pad_order/pad_order.toml; \
		[ -z "$$post" ] || echo "post = $$post" >> build/pad_order/pad_order.toml; \
	done
	-signoff sim build/pad_order/pad_order.toml $(addsuffix _swapped,$(PAD_BENCHES)) \
		--corner $(subst $(space),$(comma),$(DRAWN_CORNERS)) --samples 0 -j $(JOBS) --out build/signoff/pad_order \
		> $(RUNS)/pad_order.log 2>&1
	@cat $(RUNS)/pad_order.log
	@$(call gave_values,$(RUNS)/pad_order.log)

# The noise bench at tt beside a copy that keeps every device's noise, summed by contributor. The
# copy, its configuration and the runs go to build/noise_budget, the log and the table to $(RUNS).
noise-budget: all | $(INSTALLED)
	@mkdir -p $(RUNS)
	$(PYTHON) -m spirx.noise_budget --config $(CONFIG) --out build/noise_budget --table $(RUNS)/noise_budget.rst \
		> $(RUNS)/noise_budget.log 2>&1 || { cat $(RUNS)/noise_budget.log; exit 1; }
	@cat $(RUNS)/noise_budget.log

# DRAWN TRANSFORMER
# The field solvers live in a venv of their own, since Palace brings its own MPI. The solve
# rewrites lumped/transformer_drawn.sp, which is committed; one Palace run at a time.
FIELDS := build/fields
DRAWN_CORNERS := tt ss_hot ss_cold ff_cold
DRAWN_BENCHES := sparam noise supply compression startup power two_tone model
drawn_value = $(shell sed -n 's/^\.param $(1)=//p' lumped/transformer_drawn.sp)

$(FIELDS)/.installed: requirements.txt
	python3 -m venv $(FIELDS)
	$(FIELDS)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt \
		palace-solver==0.18.1.post5 gmsh==4.15.2
	touch $@

transformer-solve: build/gds/transformer.gds $(FIELDS)/.installed
	@mkdir -p $(RUNS)
	SPIRX_FIELDS=$(abspath $(FIELDS)) $(FIELDS)/bin/python -m spirx.transformer_solve build/gds/transformer.gds --out lumped/transformer_drawn.sp \
		--palace build/palace > $(RUNS)/transformer_solve.log 2>&1 || { tail -20 $(RUNS)/transformer_solve.log; exit 1; }
	@cat lumped/transformer_drawn.sp

# Every bench but amplify at the four corners with the drawing's own k and Q1, first on PyPEEC's
# L1 and L2, which the lumped model holds, then on Palace's.
DRAWN_SIM = signoff sim $(CONFIG) $(DRAWN_BENCHES) --corner $(subst $(space),$(comma),$(DRAWN_CORNERS)) --samples 0 \
	-j $(JOBS) --at k=$(call drawn_value,k_drawn) --at q1=$(call drawn_value,q1_drawn)

drawn-transformer: all
	@mkdir -p $(RUNS)
	-$(DRAWN_SIM) --out build/signoff/drawn_transformer > $(RUNS)/drawn_transformer.log 2>&1
	@cat $(RUNS)/drawn_transformer.log
	-$(DRAWN_SIM) --at l1=$(call drawn_value,palace_l1) --at l2=$(call drawn_value,palace_l2) \
		--out build/signoff/drawn_transformer_palace > $(RUNS)/drawn_transformer_palace.log 2>&1
	@cat $(RUNS)/drawn_transformer_palace.log
	@$(call gave_values,$(RUNS)/drawn_transformer.log)
	@$(call gave_values,$(RUNS)/drawn_transformer_palace.log)

# The kit's KLayout DRC decks on the transformer, which no signoff configuration holds.
transformer-drc: build/gds/transformer.gds
	$(PYTHON) -m spirx.transformer_drc build/gds/transformer.gds --out build/transformer_drc

transformer-layout-plot: build/gds/transformer.gds
	$(PYTHON) -m spirx.transformer_plot build/gds/transformer.gds doc/transformer_layout.png \
		--label "drawn transformer, layout/transformer.py (make transformer-layout-plot)"

# DOCUMENT PLOTS (committed, with these targets as their generators)
plots: all
	@mkdir -p $(RUNS)
	-signoff sim $(CONFIG) sparam --corner tt > $(RUNS)/sparam.plot.log 2>&1
	@$(call gave_values,$(RUNS)/sparam.plot.log)
	$(PYTHON) -m spirx.plots build/signoff/spirx.sim.sparam/spec/sparam/tt doc/sparam_tt.png \
		--label "spirx S-parameters at tt, extracted core (signoff sim sparam --corner tt)"

# DATASHEET PLOTS AND TOUCHSTONE
# Runs of the extracted core at every corner, one folder per bench. The stamp is written
# inside the run folder, which signoff empties first, so a failed run leaves no stamp.
DATASHEET_CORNERS := tt ss_hot ss_cold ff_cold
DATASHEET_RUNS := build/signoff/plots
DATASHEET_LABEL := extracted core, corners $(DATASHEET_CORNERS)
DATASHEET_PLOTS := $(PYTHON) -m spirx.plots --made-by "make datasheet-plots" --corners $(DATASHEET_CORNERS)

.PHONY: touchstone datasheet-plots

$(DATASHEET_RUNS).%/finished: benches/%.sp $(CONFIG) signoff/spirx.limits.toml build/extracted/spirx_core_merged.spice \
		$(wildcard lumped/*.sp) | $(INSTALLED)
	@mkdir -p $(RUNS)
	-signoff sim $(CONFIG) $* --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 -j $(JOBS) \
		--out $(DATASHEET_RUNS).$* > $(RUNS)/$*.datasheet.log 2>&1
	@$(call gave_values,$(RUNS)/$*.datasheet.log)
	touch $@

touchstone: $(DATASHEET_RUNS).sparam/finished spirx/touchstone.py
	$(PYTHON) -m spirx.touchstone $(DATASHEET_RUNS).sparam/spec/sparam build/touchstone $(DATASHEET_CORNERS) \
		--comment "spirx, extracted core, signoff sim sparam"

datasheet-plots: doc/sparam_corners.png doc/nf_corners.png doc/supply_ratio.png doc/startup_ramp.png doc/wake_up.png

doc/sparam_corners.png: $(DATASHEET_RUNS).sparam/finished spirx/plots.py spirx/rf.py
	$(DATASHEET_PLOTS) --figure sparam-corners $(DATASHEET_RUNS).sparam/spec/sparam $@ \
		--label "spirx S-parameters, $(DATASHEET_LABEL) (signoff sim sparam)"

doc/nf_corners.png: $(DATASHEET_RUNS).noise/finished spirx/plots.py spirx/rf.py
	$(DATASHEET_PLOTS) --figure nf-corners $(DATASHEET_RUNS).noise/spec/noise $@ \
		--label "spirx noise figure, $(DATASHEET_LABEL) (signoff sim noise)"

doc/supply_ratio.png: $(DATASHEET_RUNS).supply/finished spirx/plots.py spirx/rf.py
	$(DATASHEET_PLOTS) --figure supply-ratio $(DATASHEET_RUNS).supply/spec/supply $@ \
		--label "spirx supply ratio, $(DATASHEET_LABEL) (signoff sim supply)"

# The startup rows set the temperature themselves, so ss_cold runs exactly as ss_hot and is not drawn.
doc/startup_ramp.png: $(DATASHEET_RUNS).startup/finished spirx/plots.py spirx/rf.py
	$(PYTHON) -m spirx.plots --made-by "make datasheet-plots" --corners tt ss_hot ff_cold \
		--figure startup-ramp $(DATASHEET_RUNS).startup/spec/startup $@ \
		--label "spirx start-up ramp, extracted core, corners tt ss_hot ff_cold at -20 and 85 C (signoff sim startup)"

doc/wake_up.png: $(DATASHEET_RUNS).wake_up/finished spirx/plots.py spirx/post.py spirx/rf.py
	$(DATASHEET_PLOTS) --figure wake-up $(DATASHEET_RUNS).wake_up/spec/wake_up $@ \
		--label "spirx wake-up, $(DATASHEET_LABEL) (signoff sim wake_up)"

# LONG RECORDS FROM THE MODEL
# The compression curve and the two-tone products at every corner, each model beside the transient
# compression bench of its corner at -25 dBm and the two-tone bench's intercept at -30 dBm. The
# table goes to build/runs/records.log.
RECORDS := build/signoff/records

.PHONY: records

records: all
	@mkdir -p $(RUNS)
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 -j $(JOBS) \
		--out $(RECORDS).model > $(RUNS)/records.model.log 2>&1
	@$(call gave_values,$(RUNS)/records.model.log)
	-signoff sim $(CONFIG) compression --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 -j $(JOBS) \
		--out $(RECORDS).compression > $(RUNS)/records.compression.log 2>&1
	@$(call gave_values,$(RUNS)/records.compression.log)
	-signoff sim $(CONFIG) two_tone --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 -j $(JOBS) \
		--out $(RECORDS).two_tone > $(RUNS)/records.two_tone.log 2>&1
	@$(call gave_values,$(RUNS)/records.two_tone.log)
	$(PYTHON) -m spirx.records $(RECORDS).model/spec/model $(RECORDS).compression/spec/compression \
		$(RECORDS).two_tone/spec/two_tone --corners $(DATASHEET_CORNERS) --plots doc > $(RUNS)/records.log
	@cat $(RUNS)/records.log

# TWO-TONE LEVELS
# The two-tone bench at two levels at every corner. Third-order products give the same intercept
# at both and rise 3 dB for each dB of input.
TWO_TONE_LEVELS := build/signoff/two_tone_levels

.PHONY: two-tone-check

two-tone-check: all
	@mkdir -p $(RUNS)
	-signoff sim $(CONFIG) two_tone --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 \
		--at tone_dbm=-30,-40 -j $(JOBS) --out $(TWO_TONE_LEVELS) > $(RUNS)/two_tone_levels.log 2>&1
	@$(call gave_values,$(RUNS)/two_tone_levels.log)
	$(PYTHON) -m spirx.intercept $(TWO_TONE_LEVELS)/spec/two_tone --corners $(DATASHEET_CORNERS) \
		--levels -30 -40 > $(RUNS)/two_tone_levels.table
	@cat $(RUNS)/two_tone_levels.table

# USER FIGURES
# Settling from supply-up with the tone on from t = 0, at tt and at the slowest corner, and the
# supply current at every corner. Logs in build/runs.
.PHONY: user-figures

user-figures: all
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) amplify --corner tt,ss_cold --samples 0 --at tone_start=0 -j $(JOBS) \
		--out build/signoff/settle > $(RUNS)/settle.log 2>&1 || { cat $(RUNS)/settle.log; exit 1; }
	@cat $(RUNS)/settle.log
	@# The power row, bounded at tt alone, is forced to every corner here and misses at ff_cold, so
	@# signoff sim exits 1. The target fails only where a corner printed no current.
	-signoff sim $(CONFIG) power --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 -j $(JOBS) \
		--out build/signoff/current > $(RUNS)/current.log 2>&1
	@cat $(RUNS)/current.log
	@for corner in $(DATASHEET_CORNERS); do \
		grep -q "^power $$corner: .*current_ma=" $(RUNS)/current.log || { echo "no current at $$corner"; exit 1; }; \
	done

# DATASHEET RESULTS TABLE
# From the values that the last signoff run of each configuration left under build/signoff.
.PHONY: datasheet-table

datasheet-table:
	$(PYTHON) -m spirx.datasheet signoff/spirx.toml=build/signoff/spirx/spec/values.csv \
		signoff/spirx_core.toml=build/signoff/spirx_core/spec/values.csv --output doc/datasheet_results.rst --readme README.md \
		--run "the values of signoff run on signoff/spirx.toml and signoff/spirx_core.toml of $$(date -r build/signoff/spirx/report.json +%F)"

layout-plot: gds
	$(PYTHON) -m spirx.layout_plot build/gds/spirx_core.gds doc/spirx_core_layout.png

clean:
	rm -rf build
