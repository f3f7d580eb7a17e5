# ==============================================================================
# benches.mk  generated bench inputs
# ==============================================================================

.PHONY: start-noise

# The netlist is tracked, so it is rewritten only on request
start-noise:
	$(PYTHON) scripts/start_noise.py
