PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
include rtl/cosim.mk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SHORT_BENCHES := gain offset hp noise power loop cmfb startup buffer hd3 main
CORNER ?= tt
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs,ff_hot_lv_wcs
CROSSING_BENCHES := gain hp loop cmfb offset noise startup buffer

.PHONY: all build layout layout-png test check run sim pending crossings plots clean

all: build

# BUILD
build: $(PISVGA_TRIM_VVP) layout

# LAYOUT
# The kit's PCell library writes and deletes a file of one fixed name in the temporary folder
# while it loads, so KLayout runs that overlap (a fault's rebuild beside another's) can break
# each other's load and leave the old GDS in place. Each run gets its own temporary folder, and
# the GDS is removed first, so that a failed load fails the target.
DRAWN_GDS := build/gds/gain_cell.gds build/gds/ofc_pair.gds build/gds/buffer.gds build/gds/comparator.gds
KLAYOUT_ALONE = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status

layout:
	rm -f $(DRAWN_GDS)
	$(call KLAYOUT_ALONE,layout/core.py)
	@for gds in $(DRAWN_GDS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

layout-png: layout
	$(call KLAYOUT_ALONE,layout/png.py)

# MEASUREMENT TESTS
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# SIGN-OFF
check: build test
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# DESIGN RUNS
# make run prints every short bench's figures at CORNER and the rows that miss there. It fails
# only where a bench cannot run.
run: build
	@bash tools/short_run.sh $(CORNER) $(SHORT_BENCHES)

sim: build
	signoff sim signoff/pisvga.toml $(BENCH) --corner $(CORNER)

# CROSSINGS
# Outside CI: each block's shortest bench where the specification's ranges cross, and the
# trim command on seeds 1 and 2 at the slow and fast process at 27 C.
crossings: build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim crossings/crossings.toml trim --corner ss_27,ff_27 --samples 2 --out build/crossings_trim

# DATASHEET PLOTS
# Drawn from the last signoff run of the macro. matplotlib goes into a venv under build/.
PLOT_ENV := build/plotenv
RUN_LABEL ?= signoff run in build/signoff/pisvga
plots:
	test -x $(PLOT_ENV)/bin/python || $(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib
	$(PLOT_ENV)/bin/python tools/datasheet_plots.py build/signoff/pisvga doc "$(RUN_LABEL)"

# TRIM RECORDS
# Outside CI: the trim search on the model from drawn offsets, with the residual's histogram.
# TRIM_WEIGHTS (mV, LSB first), TRIM_THRESHOLD (mV) and TRIM_NOISE (nV/rtHz) take a corner's
# figures from the search bench; left empty, the nominal 2 mV steps and the model's tt
# threshold and noise are used. TRIM_VCTL (V), TRIM_TIME_CONSTANT (us), TRIM_START_SHARE and
# TRIM_PREFILTER (kHz) take the corner's vctl_35db, step_time_constant_us, step_start_share and
# prefilter_khz together; left empty, the model's own loop at VCTL = 0 is used.
TRIM_RECORDS ?= 1000
TRIM_SEED ?= 1
TRIM_WEIGHTS ?=
TRIM_THRESHOLD ?=
TRIM_NOISE ?=
TRIM_VCTL ?=
TRIM_TIME_CONSTANT ?=
TRIM_START_SHARE ?=
TRIM_PREFILTER ?=

.PHONY: trim-records
trim-records:
	@mkdir -p build/trim_records
	$(PYTHON) tools/search_bench.py --records $(TRIM_RECORDS) --seed $(TRIM_SEED) \
	  $(if $(TRIM_WEIGHTS),--weights $(TRIM_WEIGHTS)) $(if $(TRIM_THRESHOLD),--threshold $(TRIM_THRESHOLD)) \
	  $(if $(TRIM_NOISE),--noise $(TRIM_NOISE)) $(if $(TRIM_VCTL),--vctl $(TRIM_VCTL)) \
	  $(if $(TRIM_TIME_CONSTANT),--time-constant $(TRIM_TIME_CONSTANT)) \
	  $(if $(TRIM_START_SHARE),--start-share $(TRIM_START_SHARE)) \
	  $(if $(TRIM_PREFILTER),--prefilter $(TRIM_PREFILTER)) --out build/trim_records > build/trim_records.txt
	@cat build/trim_records.txt

clean:
	rm -rf build

# MODEL RECORDS
# Outside CI: the model's gain law against the transistors at 121 VCTL points at every corner,
# and a gain step of the model with its tt defaults.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: model-law model-step

model-law: build
	MODEL_POINTS=121 signoff sim signoff/pisvga.toml model --corner $(MODEL_CORNERS) --out build/model_law

model-step:
	mkdir -p build/model
	iverilog -g2012 -o build/model/step.vvp model/pisvga_model.sv model/pisvga_model_step_tb.sv
	vvp -n build/model/step.vvp | tee build/model/step.txt
