# ==============================================================================
# noise.mk  tank .noise bench for the start-up noise
# ==============================================================================

NGSPICE     ?= ngspice
NOISE_BUILD := $(BUILD)/noise

.PHONY: tank-noise

# The log is kept, and a run whose operating point is not sane fails
tank-noise: cells
	@mkdir -p $(NOISE_BUILD)
	$(NGSPICE) -b benches/blocks/tank_noise.sp > $(NOISE_BUILD)/tank_noise.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' $(NOISE_BUILD)/tank_noise.log
	@grep -q '^op_sane = 1$$' $(NOISE_BUILD)/tank_noise.log
