BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup spiral layout pex test demo signoff clean

all: setup spiral controller layout pex

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

spiral: $(BUILD)/spiral/spiral.spice

$(BUILD)/spiral/spiral.spice: spiral/generate.py spiral/spiral.toml setup
	$(PYTHON) spiral/generate.py spiral/spiral.toml -o $@

include rtl/rtl.mk

DRAWN := core match bias injector

layout:
	$(PYTHON_EXE) layout/detector.py $(BUILD)/gds/detector.gds
	$(PYTHON_EXE) layout/comparator.py $(BUILD)/gds/comparator.gds
	$(PYTHON_EXE) layout/amplifier.py
	$(PYTHON_EXE) layout/core.py $(BUILD)/gds $(BUILD)/gds/core.gds
	$(PYTHON_EXE) layout/match.py $(BUILD)/gds/match.gds
	$(PYTHON_EXE) layout/bias.py $(BUILD)/gds/bias.gds
	$(PYTHON_EXE) layout/injector.py $(BUILD)/gds/injector.gds
	for cell in $(DRAWN); do echo "$$cell:"; $(PYTHON) layout/rules.py $(BUILD)/gds/$$cell.gds || exit 1; done

# magic writes each finger as a device of its own, which the kit's models count differently from one
# multi-finger device, and which costs the benches about 30% of their time
pex: layout
	signoff extract layout/magic.toml $(DRAWN) --to $(BUILD)/extracted
	for cell in $(DRAWN); do \
		$(PYTHON) scripts/reduce_extraction.py --cell $$cell $(BUILD)/extracted/$$cell.spice $(BUILD)/pex/$$cell.spice \
			|| exit 1; \
	done
	$(PYTHON) scripts/pair_table.py $(BUILD)/pex/core.spice

# the controller's testbenches around the model, and its flow, as signoff runs them
.PHONY: logic flow
logic: setup
	$(PYTHON) scripts/logic.py

flow: setup
	$(PYTHON) flow/run.py

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim runs/demo.toml demo --corner tt --out $(BUILD)/demo
	$(PYTHON) scripts/demo.py $(BUILD)/demo/spec/demo/tt --plot $(BUILD)/demo/demo.png

signoff: all
	signoff run signoff/trewur.toml

clean:
	rm -rf $(BUILD)

# runs kept outside CI, whose results are recorded in doc/
.PHONY: loop-break crossings long-burst early-start static-trip layout-plot ports model-compare noise-budget

CROSSINGS := ss_cold_low,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs

loop-break: all
	$(PYTHON) scripts/loop_break.py netlist $(BUILD)/loop_break
	signoff sim runs/loop_break.toml loop_break --corner tt,ss_cold,ff_hot --schematic -j 2 --out $(BUILD)/loop_break/explicit
	signoff sim signoff/trewur.toml loop --corner tt,ss_cold,ff_hot --schematic -j 2 --out $(BUILD)/loop_break/closed_loop

# every bench runs even when an earlier one misses a row, and the target still fails after;
# trip runs at the nominal only, since --samples 0 leaves its 30-sample rows out
crossings: all
	status=0; \
	signoff sim runs/crossings.toml match loop inject --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossings/receiver || status=1; \
	signoff sim runs/crossings.toml trip --corner $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/crossings/trip || status=1; \
	signoff sim runs/crossings_core.toml core_step --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossings/core || status=1; \
	exit $$status

early-start: all
	signoff sim runs/early_start.toml early_start --corner tt --out $(BUILD)/early_start

static-trip: all
	signoff sim runs/static_trip.toml static_trip --corner tt --out $(BUILD)/static_trip

# the noise at the comparator input by device group, at tt and ff_hot
noise-budget: all
	signoff sim runs/noise_budget.toml noise_budget --corner tt,ff_hot -j 2 --out $(BUILD)/noise_budget
	$(PYTHON) scripts/noise_budget.py $(BUILD)/noise_budget/spec/noise_budget/tt \
		$(BUILD)/noise_budget/spec/noise_budget/ff_hot

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds) doc/layout.png --width 1000 --height 260
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/core.gds doc/core_layout.png --width 900 --height 560

# port tables of the drawn cells, for the layout note
ports: layout
	$(PYTHON_EXE) layout/ports.py $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds)

# the summary runs after failed samples too, to list them, and the target still fails
# 30 seeds at ff_hot, the binding corner, and 10 at tt and ss_cold
LONG_BURST_JOBS ?= 3
long-burst: all
	status=0; \
	signoff sim runs/longburst.toml longburst --corner ff_hot --samples 30 -j $(LONG_BURST_JOBS) \
		--out $(BUILD)/longburst/ff_hot || status=1; \
	signoff sim runs/longburst.toml longburst --corner tt,ss_cold --samples 10 -j $(LONG_BURST_JOBS) \
		--out $(BUILD)/longburst/tt_ss_cold || status=1; \
	$(PYTHON) runs/longburst.py summary $(BUILD)/longburst/ff_hot/spec/longburst ff_hot || status=1; \
	for corner in tt ss_cold; do \
		$(PYTHON) runs/longburst.py summary $(BUILD)/longburst/tt_ss_cold/spec/longburst $$corner || status=1; \
	done; \
	exit $$status

# the model's comparator input over the testmode burst against the extracted core's, nominal at ff_hot
model-compare: all
	signoff sim signoff/trewur.toml model --corner ff_hot --out $(BUILD)/model_compare/model
	signoff sim runs/longburst.toml longburst --corner ff_hot --samples 0 --out $(BUILD)/model_compare/transistors
	$(PYTHON) runs/model_compare.py $(BUILD)/model_compare/transistors/spec/longburst/ff_hot/longburst.dat \
		$(BUILD)/model_compare/model/spec/model/ff_hot/parameters.txt $(BUILD)/model_compare/run --plot doc/model_long_burst.png
