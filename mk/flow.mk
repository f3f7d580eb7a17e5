# ==============================================================================
# flow.mk  wake_seq through the stock OpenROAD flow
# ==============================================================================

FLOW_BUILD := $(BUILD)/flow

.PHONY: seq-flow

seq-flow:
	$(PYTHON) benches/seq_flow.py $(FLOW_BUILD)
