# ==============================================================================
# seq.mk  wake_seq simulation model, kit-cell netlist and benches
# ==============================================================================

IVERILOG    ?= iverilog
YOSYS       ?= yosys
NGSPICE     ?= ngspice

SEQ_BUILD   := $(BUILD)/seq
SEQ_RTL     := rtl/wake_seq.sv
SEQ_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_CORNERS := tt ss

.PHONY: seq seq-lint seq-rtl seq-cosim seq-glitch seq-leak
all: seq

seq: $(SEQ_BUILD)/wake_seq.vvp $(SEQ_BUILD)/wake_seq_cells.spice

# ------------------------------------------------------------------------------
# Icarus model for d_cosim
# ------------------------------------------------------------------------------

$(SEQ_BUILD)/wake_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Synthesis onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------

$(SEQ_BUILD)/wake_seq_cells.json: $(SEQ_RTL) scripts/seq_synth.tcl
	@mkdir -p $(@D)
	SEQ_BUILD=$(SEQ_BUILD) $(YOSYS) -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl \
	    > /dev/null 2>&1 || { tail -20 $(SEQ_BUILD)/synth.log; false; }

$(SEQ_BUILD)/wake_seq_cells.spice: $(SEQ_BUILD)/wake_seq_cells.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(SEQ_LIB) $@

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

# Yosys reports the power-down latch and the resets it drives as logic loops.
# Those loops are intended, so only other warnings fail here.
seq-lint: $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -o /dev/null $<
	$(YOSYS) -p "read_slang $<; synth -top wake_seq" > $(SEQ_BUILD)/lint.log 2>&1
	@grep '^Warning: ' $(SEQ_BUILD)/lint.log | sort | uniq -c
	@! grep '^Warning: ' $(SEQ_BUILD)/lint.log | grep -v 'found logic loop in module wake_seq'

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

seq-rtl: $(SEQ_RTL)
	$(PYTHON) benches/seq_rtl.py $(SEQ_BUILD)/rtl

seq-cosim: $(SEQ_BUILD)/wake_seq.vvp
	$(NGSPICE) -b benches/blocks/seq_cosim.sp 2>&1 | grep -E '^[a-z_0-9]+ = '

# The deck holds the typical corner, and sed makes a copy for the slow one
SEQ_SS_EDIT := -e 's/^\(\.lib .*\) tt$$/\1 ss/' -e 's/^\.param vdd *= .*/.param vdd = 1.62/' \
               -e 's/^\.temp .*/.temp -40/' -e 's/^set corner *= .*/set corner = ss/'

seq-glitch: $(SEQ_BUILD)/wake_seq_cells.spice
	@mkdir -p $(SEQ_BUILD)/glitch
	cp benches/blocks/seq_glitch.sp $(SEQ_BUILD)/glitch/seq_glitch_tt.sp
	sed $(SEQ_SS_EDIT) benches/blocks/seq_glitch.sp > $(SEQ_BUILD)/glitch/seq_glitch_ss.sp
	@for corner in $(SEQ_CORNERS); do \
	    $(NGSPICE) -b $(SEQ_BUILD)/glitch/seq_glitch_$$corner.sp \
	        > $(SEQ_BUILD)/glitch/seq_glitch_$$corner.log 2>&1 & \
	done; wait
	@grep -h '^glitch' $(foreach c,$(SEQ_CORNERS),$(SEQ_BUILD)/glitch/seq_glitch_$(c).log)
	@echo "glitch_cases = $$(cat $(SEQ_BUILD)/glitch/seq_glitch_*.log | grep -c '^glitch ')"
	@echo "glitch_failures = $$(cat $(SEQ_BUILD)/glitch/seq_glitch_*.log | grep -c '^glitch .* fail$$')"

seq-leak: $(SEQ_BUILD)/wake_seq_cells.spice
	$(NGSPICE) -b benches/blocks/seq_leak.sp 2>&1 | grep -E '^[a-z_0-9]+ = '
