BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup spiral layout test demo signoff clean

all: setup spiral controller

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

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim signoff/trewur.toml receive --corner tt

signoff: all
	signoff run signoff/trewur.toml

clean:
	rm -rf $(BUILD)
