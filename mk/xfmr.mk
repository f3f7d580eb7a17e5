# ==============================================================================
# xfmr.mk  transformer model netlist and block bench
# ==============================================================================

NGSPICE ?= ngspice

.PHONY: xfmr xfmr-check xfmr-bench

# The netlist is tracked, so it is rewritten only on request
xfmr:
	$(PYTHON) scripts/xfmr_model.py

xfmr-check:
	$(PYTHON) scripts/xfmr_model.py --check

xfmr-bench:
	$(NGSPICE) -b benches/blocks/xfmr.sp
