# ==============================================================================
# Makefile  build and checks of the enkwad macro
# ==============================================================================

PYTHON ?= python3
BUILD  := build

.PHONY: all test clean
all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
