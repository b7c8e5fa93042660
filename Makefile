# ==============================================================================
# Makefile    DAHLO builds, tests, benches and sweeps
# ==============================================================================

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIG        := signoff/dahlo.toml
CORNER        ?= typical
BENCHES       := oscillation tuning vbias startup supply noise headroom bias_dc

.PHONY: all venv decoder test curve signoff $(BENCHES) sweeps dc-table varactor drift settling buffer-slew kick clean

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
# Tests and main job
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

curve: venv
	signoff sim $(CONFIG) tuning --corner typical
	$(PYTHON) -m dahlo.curve build/signoff/dahlo.sim.tuning/spec/tuning/typical/command.log doc/tuning_curve.png

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Sweeps for the plan
# ------------------------------------------------------------------------------

SWEEPS := sweeps/sweeps.toml

sweeps: dc-table varactor drift settling buffer-slew kick

dc-table: venv
	signoff sim $(SWEEPS) dc_table --corner typical

varactor: venv
	signoff sim $(SWEEPS) varactor --corner typical

# Codes 0 and 15 against supply and temperature, typical process, flat iref
drift: venv
	signoff sim $(SWEEPS) drift --corner typical --at vdd=1.14,1.20,1.26
	signoff sim $(SWEEPS) drift --corner typical --at temp=-40,125

settling: venv
	signoff sim $(SWEEPS) settling --corner typical

clean:
	rm -rf build

buffer-slew: venv
	signoff sim $(SWEEPS) buffer_slew --corner $(CORNER)

kick: venv
	signoff sim $(SWEEPS) kick --corner typical
