# ==============================================================================
# cells.mk  leaf cell netlists from the xschem schematics
# ==============================================================================

XSCHEM    ?= xschem
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_SCH  := $(sort $(wildcard cells/*.sch))
CELL_NET  := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(CELL_SCH))

.PHONY: cells
all: cells
cells: $(CELL_NET)

# xschem wants a writable home for its user directory
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@test -s $@
