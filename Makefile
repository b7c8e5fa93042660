# ==============================================================================
# Makefile    DAHLO builds, tests, benches and sweeps
# ==============================================================================

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIG        := signoff/dahlo.toml
CORNER        ?= typical
BENCHES       := oscillation tuning vbias startup supply noise headroom bias_dc bias_startup

.PHONY: all venv decoder model model-bench model-params model-step model-curve decoder-bench decoder-flow layout extract layout-png test curve curve-png signoff $(BENCHES) sweeps dc-table varactor drift settling buffer-slew kick clean run-figures datasheet-check datasheet-fill

all: decoder test

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Decoder netlist
# ------------------------------------------------------------------------------

# The netlist is committed. This target types it out again from the RTL.
decoder: venv
	mkdir -p build/decoder
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl
	$(PYTHON) spice/write_decoder.py build/decoder/dahlo_decoder.json spice/dahlo_decoder.sp

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

# signoff loads the compiled model into every simulation, so every bench needs it.
MODEL_OSDI := build/model/dahlo_vco.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/dahlo_vco.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout of the drawn core
# ------------------------------------------------------------------------------

KLAYOUT_PATH_IHP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS         := build/gds/dahlo_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/dahlo_core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH_IHP) klayout -zz -t -r layout/dahlo_core.py -rd output=$@

# Magic's extraction splits every finger into a device of its own. Joining the
# parallel fingers off the tank runs the benches three times faster, with
# every capacitor kept.
CORE_EXTRACTED := build/extracted/dahlo_core_merged.spice

extract: $(CORE_EXTRACTED)

$(CORE_EXTRACTED): $(CORE_GDS) layout/merge_fingers.py $(VENV)/.installed
	signoff extract layout/extract.toml dahlo_core
	$(PYTHON) layout/merge_fingers.py build/extracted/dahlo_core.spice $@

layout-png: $(CORE_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH_IHP) klayout -zz -t -r layout/dahlo_core.py -rd output=$(CORE_GDS) -rd png=doc/dahlo_core_layout.png

# ------------------------------------------------------------------------------
# Tests and main job
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

# The main job. It writes only into build/, so a fresh clone stays clean.
curve: venv extract model
	signoff sim $(CONFIG) tuning --corner typical
	$(PYTHON) -m dahlo.curve build/signoff/dahlo.sim.tuning/spec/tuning/typical/command.log build/tuning_curve.png

# The datasheet's copy of the curve, from the run that curve made
curve-png: build/tuning_curve.png
	cp build/tuning_curve.png doc/tuning_curve.png

build/tuning_curve.png:
	$(MAKE) curve

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

$(BENCHES): venv extract model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

model-bench: venv extract model
	signoff sim $(CONFIG) model --corner $(CORNER)

# Parameter sets for users who run the model alone, each from the
# model bench's characterisation at its corner. The cards are committed.
model-params: venv extract model
	mkdir -p model/params
	for corner in typical slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(SWEEP_OUT)/model_$$corner || exit 1; \
	  cp $(SWEEP_OUT)/model_$$corner/spec/model/$$corner/dahlo_vco_$$corner.sp model/params/ || exit 1; \
	done

# Fine-input steps and an enable edge with the model and the transistors
# side by side, from the committed typical parameter set. Its plot goes into
# doc/ for the datasheet.
model-step: venv extract model
	signoff sim $(SWEEPS) model_step --corner typical -j 1 --out $(SWEEP_OUT)/model_step
	cp $(SWEEP_OUT)/model_step/spec/model_step/typical/model_step.png doc/model_step.png

# The model's 16-code curve for the datasheet, drawn from the last sign-off run
model-curve: venv
	$(PYTHON) -m dahlo.model_curve build/signoff/dahlo doc/model_curve.png

decoder-bench: venv
	signoff sim $(CONFIG) decoder_bench --corner typical

decoder-flow: venv
	signoff sim $(CONFIG) decoder_flow --corner typical

signoff: venv extract model
	signoff run $(CONFIG)
	signoff run signoff/dahlo_core.toml

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------

# RUN holds the finished sign-off run of every configuration, such as
# build/signoff of a clean clone after .ci/run. Its commit is that tree's HEAD
# unless COMMIT is given.
RUN         ?= build/signoff
RUN_COMMAND ?= .ci/run
FIGURES     := doc/run/figures.csv

run-figures: venv
	$(PYTHON) -m dahlo.run_figures $(RUN) --command "$(RUN_COMMAND)" $(if $(COMMIT),--commit $(COMMIT)) --out $(FIGURES)

datasheet-check: venv
	$(PYTHON) -m dahlo.datasheet_check doc/datasheet.rst

# Writes the run's values into the datasheet's marked numbers and nothing else
datasheet-fill: venv
	$(PYTHON) -m dahlo.datasheet_check doc/datasheet.rst --fill

# ------------------------------------------------------------------------------
# Sweeps for the plan
# ------------------------------------------------------------------------------

SWEEPS    := sweeps/sweeps.toml
SWEEP_OUT := build/sweeps

.PHONY: pushing fine-path noise-budget crossings static-lines curve16 curve16-model vvar-offset vbp-filter \
        weak-trims search-length

sweeps: dc-table varactor drift settling buffer-slew kick pushing fine-path noise-budget crossings static-lines \
        curve16 vvar-offset vbp-filter weak-trims search-length

