# ==============================================================================
# modes.mk  quadrature mode selection runs at typical
# ==============================================================================

MODES_HEADER  := $(BUILD)/kit/header_tt.spice
MODES_NETLIST := $(BUILD)/kit/cells.spice
MODES_CODES   := 0 8 15
MODES_FORCE   := 1.5e-3
MODES_JOBS    := 3

MODES_BUILD   := $(BUILD)/modes

# first seed of each pair, the Q seed is the next number
MODES_SEEDS   := 101 103 105 107 109 111 113 115 117 119 \
                 121 123 125 127 129 131 133 135 137 139

MODES_SWEEP   := $(PYTHON) benches/sweep.py mode --codes $(MODES_CODES) --jobs $(MODES_JOBS) \
                 --header $(abspath $(MODES_HEADER)) --netlist $(abspath $(MODES_NETLIST))

.PHONY: mode-test mode-seeds

# ------------------------------------------------------------------------------
# Kit header and cell netlist
# ------------------------------------------------------------------------------

$(MODES_HEADER): mk/modes.mk
	@test -n "$(PDK_ROOT)" || { echo "modes.mk: PDK_ROOT is not set" >&2; false; }
	@mkdir -p $(@D)
	printf '%s\n' '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	    '.temp 27' '.param vdd=1.8' \
	    '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' > $@

# drawn leaves from their extraction, as signoff simulates them
MODES_DRAWN   := gm_pair tail_mirror tune_pair
MODES_CELLS   := $(filter-out $(patsubst %,$(BUILD)/cells/%.spice,$(MODES_DRAWN)),$(CELL_NET)) \
                 $(patsubst %,$(BUILD)/extracted/%.spice,$(MODES_DRAWN))

$(MODES_NETLIST): $(CELL_NET) $(LAYOUT_GDS)
	@mkdir -p $(@D)
	$(SIGNOFF) extract signoff/enkwad.toml $(MODES_DRAWN)
	printf '.include %s\n' $(abspath $(MODES_CELLS)) > $@

# ------------------------------------------------------------------------------
# Forced start in the wrong mode
# ------------------------------------------------------------------------------

mode-test: $(MODES_HEADER) $(MODES_NETLIST)
	@rm -rf $(MODES_BUILD)/forced
	@mkdir -p $(MODES_BUILD)/forced
	@$(MODES_SWEEP) --folder $(MODES_BUILD)/forced --force $(MODES_FORCE) \
	    > $(MODES_BUILD)/forced/figures.txt; \
	    status=$$?; cat $(MODES_BUILD)/forced/figures.txt; exit $$status
	@test $$(grep -c '^lag_code' $(MODES_BUILD)/forced/figures.txt) -eq $(words $(MODES_CODES)) || \
	    { echo "mode-test: a forced start was not measured" >&2; false; }
	@grep -qx 'wrong_mode_starts = 0' $(MODES_BUILD)/forced/figures.txt || \
	    { echo "mode-test: a forced start ended with Q leading I" >&2; false; }

# ------------------------------------------------------------------------------
# Starts from noise over seed pairs
# ------------------------------------------------------------------------------

# A wrong-mode start is a count in the summary, not a failure. Only a run that
# does not simulate or measure fails the target.
mode-seeds: $(MODES_HEADER) $(MODES_NETLIST)
	@rm -rf $(MODES_BUILD)/seeds_*
	@printf '%-9s' seeds; printf ' %15s' $(foreach code,$(MODES_CODES),lag_code$(code)_deg); \
	    printf ' %6s\n' wrong
	@wrong=0; unmeasured=0; \
	for first in $(MODES_SEEDS); do \
	    second=$$((first + 1)); \
	    folder=$(MODES_BUILD)/seeds_$${first}_$${second}; \
	    mkdir -p $$folder; \
	    $(MODES_SWEEP) --folder $$folder --seeds $$first $$second \
	        > $$folder/figures.txt 2> $$folder/errors.txt; \
	    printf '%-9s' "$$first $$second"; \
	    for code in $(MODES_CODES); do \
	        lag=$$(sed -n "s/^lag_code$${code}_deg = //p" $$folder/figures.txt); \
	        if [ -z "$$lag" ]; then lag=failed; unmeasured=$$((unmeasured + 1)); fi; \
	        printf ' %15s' "$$lag"; \
	    done; \
	    starts=$$(sed -n 's/^wrong_mode_starts = //p' $$folder/figures.txt); \
	    wrong=$$((wrong + $${starts:-0})); \
	    printf ' %6s\n' "$${starts:-0}"; \
	    sed 's/^/    /' $$folder/errors.txt; \
	done; \
	echo "mode_seed_starts = $$(( $(words $(MODES_SEEDS)) * $(words $(MODES_CODES)) ))"; \
	echo "wrong_mode_starts = $$wrong"; \
	echo "unmeasured_starts = $$unmeasured"; \
	test $$unmeasured -eq 0
