# outphase-hold build and checks. `make test` is the command that CI runs.

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/outphase_hold.toml

.PHONY: all rtl layout layout-plot check pytest signoff pending test spectrum datasheet-plots crossings crossing-runs mismatch-record model-records model-runs model-mismatch model-comparison comparison-runs schematic-compare \
	temperature-record temperature-runs temperature-table \
	estimator-records estimator-convergence estimator-accuracy estimator-limits estimator-mismatch estimator-temperature estimator-curves clean

all: rtl

# SEQUENCER IMAGE FOR D_COSIM
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT: sampler and flip switches (PYTHON_EXE must have the klayout module)
LAYER_PROPERTIES = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sampler.py build/layout/sampler.gds
	$(PYTHON_EXE) layout/flip_switches.py build/layout/flip_switches.gds

# The flip switches are drawn with the sampler in its place beside them.
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py doc/sampler_layout.png $(LAYER_PROPERTIES) 900 1500 build/layout/sampler.gds
	$(PYTHON_EXE) layout/plot.py doc/flip_switches_layout.png $(LAYER_PROPERTIES) 1000 1000 \
		build/layout/flip_switches.gds build/layout/sampler.gds

# TESTS
pytest:
	$(PYTHON) -m pytest -q

# Every configuration always runs; the target fails if any verdict does.
# The whole design runs in the background, so the two drawn blocks' short runs overlap its rows;
# its log is printed once it ends.
signoff: rtl layout
	mkdir -p build/logs
	signoff run $(CONFIG) > build/logs/whole.log 2>&1 & whole_pid=$$!; \
	signoff run signoff/sampler.toml; sampler=$$?; \
	signoff run signoff/flip_switches.toml; flip=$$?; \
	wait $$whole_pid; whole=$$?; \
	cat build/logs/whole.log; \
	test $$sampler -eq 0 -a $$flip -eq 0 -a $$whole -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl pytest signoff pending

# MAIN JOB: spectrum at the typical corner, with its plot
spectrum: rtl layout
	signoff sim $(CONFIG) spectrum --corner tt
	cp build/signoff/outphase_hold.sim.spectrum/spec/spectrum/tt/spectrum.png build/spectrum_tt.png
	@echo "wrote build/spectrum_tt.png"

# DATASHEET CURVES from the folder of a signoff run; SKIP_MODEL=1 leaves out the model's curve
RUN ?= build/signoff/outphase_hold

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --out doc$(if $(SKIP_MODEL), --skip-model)

# CROSSINGS: block benches at the crossing corners, run once outside CI
CROSSINGS ?= ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES ?= bootstrap ota_op loop trim startup settling noise
CROSSING_JOBS ?= 2
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))
CROSSING_COMMAND := make crossings$(if $(filter command line,$(origin CROSSINGS)), CROSSINGS='$(CROSSINGS)')$(if $(filter command line,$(origin CROSSING_BENCHES)), CROSSING_BENCHES='$(CROSSING_BENCHES)')

crossings: rtl layout
	rm -rf build/crossings
	$(MAKE) -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) scripts/crossings_table.py --runs build/crossings --config crossings/crossings.toml \
		--corners $(CROSSINGS) --benches $(CROSSING_BENCHES) \
		--command "$(CROSSING_COMMAND)" --out doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

# signoff's exit status is left to the log, which the table script reads in full.
build/crossings/%.log:
	mkdir -p $(@D)
	signoff sim crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 \
		--out build/crossings/$* > $@ 2>&1 || true

# MISMATCH RECORD: spectrum at tt with 10 mismatch samples, run once outside CI
MISMATCH_SAMPLES ?= 10
MISMATCH_JOBS ?= 2

