# Orceq build and checks

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv logic model layout layout-plot test signoff eye sim crossings model-cards model-eye model-sweep clean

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
	signoff sim signoff/orceq.toml eye --corner tt --out build/eye
	$(PY) tools/plots.py --eye build/eye/spec/eye/tt --out build/eye

# One bench at one corner: make sim BENCH=trim CORNER=slow
CORNER ?= tt
sim:
	@if [ -z "$(BENCH)" ]; then \
	  echo "usage: make sim BENCH=NAME [CORNER=tt|slow|fast]"; \
	  echo "benches: $$($(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("signoff/orceq.toml", "rb"))["bench"]))')"; \
	  exit 2; \
	fi
	$(MAKE) all
	signoff sim signoff/orceq.toml $(BENCH) --corner $(CORNER)

# Shortest bench of each block at the crossings of the specification's ranges, outside CI,
# without the mismatch samples.
# Supply and temperature crossings reuse the locked corners; passives against process take
# the corners of benches/crossings.toml, which CI never runs.
CROSSING_BENCHES := stability trim startup holdcm follower
CROSSINGS := signoff/orceq.toml:slow:temp=85 signoff/orceq.toml:fast:temp=0 signoff/orceq.toml:fast:vdd=1.08 \
	benches/crossings.toml:tt_wcs: benches/crossings.toml:tt_bcs: benches/crossings.toml:ss_bcs: benches/crossings.toml:ff_wcs:
crossings: all
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  config=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  name=$$corner$${at:+_$$(echo $$at | tr '=' '_')}; \
	  echo "crossing $$name"; \
	  signoff sim $$config $(CROSSING_BENCHES) --corner $$corner $${at:+--at $$at} --samples 0 -j 2 --out build/crossings/$$name \
	    > build/crossings/$$name.log 2>&1 || echo "crossing $$name: signoff sim exited non-zero"; \
	  grep -v '^Not a sign-off' build/crossings/$$name.log; \
	done

# Stage model runs outside CI: the cards of each corner from the model bench, then the long eye
# and the full code sweep on them, into build/model.
MODEL_CORNERS := tt slow fast
model-cards: all
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  echo "model bench at $$corner"; rm -rf build/model/$$corner; \
	  signoff sim signoff/orceq.toml model --corner $$corner --out build/model/$$corner > build/model/$$corner.log 2>&1 \
	    || { cat build/model/$$corner.log; echo "model bench at $$corner failed"; exit 1; }; \
	done

model-eye: model-cards
	PYTHONPATH=. $(PY) benches/model_eye.py --corner $(MODEL_CORNERS)

model-sweep: model-cards
	PYTHONPATH=. $(PY) benches/model_sweep.py --corner $(MODEL_CORNERS)

clean:
	rm -rf build
