# ==============================================================================
# density.mk  current densities of the drawn leaves
# ==============================================================================

DENSITY_RUN := $(BUILD)/density
CURRENTS    := $(DENSITY_RUN)/spec/currents/ff_hot/currents.csv
DENSITY_GDS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(sort $(wildcard layout/*.tcl)))

.PHONY: density

# port currents at ff_hot, code 15, from the extracted leaves
$(CURRENTS): $(DENSITY_GDS) benches/leaf_currents.py benches/blocks/leaf_currents.sp
	rm -rf $(DENSITY_RUN)
	$(SIGNOFF) sim signoff/density/leaf_currents.toml currents --corner ff_hot --out $(DENSITY_RUN)
	@test -s $@ || { echo "density: no $@" >&2; exit 1; }

density: $(CURRENTS)
	$(PYTHON) scripts/current_density.py $(CURRENTS) $(DENSITY_GDS)