mismatch-record: rtl layout
	rm -rf build/mismatch_tt
	mkdir -p build/mismatch_tt
	signoff sim $(CONFIG) spectrum --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
		--out build/mismatch_tt/spectrum > build/mismatch_tt/spectrum.log 2>&1 || true
	$(PYTHON) scripts/mismatch_table.py --run build/mismatch_tt/spectrum --log build/mismatch_tt/spectrum.log \
		--samples $(MISMATCH_SAMPLES) --command "make mismatch-record$(if $(filter command line,$(origin MISMATCH_SAMPLES)), MISMATCH_SAMPLES=$(MISMATCH_SAMPLES))" \
		--out doc/mismatch_tt.md

# MODEL RECORDS: the error model's long records, from the model bench at each corner, run once outside CI
MODEL_CORNERS ?= tt ss_cold ff_hot
MODEL_JOBS ?= 3
MODEL_LOGS := $(foreach corner,$(MODEL_CORNERS),build/model_records/$(corner).log)

model-records: rtl layout
	rm -rf build/model_records
	$(MAKE) -j$(MODEL_JOBS) model-runs
	$(PYTHON) scripts/model_records.py sweeps --runs build/model_records --corners $(MODEL_CORNERS) \
		--command "make model-records" --out doc/model_records.md

model-runs: $(MODEL_LOGS)

build/model_records/%.log:
	mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* -j 1 --out build/model_records/$* > $@ 2>&1 || true

# MODEL MISMATCH RECORD: block benches at tt with 30 mismatch samples, against the transistor record
MODEL_SAMPLES ?= 30
MODEL_MISMATCH_JOBS ?= 6

model-mismatch: rtl layout
	rm -rf build/model_mismatch
	mkdir -p build/model_mismatch
	signoff sim $(CONFIG) model --corner tt --samples $(MODEL_SAMPLES) -j $(MODEL_MISMATCH_JOBS) \
		--out build/model_mismatch/model > build/model_mismatch/model.log 2>&1 || true
	$(PYTHON) scripts/model_records.py mismatch --run build/model_mismatch/model --log build/model_mismatch/model.log \
		--samples $(MODEL_SAMPLES) --transistors doc/mismatch_tt.md --command "make model-mismatch" \
		--out doc/model_mismatch_tt.md

# MODEL COMPARISON: the whole-circuit comparison of the model bench at the other corners, run once outside CI.
# Each run simulates its two whole-circuit decks side by side.
COMPARISON_CORNERS ?= ss_cold ff_hot
COMPARISON_JOBS ?= 1
COMPARISON_LOGS := $(foreach corner,$(COMPARISON_CORNERS),build/model_comparison/$(corner).log)

model-comparison: rtl layout
	rm -rf build/model_comparison
	$(MAKE) -j$(COMPARISON_JOBS) comparison-runs
	$(PYTHON) scripts/model_records.py comparison --runs build/model_comparison --corners $(COMPARISON_CORNERS) \
		--command "make model-comparison$(if $(filter command line,$(origin COMPARISON_CORNERS)), COMPARISON_CORNERS='$(COMPARISON_CORNERS)')" \
		--out doc/model_comparison.md

comparison-runs: $(COMPARISON_LOGS)

build/model_comparison/%.log:
	mkdir -p $(@D)
	MODEL_COMPARE=1 signoff sim $(CONFIG) model --corner $* -j 1 --out build/model_comparison/$* > $@ 2>&1 || true

# SCHEMATIC AGAINST EXTRACTED: the figures that the drawn blocks move, against a signoff run's folder (RUN)
COMPARE_JOBS ?= 6

schematic-compare: rtl layout
	rm -rf build/schematic_compare
	signoff sim $(CONFIG) spectrum settling trim loop noise --corner tt,ss_cold,ff_hot --samples 0 --schematic \
		-j $(COMPARE_JOBS) --out build/schematic_compare > build/schematic_compare.log 2>&1 || true
	$(PYTHON) scripts/schematic_compare.py --schematic build/schematic_compare --extracted $(RUN) \
		--command "make schematic-compare" --out doc/schematic_compare.md

