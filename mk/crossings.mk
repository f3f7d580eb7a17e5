# ==============================================================================
# crossings.mk  corner crossings, mismatch and device voltages
# ==============================================================================

.PHONY: crossings
crossings: all
	$(SIGNOFF) run signoff/crossings/enkwad_crossings.toml

# ------------------------------------------------------------------------------
# Long mismatch run, outside CI
# ------------------------------------------------------------------------------

.PHONY: mismatch-200
mismatch-200: all
	$(SIGNOFF) run signoff/mismatch/enkwad_mismatch.toml

# ------------------------------------------------------------------------------
# Peak device voltages, outside CI
# ------------------------------------------------------------------------------

.PHONY: device-voltages
device-voltages: all
	$(SIGNOFF) run signoff/volts/enkwad_volts.toml
