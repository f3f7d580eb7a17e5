# ==============================================================================
# Makefile  build and checks of the enkwad macro
# ==============================================================================

PYTHON   ?= python3
BUILD    := build
SIGNOFF  ?= signoff
PACKAGES := numpy scipy pytest matplotlib

.PHONY: all setup run test clean
all:

include $(sort $(wildcard mk/*.mk))

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# whole macro at typical, woken by its sequencer
run: setup all
	$(SIGNOFF) sim signoff/enkwad.toml macro --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