# TEMPERATURE RECORD: the trim code from 27 C against the code chosen at -40 and 85 C, run once outside CI.
# TEMPERATURE_BASE names a signoff run folder whose tt spectrum runs give the 27 C codes; left empty, they run here.
TEMPERATURE_BASE ?=
TEMPERATURE_JOBS ?= 3
TEMPERATURE_DIR := build/temperature_record
TEMPERATURE_FROM := $(if $(TEMPERATURE_BASE),$(TEMPERATURE_BASE),$(TEMPERATURE_DIR)/base)
TEMPERATURE_COMMAND := make temperature-runs$(if $(TEMPERATURE_BASE), TEMPERATURE_BASE=$(TEMPERATURE_BASE))

temperature-record: rtl layout
	$(MAKE) temperature-runs
	$(MAKE) temperature-table

temperature-runs:
	rm -rf $(TEMPERATURE_DIR)
	mkdir -p $(TEMPERATURE_DIR)
	git describe --always --dirty=-dirty --abbrev=12 > $(TEMPERATURE_DIR)/commit
	$(if $(TEMPERATURE_BASE),,signoff sim $(CONFIG) spectrum --corner tt --samples 3 -j $(TEMPERATURE_JOBS) \
		--out $(TEMPERATURE_DIR)/base > $(TEMPERATURE_DIR)/base.log 2>&1 || true)
	codes=$$($(PYTHON) scripts/temperature_record.py codes --base $(TEMPERATURE_FROM)) || exit 1; \
	FIXED_CODES=$$codes signoff sim temperature/temperature.toml fixed_code --corner tt --samples 3 \
		-j $(TEMPERATURE_JOBS) --out $(TEMPERATURE_DIR)/temperature > $(TEMPERATURE_DIR)/temperature.log 2>&1 || true

temperature-table:
	$(PYTHON) scripts/temperature_record.py table --base $(TEMPERATURE_FROM)$(if $(TEMPERATURE_BASE), --base-reused) \
		--run $(TEMPERATURE_DIR)/temperature --log $(TEMPERATURE_DIR)/temperature.log --run-commit $$(cat $(TEMPERATURE_DIR)/commit) \
		--command "$(TEMPERATURE_COMMAND)" --out doc/temperature_record.md

# ESTIMATOR RECORDS: the skew estimator's closed loop on the error model, run once outside CI.
# Each target reads the model bench's parameters from a signoff sim output folder. ESTIMATOR_RUN (corners tt,
# ss_cold, ff_hot), ESTIMATOR_MISMATCH_RUN (tt with mismatch samples) and ESTIMATOR_RAMP_RUN (the corners of
# estimator/ramp.toml) name existing folders, and ESTIMATOR_ORIGIN says what made them. Without one, the target
# runs the model bench into build/estimator first; delete build/estimator to run it again. The ramp also runs
# ESTIMATOR_RAMP_SAMPLES mismatch samples at each temperature, each a ramp of its own.
comma := ,
empty :=
space := $(empty) $(empty)
ESTIMATOR_CORNERS ?= tt ss_cold ff_hot
ESTIMATOR_RAMP_CORNERS ?= typ_m40 typ_m10 typ_27 typ_55 typ_85
ESTIMATOR_SAMPLES ?= 30
ESTIMATOR_RAMP_SAMPLES ?= 2  # signoff takes no single sample
ESTIMATOR_JOBS ?= 1
ESTIMATOR_MISMATCH_JOBS ?= 2
ESTIMATOR_ORIGIN ?= signoff sim of the model bench at the commit above
ESTIMATOR_MODEL := $(or $(ESTIMATOR_RUN),build/estimator/model)
ESTIMATOR_MISMATCH := $(or $(ESTIMATOR_MISMATCH_RUN),build/estimator/mismatch)
ESTIMATOR_RAMP := $(or $(ESTIMATOR_RAMP_RUN),build/estimator/ramp)
ESTIMATOR_GIVEN = $(strip $(foreach name,ESTIMATOR_RUN ESTIMATOR_MISMATCH_RUN ESTIMATOR_RAMP_RUN ESTIMATOR_ORIGIN,\
	$(if $(filter command line,$(origin $(name))),$(name)='$($(name))')))
