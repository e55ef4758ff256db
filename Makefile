PYTHON ?= python3
BUILD := build

.PHONY: all spiral test signoff demo clean

all: spiral controller

spiral: $(BUILD)/spiral/spiral.spice

$(BUILD)/spiral/spiral.spice: spiral/generate.py spiral/spiral.toml
	$(PYTHON) spiral/generate.py spiral/spiral.toml -o $@

include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/trewur.toml

clean:
	rm -rf $(BUILD)