dc-table: venv
	signoff sim $(SWEEPS) dc_table --corner typical

varactor: venv
	signoff sim $(SWEEPS) varactor --corner typical

# Codes 0 and 15 against supply and temperature, typical process, flat iref
drift: venv
	signoff sim $(SWEEPS) drift --corner typical --at vdd=1.14,1.20,1.26
	signoff sim $(SWEEPS) drift --corner typical --at temp=-40,125

# signoff sim shortens its line of figures, so these targets type out the
# post script's whole output after the run.
# Trim 4 at every corner, then production's trims of 2 at slow and 5 at fast
settling: venv extract
	signoff sim $(SWEEPS) settling --corner typical,slow,fast -j 2 --out $(SWEEP_OUT)/settling
	signoff sim $(SWEEPS) settling --corner slow --at trim_code=2 -j 1 --out $(SWEEP_OUT)/settling_slow_trim2
	signoff sim $(SWEEPS) settling --corner fast --at trim_code=5 -j 1 --out $(SWEEP_OUT)/settling_fast_trim5
	cat $(SWEEP_OUT)/settling/spec/settling/*/post.log $(SWEEP_OUT)/settling_*/spec/settling/*/post.log

# Ten oscillating transients, about half an hour
pushing: venv extract
	signoff sim $(SWEEPS) pushing --corner typical -j 1 --out $(SWEEP_OUT)/pushing
	cat $(SWEEP_OUT)/pushing/spec/pushing/typical/post.log

# The sign-off benches' static-line top against the macro's own top at three
# corners, frequency within 0.01 % and amplitude within 1 %
static-lines: venv extract model
	signoff sim $(SWEEPS) static_lines --corner typical,slow,fast -j 3 --out $(SWEEP_OUT)/static_lines
	cat $(SWEEP_OUT)/static_lines/spec/static_lines/*/command.log

# All 16 band codes at the production trim, transistors against the model at
# typical, 48 extracted transients of 25 ns on two workers
curve16: venv extract model
	signoff sim $(SWEEPS) curve16 --corner typical -j 1 --out $(SWEEP_OUT)/curve16
	cat $(SWEEP_OUT)/curve16/spec/curve16/typical/command.log

# The model alone against the committed transistor points of make curve16
curve16-model: venv extract model
	signoff sim $(SWEEPS) curve16_model --corner typical -j 1 --out $(SWEEP_OUT)/curve16_model
	cat $(SWEEP_OUT)/curve16_model/spec/curve16_model/typical/command.log

# VVAR and frequency in the benches' window against the end of a 500 ns run,
# codes 0 and 15 at trim 4, about 32 CPU-minutes, then the model's runs
vvar-offset: venv extract model
	signoff sim $(SWEEPS) vvar_offset --corner typical -j 1 --out $(SWEEP_OUT)/vvar_offset
	cat $(SWEEP_OUT)/vvar_offset/spec/vvar_offset/typical/command.log
	signoff sim $(SWEEPS) vvar_offset_model --corner typical -j 1 --out $(SWEEP_OUT)/vvar_offset_model
	cat $(SWEEP_OUT)/vvar_offset_model/spec/vvar_offset_model/typical/command.log

# The weakest point at all eight trim codes, ss, 125 C and 1.14 V
weak-trims: venv extract model
	signoff sim $(SWEEPS) weak_trims --corner slow -j 1 --out $(SWEEP_OUT)/weak_trims
	cat $(SWEEP_OUT)/weak_trims/spec/weak_trims/slow/command.log

# The tuning bench's trim search from 12 ns runs against 25 ns runs, at each
# corner's process at 27 C and 1.20 V
search-length: venv extract model
	signoff sim $(SWEEPS) search_length --corner typical,slow,fast -j 3 --out $(SWEEP_OUT)/search_length
	cat $(SWEEP_OUT)/search_length/spec/search_length/*/command.log

# The vbp filter's PMOS resistor at its operating point at three corners
vbp-filter: venv extract
	signoff sim $(SWEEPS) vbp_filter --corner typical,slow,fast -j 2 --out $(SWEEP_OUT)/vbp_filter

fine-path: venv extract
	signoff sim $(SWEEPS) fine_path --corner typical -j 1 --out $(SWEEP_OUT)/fine_path
	cat $(SWEEP_OUT)/fine_path/spec/fine_path/typical/post.log

# The extraction renumbers the core's devices, so the budget, which groups
# them by name, runs on the schematic. Fast holds the vbp filter's lowest
# resistance.
noise-budget: venv
	signoff sim $(SWEEPS) noise_budget --corner typical,fast --schematic -j 2 --out $(SWEEP_OUT)/noise_budget
	cat $(SWEEP_OUT)/noise_budget/spec/noise_budget/typical/post.log
	cat $(SWEEP_OUT)/noise_budget/spec/noise_budget/fast/post.log

# Oscillation, headroom and bias_dc at the five crossings, two runs at a time.
# Each bench's figures land in build/crossings.
crossings: venv extract
	sweeps/crossings.sh

clean:
	rm -rf build

buffer-slew: venv
	signoff sim $(SWEEPS) buffer_slew --corner $(CORNER)

kick: venv
	signoff sim $(SWEEPS) kick --corner typical
