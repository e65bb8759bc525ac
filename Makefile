# Orceq build and checks

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv logic model layout layout-plot test signoff eye sim clean

all: venv logic model layout

# Python environment for the measurements and tests
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Calibration logic compiled for d_cosim
logic: build/cal_sar.vvp
build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Stage model compiled for ngspice
model: build/orceq_stage.osdi
build/orceq_stage.osdi: model/orceq_stage.va
	mkdir -p build
	openvaf $< -o $@

# Op-amp and CMFB drawn from the kit's PCells
layout: venv
	$(PY) layout/draw.py

layout-plot: layout
	$(PY) layout/plot.py

test: venv
	$(PY) -m pytest -q tests

# Whole sign-off, every configuration
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Main job: the equalized eye at the typical corner
eye: all
	signoff sim signoff/orceq.toml eye --corner tt

# One bench at one corner: make sim BENCH=trim CORNER=slow
CORNER ?= tt
sim: all
	signoff sim signoff/orceq.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
