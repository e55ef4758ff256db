BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup spiral layout test demo signoff clean

all: setup spiral controller layout

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

spiral: $(BUILD)/spiral/spiral.spice

$(BUILD)/spiral/spiral.spice: spiral/generate.py spiral/spiral.toml setup
	$(PYTHON) spiral/generate.py spiral/spiral.toml -o $@

include rtl/rtl.mk

layout:
	$(PYTHON_EXE) layout/detector.py $(BUILD)/gds/detector.gds
	$(PYTHON_EXE) layout/comparator.py $(BUILD)/gds/comparator.gds
	$(PYTHON_EXE) layout/amplifier.py
	$(PYTHON_EXE) layout/core.py $(BUILD)/gds $(BUILD)/gds/core.gds
	$(PYTHON) layout/rules.py $(BUILD)/gds/core.gds

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim signoff/trewur.toml receive --corner tt

signoff: all
	signoff run signoff/trewur.toml

clean:
	rm -rf $(BUILD)

# runs kept outside CI, whose results are recorded in doc/
.PHONY: loop-break long-burst

loop-break: all
	$(PYTHON) scripts/loop_break.py netlist $(BUILD)/loop_break
	signoff sim runs/loop_break.toml loop_break --corner tt,ss_cold,ff_hot --schematic -j 3 --out $(BUILD)/loop_break/explicit
	signoff sim signoff/trewur.toml loop --corner tt,ss_cold,ff_hot --schematic -j 3 --out $(BUILD)/loop_break/closed_loop

# the summary runs after failed samples too, to list them, and the target still fails
long-burst: all
	signoff sim runs/longburst.toml longburst --corner ff_hot --samples 30 -j 3 --out $(BUILD)/longburst/ff_hot; \
	status=$$?; $(PYTHON) runs/longburst.py summary $(BUILD)/longburst/ff_hot/spec/longburst && exit $$status