ESTIMATOR_LOOP_JOBS ?= 6
ESTIMATOR_RECORD = $(PYTHON) scripts/estimator_records.py $(1) --jobs $(ESTIMATOR_LOOP_JOBS) --origin "$(ESTIMATOR_ORIGIN)" \
	--command "make $@$(if $(ESTIMATOR_GIVEN), $(ESTIMATOR_GIVEN))" --out doc/estimator_$(1).md

estimator-records: estimator-convergence estimator-accuracy estimator-limits estimator-mismatch estimator-temperature

estimator-convergence: $(if $(ESTIMATOR_RUN),,build/estimator/model.log)
	$(call ESTIMATOR_RECORD,convergence) --run $(ESTIMATOR_MODEL) --corners $(ESTIMATOR_CORNERS)

estimator-accuracy: $(if $(ESTIMATOR_RUN),,build/estimator/model.log)
	$(call ESTIMATOR_RECORD,accuracy) --run $(ESTIMATOR_MODEL) --corner tt

estimator-limits: $(if $(ESTIMATOR_RUN),,build/estimator/model.log)
	$(call ESTIMATOR_RECORD,limits) --run $(ESTIMATOR_MODEL) --corner tt

estimator-mismatch: $(if $(ESTIMATOR_MISMATCH_RUN),,build/estimator/mismatch.log)
	$(call ESTIMATOR_RECORD,mismatch) --run $(ESTIMATOR_MISMATCH) --samples $(ESTIMATOR_SAMPLES) \
		--log $(if $(ESTIMATOR_MISMATCH_RUN),$(ESTIMATOR_MISMATCH_RUN).log,build/estimator/mismatch.log)

# The curves are drawn by the same script at tt, from the model of ESTIMATOR_RUN.
estimator-curves: $(if $(ESTIMATOR_RUN),,build/estimator/model.log)
	$(PYTHON) scripts/estimator_records.py curves --jobs $(ESTIMATOR_LOOP_JOBS) --origin "$(ESTIMATOR_ORIGIN)" \
		--command "make $@" --run $(ESTIMATOR_MODEL) --corner tt --out doc

estimator-temperature: $(if $(ESTIMATOR_RAMP_RUN),,build/estimator/ramp.log)
	$(call ESTIMATOR_RECORD,temperature) --run $(ESTIMATOR_RAMP) --folders $(ESTIMATOR_RAMP_CORNERS) \
		--samples $(ESTIMATOR_RAMP_SAMPLES)

# The tt corner also simulates the model bench's two whole-circuit decks.
build/estimator/model.log: | rtl layout
	mkdir -p build/estimator
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(ESTIMATOR_CORNERS)) -j $(ESTIMATOR_JOBS) \
		--out build/estimator/model > $@ 2>&1 || true

build/estimator/mismatch.log: | rtl layout
	mkdir -p build/estimator
	signoff sim $(CONFIG) model --corner tt --samples $(ESTIMATOR_SAMPLES) -j $(ESTIMATOR_MISMATCH_JOBS) \
		--out build/estimator/mismatch > $@ 2>&1 || true

build/estimator/ramp.log: | rtl layout
	mkdir -p build/estimator
	signoff sim estimator/ramp.toml model --corner $(subst $(space),$(comma),$(ESTIMATOR_RAMP_CORNERS)) \
		--samples $(ESTIMATOR_RAMP_SAMPLES) -j $(ESTIMATOR_JOBS) --out build/estimator/ramp > $@ 2>&1 || true

clean:
	rm -rf build
