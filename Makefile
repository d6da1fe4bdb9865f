# NVTCAM build and test

BUILD := build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generate check-generated unit test demo clean

all: $(BUILD)/mtj.osdi rtl

include make/rtl.mk

# MTJ bench model
$(BUILD)/mtj.osdi: va/mtj.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

# Committed netlists and decks that scripts write
generate:
	$(PYTHON) scripts/gen_states.py
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_powercycle.py

check-generated:
	@rm -rf $(BUILD)/generated && mkdir -p $(BUILD)/generated/benches
	$(PYTHON) scripts/gen_states.py --out $(BUILD)/generated/benches/states
	$(PYTHON) scripts/gen_macro.py --out $(BUILD)/generated/benches
	$(PYTHON) scripts/gen_powercycle.py --out $(BUILD)/generated/benches
	diff -r $(BUILD)/generated/benches/states benches/states
	diff $(BUILD)/generated/benches/macro.sp benches/macro.sp
	diff $(BUILD)/generated/benches/wake.sp benches/wake.sp
	diff $(BUILD)/generated/benches/update.sp benches/update.sp
	diff $(BUILD)/generated/benches/powercycle.sp benches/powercycle.sp
	diff $(BUILD)/generated/benches/powercut.sp benches/powercut.sp
	@echo "generated files are current"

# Unit tests of the scripts and the controller's own testbench
unit: check-generated rtl-test
	$(PYTHON) -m unittest discover -s tests/scripts -v

# What CI runs: build everything, then sign-off on every configuration
test: all unit
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Whole core with its controller at the typical corner, with its progress
demo: all
	sh scripts/demo.sh

clean:
	rm -rf $(BUILD)
